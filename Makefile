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

.PHONY: all netlists layout logic test ci clean $(BENCHES:%=bench-%)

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

test: all
	bash tests/run

ci:
	bash .ci/run

clean:
	rm -rf build

# Datasheet plots: runs into build/datasheet, PNGs and captions into doc/plots
# Each run leaves a record (command, corner, commit, CPU seconds) that the captions quote.
# The runs go one after the other, and the offset samples take two cores.
DATASHEET := build/datasheet

define datasheet_run
	@mkdir -p $(DATASHEET)
	{ echo "command: $(2)"; echo "corner: $(3)"; \
	  echo "commit: $$(git rev-parse --short HEAD)"; \
	  echo "uncommitted: $$(git status --porcelain --untracked-files=no | cut -c4- | tr '\n' ' ')"; \
	} > $(DATASHEET)/$(1).run.tmp
	/usr/bin/time -f "cpu_seconds: %U %S" -a -o $(DATASHEET)/$(1).run.tmp $(2) > $(DATASHEET)/$(1).log
	mv $(DATASHEET)/$(1).run.tmp $(DATASHEET)/$(1).run
endef

DATASHEET_INPUTS := $(NETLISTS) $(LAYOUTS:%=build/layout/%.gds) $(LOGIC_OUTPUTS) $(CONFIG)

$(DATASHEET)/offset.run: benches/offset.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,offset,signoff sim $(CONFIG) offset --corner typical --samples 30 -j 2 --out $(DATASHEET)/offset,typical)

$(DATASHEET)/wakeup_typical.run: benches/datasheet/wakeup.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,wakeup_typical,signoff sim $(CONFIG) wakeup --corner typical -j 1 --out $(DATASHEET)/wakeup_typical,typical)

$(DATASHEET)/kickback_levels_%.run: benches/datasheet/kickback_levels.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,kickback_levels_$*,signoff sim $(CONFIG) kickback_levels --corner $* -j 1 --out $(DATASHEET)/kickback_levels_$*,$*)

$(DATASHEET)/noise_spectrum_typical.run: benches/datasheet/noise_spectrum.sp $(DATASHEET_INPUTS)
	$(call datasheet_run,noise_spectrum_typical,signoff sim $(CONFIG) noise_spectrum --corner typical -j 1 --out $(DATASHEET)/noise_spectrum_typical,typical)

DATASHEET_RUNS := offset wakeup_typical kickback_levels_typical kickback_levels_fast_hot noise_spectrum_typical

.PHONY: datasheet
datasheet: all $(DATASHEET_RUNS:%=$(DATASHEET)/%.run)
	python3 scripts/datasheet_plots.py --runs $(DATASHEET) --layouts build/layout --out doc/plots
