# Wesbiq build, tests and sign-off
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON ?= python3
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

LEAVES := ota_integrator ota_quarter cap_array bias_dac tgate follower
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/wesbiq_ctrl.spice

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlist logic logic-bench flow model layout picture antenna area test signoff trim blocks crossings mismatch between model-records clean
.PHONY: plots plots-transistors plots-model results
all: netlist model layout

netlist: $(NETLISTS)

logic: build/netlist/wesbiq_ctrl.spice build/logic/wesbiq_ctrl.v

# xschem runs started together can exit early without a netlist unless the undo
# buffer is kept in memory, and some need a ~/.xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -qi '^\.subckt $*' $@ || { cat $@.log; rm -f $@; exit 1; }

# the OTA model, compiled for ngspice
model: build/model/ota.osdi

build/model/ota.osdi: model/ota.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# The drawn array: the Magic script writes build/layout/ afresh each time.
# Magic in batch does not fail on a script error, so the GDS is checked.
layout: build/layout/cap_array.gds build/ota/ota_quarter.gds

build/layout/cap_array.gds: layout/cap_array.tcl layout/cap_array_plan.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cap_array.tcl < /dev/null > build/layout.log 2>&1
	@test -s $@ && test -s build/layout/cap_array.mag || { tail -20 build/layout.log; exit 1; }

# The drawn OTA slice, in its own folder because the array's script empties
# build/layout. Magic writes rppd without EXTBlock, which is added after.
build/ota/ota_quarter.gds: layout/ota_quarter.tcl scripts/add_extblock.py
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ota_quarter.tcl < /dev/null > build/ota.log 2>&1
	@test -s $@ && test -s build/ota/ota_quarter.mag && ! grep -q '^Error' build/ota.log || { tail -20 build/ota.log; rm -f $@; exit 1; }
	$(PYTHON_KLAYOUT) scripts/add_extblock.py $@

# The kit's antenna deck on the drawn slice, on one thread, because signoff
# checks no antennas. It fails when KLayout fails, when the report is missing
# or unreadable, when the deck's first or last rule is missing from it, and on
# any violation.
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc

antenna: build/ota/ota_quarter.gds
	@mkdir -p build/antenna
	@rm -f build/antenna/ota_quarter.lyrdb build/antenna/ota_quarter.log
	klayout -b -r $(ANTENNA_DECK) -rd input=$(abspath $<) -rd topcell=ota_quarter -rd threads=1 \
	    -rd report=$(abspath build/antenna/ota_quarter.lyrdb) -rd log=$(abspath build/antenna/ota_quarter.log) \
	    > build/antenna/klayout.log 2>&1 || { tail -20 build/antenna/klayout.log; exit 1; }
	$(PYTHON_KLAYOUT) -c 'import sys, klayout.rdb as rdb; db = rdb.ReportDatabase(""); db.load(sys.argv[1]); \
	    counts = {category.name(): category.num_items() for category in db.each_category()}; \
	    [print(f"{rule}: {count} violations") for rule, count in counts.items() if count]; \
	    complete = "Ant.a" in counts and "Ant.i" in counts; \
	    print(f"antenna: {len(counts)} checks, {sum(counts.values())} violations" if complete else "antenna: the report lacks rules of the deck"); \
	    sys.exit(0 if complete and sum(counts.values()) == 0 else 1)' build/antenna/ota_quarter.lyrdb

# pictures of the drawn cells for the notes
picture: doc/img/cap_array.png doc/img/ota_quarter.png

doc/img/cap_array.png: build/layout/cap_array.gds scripts/plot_layout.py
	@mkdir -p $(@D)
	$(PYTHON_KLAYOUT) scripts/plot_layout.py $< $@

doc/img/ota_quarter.png: build/ota/ota_quarter.gds scripts/plot_layout.py
	@mkdir -p $(@D)
	$(PYTHON_KLAYOUT) scripts/plot_layout.py --layers slice --size 560x900 $< $@

# area of the undrawn blocks, estimated from their schematics; the drawn
# cells' own area is CELL.area_um2 of their sign-off runs, and an integrator
# is four slices
DRAWN := cap_array ota_quarter ota_integrator

area: netlist
	$(PYTHON) scripts/area_estimate.py cells/wesbiq.spice $(filter-out $(DRAWN:%=build/netlist/%.spice),$(NETLISTS)) \
	    --drawn $(DRAWN) --logic wesbiq_ctrl=$$(sed -n "s/.*Chip area for module '\\\\wesbiq_ctrl': //p" build/logic/synth.log)

build/logic/wesbiq_ctrl.json build/logic/wesbiq_ctrl.v &: rtl/wesbiq_ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) yosys -q -c scripts/synth.tcl -l build/logic/synth.log > /dev/null

build/netlist/wesbiq_ctrl.spice: build/logic/wesbiq_ctrl.json scripts/logic_to_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/logic_to_spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

test:
	$(PYTHON) -m pytest -q tests

# the decode's Icarus benches on RTL and gates, and its routed flow with
# timing at the slow and fast corners; both run in signoff's folder
logic-bench: logic
	signoff sim signoff/wesbiq.toml logic --corner tt

flow:
	signoff sim signoff/wesbiq.toml flow --corner tt

signoff: all
	signoff run signoff/cap_array.toml
	signoff run signoff/ota_quarter.toml
	signoff run signoff/wesbiq.toml

# trim the typical corner to 300 kHz and print the codes, f0, Q and gain
trim: all
	signoff sim signoff/wesbiq.toml trim300 --corner tt

# every block bench once at the typical corner
blocks: all
	for bench in ota array dac tgate follower stability; do \
	    signoff sim signoff/wesbiq.toml $$bench --corner tt || exit 1; done

# Sweeps outside CI, recorded under doc/runs/ with their failures. Each runs
# its benches through signoff sim and tabulates the rows by corner.
JOBS ?= 8
SWEEPS := build/sweeps
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_hv_cold,ss_hv_hot,ff_hv_hot,ff_lv_cold
CROSSING_BENCHES := ota array dac tgate follower stability trim

define record
	@mkdir -p $(SWEEPS) doc/runs
	{ echo "# $(2)"; echo; echo "Written by \`make $(1)\` (scripts/sweep_table.py and the Makefile) from these runs:"; echo; \
	  sed 's/^/    /' $(SWEEPS)/$(1).commands; echo; \
	  $(PYTHON) scripts/sweep_table.py sweeps/$(1).toml $(SWEEPS)/$(1)/*/spec/values.csv $(3) --commands $(SWEEPS)/$(1).commands 2>&1 \
	    || { echo "table 1" >> $(SWEEPS)/$(1).status; echo; echo "The table above could not be made."; }; \
	  echo; echo "Exit status of each step: $$(tr '\n' ' ' < $(SWEEPS)/$(1).status)"; echo; echo "## Printed figures"; echo; \
	  sed 's/^/    /' $(SWEEPS)/$(1).log; } > doc/runs/$(1).md
	@! grep -qv ' 0$$' $(SWEEPS)/$(1).status || { echo "a $(1) run failed or missed a row, see doc/runs/$(1).md"; exit 1; }
endef

# run CONFIG, NAME, BENCHES, CORNERS, EXTRA: one signoff sim into its own folder
define sweep_run
	echo "signoff sim $(1) $(3) --corner $(4) $(5) -j $(JOBS)" >> $(SWEEPS)/$(6).commands
	signoff sim $(1) $(3) --corner $(4) $(5) -j $(JOBS) --out $(SWEEPS)/$(6)/$(2) >> $(SWEEPS)/$(6).log 2>&1; \
	echo "$(2) $$?" >> $(SWEEPS)/$(6).status
endef

crossings: all
	@mkdir -p $(SWEEPS); rm -rf $(SWEEPS)/crossings $(SWEEPS)/crossings.*
	$(call sweep_run,sweeps/crossings.toml,all,$(CROSSING_BENCHES),$(CROSSINGS),--samples 0,crossings)
	$(call sweep_run,sweeps/crossings.toml,margins,ota,$(CROSSINGS),--samples 0 --schematic --at margins=1,crossings)
	$(call record,crossings,Crossings outside the locked corners,--pick ota_saturation_margin=$(SWEEPS)/crossings/margins/spec/values.csv)

# the sign-off's trim command takes only the 300 kHz target on a sample; these samples read both
mismatch: export WESBIQ_SAMPLE_TARGETS = 100k 300k
mismatch: all
	@mkdir -p $(SWEEPS); rm -rf $(SWEEPS)/mismatch $(SWEEPS)/mismatch.*
	$(call sweep_run,sweeps/mismatch.toml,tt,trim,tt,--samples 30,mismatch)
	$(call sweep_run,sweeps/mismatch.toml,slow_fast,trim,ss_hot$(comma)ff_hot,--samples 10,mismatch)
	$(call sweep_run,sweeps/mismatch.toml,thd,thd,ff_hot,--samples 10,mismatch)
	$(call record,mismatch,Mismatch beyond the sign-off run)

between: all
	@mkdir -p $(SWEEPS); rm -rf $(SWEEPS)/between $(SWEEPS)/between.*
	$(call sweep_run,sweeps/between.toml,all,between,tt$(comma)ss_cold$(comma)ss_hot$(comma)ff_hot$(comma)ff_cold,--samples 0,between)
	$(call record,between,Trims between the two specified targets)

# The model's records: the full trim map, THD against amplitude and a long
# spectrum at every corner, each with its own block runs
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold

model-records: all
	@mkdir -p $(SWEEPS); rm -rf $(SWEEPS)/model-records $(SWEEPS)/model-records.*
	$(call sweep_run,sweeps/model-records.toml,all,model_map model_thd model_spectrum,$(MODEL_CORNERS),--samples 0,model-records)
	$(call record,model-records,Model records: trim map$(comma) THD against amplitude and long spectra)

comma := ,

# Datasheet plots in doc/img. Each transistor run gets its own folder, because
# signoff sim empties its --out folder first. Noise is shown at ss_hot, where
# the noise row is at its worst. The model's plots take the records of the
# last make model-records, one file a corner, gathered here.
PLOTS := build/plots
NOISE_CORNER := ss_hot
MODEL_RUNS := $(SWEEPS)/model-records/all/spec

plots: plots-transistors plots-model

plots-transistors: all
	signoff sim signoff/wesbiq.toml responses --corner tt --samples 0 -j 2 --out $(PLOTS)/responses
	signoff sim signoff/wesbiq.toml noise --corner $(NOISE_CORNER) --samples 0 -j 2 --out $(PLOTS)/noise
	signoff sim signoff/wesbiq.toml thd --corner tt --samples 0 -j 2 --out $(PLOTS)/thd
	$(PYTHON) scripts/plot_datasheet.py --out doc/img --responses $(PLOTS)/responses tt \
	    --noise $(PLOTS)/noise $(NOISE_CORNER) --thd $(PLOTS)/thd tt

plots-model:
	@mkdir -p $(PLOTS)/model
	awk 'FNR > 1 || NR == 1' $(MODEL_RUNS)/model_map/*/trim_map.csv > $(PLOTS)/model/trim_map.csv
	awk 'FNR > 1 || NR == 1' $(MODEL_RUNS)/model_thd/*/thd_amplitude.csv > $(PLOTS)/model/thd_amplitude.csv
	$(PYTHON) scripts/plot_datasheet.py --out doc/img --model $(PLOTS)/model

# The datasheet's results table, from the spec tables of the last sign-off run
# of the three configurations; RUN names that run in words
results:
	@test -n "$(RUN)" || { echo "set RUN to the run that made build/signoff, in words"; exit 1; }
	$(PYTHON) scripts/datasheet_results.py doc/datasheet.md --run "$(RUN)" \
	    --part signoff/wesbiq.toml build/signoff/wesbiq/spec/table.md \
	    --part signoff/cap_array.toml build/signoff/cap_array/spec/table.md \
	    --part signoff/ota_quarter.toml build/signoff/ota_quarter/spec/table.md

clean:
	rm -rf build
