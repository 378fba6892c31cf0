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

.PHONY: all netlist logic layout picture test signoff trim blocks clean
all: netlist layout

netlist: $(NETLISTS)

logic: build/netlist/wesbiq_ctrl.spice

# xschem runs started together can exit early without a netlist unless the undo
# buffer is kept in memory, and some need a ~/.xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -qi '^\.subckt $*' $@ || { cat $@.log; rm -f $@; exit 1; }

# The drawn array: the Magic script writes build/layout/ afresh each time.
# Magic in batch does not fail on a script error, so the GDS is checked.
layout: build/layout/cap_array.gds

build/layout/cap_array.gds: layout/cap_array.tcl layout/cap_array_plan.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cap_array.tcl < /dev/null > build/layout.log 2>&1
	@test -s $@ && test -s build/layout/cap_array.mag || { tail -20 build/layout.log; exit 1; }

# picture of the drawn array for the notes
picture: doc/img/cap_array.png

doc/img/cap_array.png: build/layout/cap_array.gds scripts/plot_layout.py
	@mkdir -p $(@D)
	$(PYTHON_KLAYOUT) scripts/plot_layout.py $< $@

build/logic/wesbiq_ctrl.json: rtl/wesbiq_ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) yosys -q -c scripts/synth.tcl -l build/logic/synth.log > /dev/null

build/netlist/wesbiq_ctrl.spice: build/logic/wesbiq_ctrl.json scripts/logic_to_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/logic_to_spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/wesbiq.toml

# trim the typical corner to 300 kHz and print the codes, f0, Q and gain
trim: all
	signoff sim signoff/wesbiq.toml trim300 --corner tt

# every block bench once at the typical corner
blocks: all
	for bench in ota array dac tgate follower stability; do \
	    signoff sim signoff/wesbiq.toml $$bench --corner tt || exit 1; done

clean:
	rm -rf build
