# trim_search: d_cosim image, gate-level netlist and its SPICE view

LOGIC_DIR     := build/logic
LOGIC_RTL     := rtl/trim_search.sv
LOGIC_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_PORTS   := CLK PD DOUT THR0 THR1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH READY VCCD VSS
LOGIC_OUTPUTS := $(LOGIC_DIR)/trim_search.vvp $(LOGIC_DIR)/trim_search_gl.v \
                 $(LOGIC_DIR)/trim_search_gl.spice

logic: $(LOGIC_OUTPUTS)

# Icarus image for d_cosim (simulation="ivlng")
$(LOGIC_DIR)/trim_search.vvp: rtl/trim_search_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s trim_search_cosim -o $@ $^

# Synthesis onto sky130_fd_sc_hd
# The low-power cells carry extra supply pins that the SPICE view does not wire, so abc
# may not use them.
LOGIC_SYNTH := read_liberty -lib $(LOGIC_LIB);
LOGIC_SYNTH += read_slang $(LOGIC_RTL);
LOGIC_SYNTH += synth -top trim_search -flatten;
LOGIC_SYNTH += dfflibmap -liberty $(LOGIC_LIB);
LOGIC_SYNTH += abc -liberty $(LOGIC_LIB) -dont_use *lpflow* -dont_use *probe*;
LOGIC_SYNTH += setundef -zero;
LOGIC_SYNTH += hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO;
LOGIC_SYNTH += splitnets -ports;
LOGIC_SYNTH += opt_clean -purge;
LOGIC_SYNTH += insbuf -buf sky130_fd_sc_hd__buf_2 A X;
LOGIC_SYNTH += check -assert;
LOGIC_SYNTH += tee -o $(LOGIC_DIR)/synth_stat.txt stat -liberty $(LOGIC_LIB);
LOGIC_SYNTH += write_verilog -noattr -noexpr $(LOGIC_DIR)/trim_search_gl.v;
LOGIC_SYNTH += select trim_search;
LOGIC_SYNTH += write_json -selected $(LOGIC_DIR)/trim_search_gl.json

$(LOGIC_DIR)/trim_search_gl.v $(LOGIC_DIR)/trim_search_gl.json &: $(LOGIC_RTL) rtl/logic.mk
	@mkdir -p $(@D)
	yosys -q -l $(LOGIC_DIR)/synth.log -p '$(LOGIC_SYNTH)'

$(LOGIC_DIR)/trim_search_gl.spice: $(LOGIC_DIR)/trim_search_gl.json scripts/gl2spice.py
	python3 scripts/gl2spice.py $< $@ --library $(LOGIC_CELLS) --liberty $(LOGIC_LIB) \
	  --top trim_search --subckt trim_search_gl --ports '$(LOGIC_PORTS)'
