# mobshift build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LEAVES := bootstrap_switch cap_array dac_switches amplifier comparator threshold_ladder
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/clockgen/base
CLOCKGEN_PORTS := clk rst_n cmp0 cmp1 cmp2 phi1 phi1e phi2 phi2e dacp0 dacp1 dacp2 dacn0 dacn1 dacn2 code0 code1
CONFIG := signoff/mobshift.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

export PDK_ROOT FLOW_HOME

.PHONY: all setup netlists clockgen layout extracted layout-png schematic-png levels test check stage signoff crossings modes datasheet clean

all: netlists clockgen layout extracted

netlists: $(NETLISTS)

# netlist one leaf cell with a live .subckt line
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no live .subckt in $@"; rm -f $@; exit 1; }

clockgen: build/clockgen/clockgen.spice

# route clockgen with the stock flow and time it at the slow and fast corners
build/clockgen/clockgen.v: rtl/clockgen.sv flow/config.mk flow/clockgen.sdc flow/pre_cts.tcl benches/flow.py
	$(PYTHON) benches/flow.py --run
	@mkdir -p build/clockgen
	cp $(FLOW_RESULTS)/6_final.spef build/clockgen/clockgen.spef
	cp $(FLOW_RESULTS)/6_final.v $@

# kit cells with each net's routed capacitance
build/clockgen/clockgen.spice: build/clockgen/clockgen.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
	  --include $(STDCELL)/spice/sg13g2_stdcell.spice --ports "$(CLOCKGEN_PORTS)" \
	  --liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib --spef build/clockgen/clockgen.spef

layout: build/layout/amplifier.gds

# draw the amplifier from the kit's PCells
build/layout/amplifier.gds: layout/amplifier.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/amplifier.py

extracted: build/extracted/amplifier_merged.spice

# Magic's extraction of the amplifier with its parallel fingers merged, for the stage benches
build/extracted/amplifier_merged.spice: build/layout/amplifier.gds build/xschem/amplifier.spice scripts/merge_fingers.py
	signoff extract signoff/amplifier.toml amplifier
	$(PYTHON) scripts/merge_fingers.py build/extracted/amplifier.spice $@

# picture of the drawn amplifier for the documents
layout-png: build/layout/amplifier.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

# pictures of the amplifier and comparator schematics for the datasheet
# The kit's xschemrc reads PDK, and xschem needs an X display to write PNG.
define schematic_png
	rm -f doc/$(1)_schematic.png
	PDK=ihp-sg13g2 xvfb-run -a xschem -q --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print png $(CURDIR)/doc/$(1)_schematic.png $(2)' \
	  $(CURDIR)/xschem/$(1).sch < /dev/null
	@test -s doc/$(1)_schematic.png || { echo "xschem wrote no doc/$(1)_schematic.png"; exit 1; }
endef

schematic-png:
	@mkdir -p "$(HOME)/.xschem"
	$(call schematic_png,amplifier,4800 1400)
	$(call schematic_png,comparator,4000 1250)

# regenerate the committed bench inputs
levels:
	$(PYTHON) benches/make_levels.py benches/stage_input.inc
	$(PYTHON) crossings/make_modes.py crossings/modes_input.inc

setup:
	bash scripts/setup.sh

test: all
	$(PYTHON) -m pytest -q tests

# tests, the whole sign-off of every configuration, and what is still open
check: test
	@status=0; for config in $(CONFIGS); do \
	  echo "check: signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

stage: all
	signoff sim $(CONFIG) stage --corner tt --samples 0

signoff: all
	signoff run $(CONFIG)

# the crossings run, once and outside CI: thresholds first, because the sweep is placed around them
CROSSINGS := crossings/crossings.toml
THRESHOLDS := build/crossings/thresholds/spec/thresholds/ss_cold/post.log

crossings: all
	@mkdir -p build/crossings; status=0; \
	signoff sim $(CROSSINGS) thresholds --corner ss_cold --out build/crossings/thresholds || status=1; \
	$(PYTHON) crossings/sweep.py levels --thresholds $(THRESHOLDS) \
	  --output build/crossings/sweep_input.inc || status=1; \
	cp $(THRESHOLDS) build/crossings/thresholds.log || status=1; \
	signoff sim $(CROSSINGS) sweep terminals -j 2 --out build/crossings/stage || status=1; \
	signoff sim $(CROSSINGS) comparator switches loop noise amplifier_loop -j 2 --out build/crossings/blocks || status=1; \
	signoff sim $(CROSSINGS) offset --corner ss_cold,ff_cold --samples 0 -j 2 --out build/crossings/offset_nominal || status=1; \
	signoff sim $(CROSSINGS) offset -j 2 --out build/crossings/offset || status=1; \
	for run in stage blocks offset; do cat build/crossings/$$run/spec/table.md; done; exit $$status

# the rate pin and clock switched from 5 to 20 MS/s and back, once and outside CI
modes: all
	signoff sim crossings/modes.toml modes -j 2 --out build/modes

# results table and plots from a whole sign-off run: make datasheet RUN=build/signoff NAME="..."
RUN ?= build/signoff
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(RUN) --name "$(NAME)"

clean:
	rm -rf build
