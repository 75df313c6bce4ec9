// Trim search for the slicer's offset DAC, run once after every power-down.
// After a two-flop release of pd and 20 settling clocks, a successive approximation
// finds the trim code MSB first from one idle-input decision a clock, with search high.
// It then drops search, applies the code plus thr saturated at 63, and raises ready one
// clock later, so the first rising edge that sees ready high has already made a data decision.

`timescale 1ns / 1ps

module trim_search (
  input  logic       clk,
  input  logic       pd,
  input  logic       dout,
  input  logic [1:0] thr,
  output logic [5:0] trim,
  output logic       search,
  output logic       ready
);

  localparam int SETTLE_CLOCKS = 20;

  // Everything runs on the falling edge. The comparator decides on the rising edge,
  // so each decision is half a period old when read and the DAC settles in the other half.

  // Reset synchroniser
  logic [1:0] sync;
  logic       run;

  always_ff @(negedge clk or posedge pd) begin
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];

  // Settle counter, approximation and threshold add
  logic [4:0] count;
  logic [5:0] trial;
  logic [5:0] code;
  logic [6:0] sum;

  assign code = dout ? trim : (trim & ~trial);
  assign sum  = {1'b0, code} + {5'b0, thr};

  always_ff @(negedge clk or negedge run) begin
    if (!run) begin
      count  <= '0;
      trial  <= 6'b100000;
      trim   <= 6'd32;
      search <= 1'b1;
      ready  <= 1'b0;
    end else if (count != SETTLE_CLOCKS[4:0]) begin
      count <= count + 5'd1;
    end else if (search) begin
      trial <= trial >> 1;
      if (trial[0]) begin
        // The sum saturates because a wrapped code would put the threshold 16 mV low.
        trim   <= sum[6] ? 6'd63 : sum[5:0];
        search <= 1'b0;
      end else begin
        trim <= code | (trial >> 1);
      end
    end else begin
      ready <= 1'b1;
    end
  end

endmodule
