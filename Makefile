# tavwake-slicer build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/slicer.toml
CORNER   ?= typical

CELLS    := bias envelope_detector preamp gain_stage trim_dac sampler latch level_shifter
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES  := receive step kickback offset noise powerdown active startup model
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

# Datasheet plots: runs into build/datasheet, PNGs and captions into doc/plots
# Each run leaves a record (command, corner, commit, CPU seconds) that the captions quote.
# The runs go one after the other, and the offset samples take two cores.
DATASHEET := build/datasheet
DATASHEET_CONFIG := crossings/crossings.toml

define datasheet_run
	@mkdir -p $(DATASHEET)
	{ echo "command: $(2)"; echo "corner: $(3)"; \
	  echo "commit: $$(git rev-parse --short HEAD)"; \
	  echo "uncommitted: $$(git status --porcelain --untracked-files=no | cut -c4- | tr '\n' ' ')"; \
	} > $(DATASHEET)/$(1).run.tmp
	/usr/bin/time -f "cpu_seconds: %U %S" -a -o $(DATASHEET)/$(1).run.tmp $(2) > $(DATASHEET)/$(1).log
	mv $(DATASHEET)/$(1).run.tmp $(DATASHEET)/$(1).run
endef

DATASHEET_INPUTS := $(NETLISTS) $(LAYOUTS:%=build/layout/%.gds) $(LOGIC_OUTPUTS) $(CONFIG) $(DATASHEET_CONFIG)

$(DATASHEET)/offset.run: benches/offset.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,offset,signoff sim $(DATASHEET_CONFIG) offset --corner typical --samples 30 -j 2 --out $(DATASHEET)/offset,typical)

$(DATASHEET)/wakeup_typical.run: benches/datasheet/wakeup.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,wakeup_typical,signoff sim $(DATASHEET_CONFIG) wakeup --corner typical -j 1 --out $(DATASHEET)/wakeup_typical,typical)

$(DATASHEET)/kickback_levels_%.run: benches/datasheet/kickback_levels.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,kickback_levels_$*,signoff sim $(DATASHEET_CONFIG) kickback_levels --corner $* -j 1 --out $(DATASHEET)/kickback_levels_$*,$*)

$(DATASHEET)/noise_spectrum_typical.run: benches/datasheet/noise_spectrum.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,noise_spectrum_typical,signoff sim $(DATASHEET_CONFIG) noise_spectrum --corner typical -j 1 --out $(DATASHEET)/noise_spectrum_typical,typical)

$(DATASHEET)/input_noise_typical.run: scripts/input_noise.sh benches/input_noise_track.sp benches/latch_noise.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,input_noise_typical,signoff sim $(DATASHEET_CONFIG) input_noise --corner typical -j 1 --out $(DATASHEET)/input_noise_typical,typical)

DATASHEET_RUNS := offset wakeup_typical kickback_levels_typical kickback_levels_fast_hot noise_spectrum_typical \
  input_noise_typical

.PHONY: datasheet
datasheet: all $(DATASHEET_RUNS:%=$(DATASHEET)/%.run)
	python3 scripts/datasheet_plots.py --runs $(DATASHEET) --layouts build/layout --out doc/plots
