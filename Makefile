# tavwake-slicer build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/slicer.toml
CORNER   ?= typical

CELLS    := bias envelope_detector preamp trim_dac sampler latch level_shifter
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES  := receive step kickback offset noise powerdown active startup
LAYOUTS  := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout logic flow test ci clean $(BENCHES:%=bench-%)

all: netlists logic layout

# Leaf netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Drawn blocks from their Magic scripts, one GDS each
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@ written, see $(@D)/$*.log"; exit 1; }

# One bench at one corner while designing
$(BENCHES:%=bench-%): bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

include rtl/logic.mk

# trim_search through the stock OpenROAD flow, into build/flow
flow:
	bash scripts/flow.sh

test: all
	bash tests/run

ci:
	bash .ci/run

clean:
	rm -rf build

# Records through the model that CI does not run, written into doc/
MODEL_PARAMS ?= model/slow_cold.params

.PHONY: model-sweep model-long

model-sweep:
	python3 scripts/model_sweep.py --params $(MODEL_PARAMS) --levels=-60:-44:1 --bits 1000 \
	  --out doc/model_sweep.csv

model-long:
	python3 scripts/model_sweep.py --params $(MODEL_PARAMS) --levels=-45:-45:1 --bits 20000 \
	  --out doc/model_long.csv
