# AwareRailSlicer build. `make` netlists the leaf cells and compiles the calibration logic;
# `make test` is what .ci/run calls.
PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),python3)
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ars_bias ars_clkgen ars_booster ars_shiftpair ars_caltg ars_preamp ars_trimdac ars_latch
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# xschem netlists each schematic as a subcircuit; a netlist cut short (no .ends) fails the build.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.ends' $@ || { echo "netlist of $* cut short"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol"; rm -f $@; exit 1; }

# the calibration logic, and the bench logic that the transistor benches run in d_cosim (Icarus
# images loaded by ngspice's ivlng): decide (ars_cal + PRBS7), offset_trim (ars_cal + input
# searches), tcq (ars_cal + one threshold search), model (the core's threshold search and
# overdrives); ars_cal.vvp checks that the RTL compiles alone
RTL := rtl/ars_cal.sv
BENCH_LOGIC := ars_decide_logic ars_offset_logic ars_tcq_logic ars_model_logic
all: build/rtl/ars_cal.vvp $(BENCH_LOGIC:%=build/rtl/%.vvp)
build/rtl/ars_cal.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)
build/rtl/%.vvp: benches/%.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s $* $< $(RTL)

# the real-number model's benches (Icarus images that scripts/model_bench.py runs): decision time
# against overdrive, the 10,000-decision PRBS record and the 1,000-draw yield record (both with
# ars_cal in the loop)
MODEL_TB := ars_tdec_tb ars_prbs_tb ars_yield_tb
all: $(MODEL_TB:%=build/model/%.vvp)
build/model/%.vvp: model/%.sv model/ars_model.sv $(RTL)
	@mkdir -p build/model
	iverilog -g2012 -o $@ -s $* $< model/ars_model.sv $(RTL)

# the crossings (issue item 7), outside CI: every block bench, and the whole macro's stress_trim,
# at every crossing corner of signoff/crossings/ars_crossings.toml; the results are tabled in
# doc/crossings.md
CROSSINGS := ss_cold_1v32 ff_hot_1v08 ss_bcs ff_wcs ss_1v0 ff_1v0
CROSSING_BENCHES := blk_booster blk_clkgen blk_latch blk_shift blk_preamp blk_caltg stress_trim
.PHONY: crossings
crossings: all
	@set -e; for b in $(CROSSING_BENCHES); do for c in $(CROSSINGS); do \
	  case $$c in ss*) t=-40;; *) t=105;; esac; \
	  signoff sim signoff/crossings/ars_crossings.toml $$b --corner $$c -j 1 --samples 0 --at temp=$$t; \
	  done; done

# offset_trim with every pass, outside CI: CI's run reads passes 0 to 3; this one goes on to the DAC
# range and step at the pins (trim 0 and 63) and the residual with 2 mV left on the line during CAL
# (review R7), for CORNER's ten samples at 1.08 V
CORNER ?= tt
.PHONY: offset-full
offset-full: all
	ARS_OFFSET_FULL=1 signoff sim signoff/ars.toml offset_trim --corner $(CORNER) --at vdd=1.08 \
	  -j 2 --out build/offset_full/$(CORNER)

# the calibration logic through the kit's stock OpenROAD flow, alone (CI runs it as bench flow)
.PHONY: flow
flow:
	bash flow/run_flow.sh build/flow

# the datasheet plots (outside CI) from a finished `signoff run signoff/ars.toml`: a venv with
# matplotlib (no Python of the machine image has it), the plot script's tests and its drawing check
# in it, then the plots into doc/
PLOT_SPEC ?= build/signoff/ars/spec
.PHONY: plots
plots: build/plotenv/ok
	build/plotenv/bin/python -m unittest discover -s tests -p test_plots.py
	cd tests && ../build/plotenv/bin/python -m unittest plots_drawn_check
	build/plotenv/bin/python scripts/plots.py $(PLOT_SPEC)
build/plotenv/ok:
	rm -rf build/plotenv
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib==3.11.2
	touch $@

.PHONY: decide test unit clean
# the main job: the decide bench at typical, printing its decisions
decide: all
	signoff sim signoff/ars.toml decide --corner tt

# the project's own measurement scripts against their cases
unit:
	$(PYTHON) -m unittest discover -s tests -v

# what .ci/run calls: build, unit tests, the whole sign-off of every configuration, the pending list
test: all unit
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# the generated schematics (ars_booster, ars_clkgen) typed out again from their device tables,
# into build/gen, where signoff's [[rebuilt]] check compares them with the committed ones
all: build/gen/ars_booster.sch build/gen/ars_clkgen.sch
build/gen/ars_%.sch: cells/gen/tab_%.py cells/gen/mksch.py
	@mkdir -p build/gen
	ARS_GEN_OUT=build/gen $(PYTHON) cells/gen/tab_$*.py

# the drawn leaves of ars_core: one Magic Tcl script a leaf, placing the kit's device generators;
# the preamp's rhigh gets the markers that Magic's GDS lacks (EXTBlock, nSD). PNG views for doc/.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := ars_shiftpair ars_preamp ars_booster ars_latch
.PHONY: layout layout-png
all: layout
layout: $(LEAVES:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rhigh_marks.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null \
	  || { tail build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail build/layout/$*.log; exit 1; }
	$(PYTHON) layout/rhigh_marks.py $@
layout-png: $(LEAVES:%=doc/layout_%.png)
doc/layout_%.png: build/layout/%.gds layout/png.py
	$(PYTHON) layout/png.py $< $@
