// Scalar ports for d_cosim, in the order of the trim_search_rtl subcircuit

`timescale 1ns / 1ps

module trim_search_cosim (
  input  logic clk,
  input  logic pd,
  input  logic dout,
  input  logic thr0,
  input  logic thr1,
  output logic trim0,
  output logic trim1,
  output logic trim2,
  output logic trim3,
  output logic trim4,
  output logic trim5,
  output logic search,
  output logic ready
);

  trim_search core (
    .clk    (clk),
    .pd     (pd),
    .dout   (dout),
    .thr    ({thr1, thr0}),
    .trim   ({trim5, trim4, trim3, trim2, trim1, trim0}),
    .search (search),
    .ready  (ready)
  );

endmodule
