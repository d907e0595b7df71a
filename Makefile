# -----------------------------------------------------------------------------
# Makefile    builds netlists and runs tests and sign-off
# -----------------------------------------------------------------------------
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/gislatch.toml
CORNER  ?= tt
BENCH   ?= pattern_fast
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
CROSSING_CONFIG := tools/crossings.toml
CROSSING_CORES  ?= 1

GENERATED := cells/gl_array.sp cells/gl_replica_column.sp cells/gl_core.sp cells/gl_macro.sp \
             cells/gl_sequencer.sp benches/pattern_fast.sp benches/pattern_lp.sp benches/access.sp \
             benches/power.sp benches/wake.sp benches/wake_first.sp benches/sleep.sp benches/sleep_ones.sp \
             benches/hold_fast.sp benches/hold_lp.sp benches/sleep_timing.sp \
             benches/model_read.sp benches/model_read_lp.sp

.PHONY: all venv netlists sequencer layout layout-png datasheet-plots check-generated pytest signoff test sim pattern pattern-0v7 sleep-ones march sleep-timing-cold powerup-ramps crossings crossings-macro pending clean

# signoff runs the benches' post scripts as python3, so the environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: netlists

# python environment
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# netlists
netlists: sequencer venv
	$(PYTHON) tools/array_spice.py --out cells
	$(PYTHON) tools/bench_spice.py --out benches
	$(PYTHON) tools/sleep_spice.py --out benches

sequencer: venv
	yosys -q -c rtl/synth.tcl
	$(PYTHON) tools/netlist_spice.py build/rtl/gl_sequencer.json -o cells/gl_sequencer.sp

# drawn core, into build/layout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := gl_bitcell gl_replica gl_array gl_column gl_sense gl_core

layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_core.tcl > build/layout.log 2>&1 </dev/null
	@if grep -n -i "error\|can't read\|invalid command" build/layout.log; then exit 1; fi
	@for cell in $(LAYOUT_CELLS); do \
	  test -s build/layout/$$cell.gds || { echo "no layout of $$cell" >&2; exit 1; }; done

layout-png: layout
	klayout -b -r tools/layout_png.py -rd gds=build/layout/gl_core.gds -rd png=doc/gl_core.png \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# datasheet plots from one run of each bench, snm and write_margin at their rows' 0.76 V
DATASHEET_RUNS := build/datasheet

datasheet-plots: venv layout
	status=0; \
	$(SIGNOFF) sim $(CONFIG) snm --corner tt --at vdd=0.76 --samples 0 -j 1 \
	    --out $(DATASHEET_RUNS)/snm || status=1; \
	$(SIGNOFF) sim $(CONFIG) write_margin --corner tt --at vdd=0.76 --samples 0 -j 1 \
	    --out $(DATASHEET_RUNS)/write_margin || status=1; \
	$(SIGNOFF) sim $(CONFIG) access --corner tt --samples 0 -j 1 \
	    --out $(DATASHEET_RUNS)/access || status=1; \
	$(SIGNOFF) sim $(CONFIG) sleep --corner ff_hot --samples 0 -j 1 \
	    --out $(DATASHEET_RUNS)/sleep || status=1; \
	$(PYTHON) tools/datasheet_plots.py --runs $(DATASHEET_RUNS) --out doc || status=1; \
	exit $$status

# generated files must equal what the sources give
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# tests
pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	status=0; \
	$(SIGNOFF) run signoff/gislatch_core.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: pytest signoff

# one bench at one corner while designing
sim: venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pattern: venv
	$(SIGNOFF) sim $(CONFIG) pattern_fast --corner tt

# the 0.7 V pattern on transistors, a record too long for CI
pattern-0v7: venv
	status=0; \
	$(SIGNOFF) sim $(CONFIG) pattern_lp --corner $(CORNERS) --at vlp=0.7 -j 5 --out build/pattern-0v7 || status=1; \
	$(PYTHON) tools/run_times.py build/pattern-0v7 || status=1; \
	exit $$status

# sleep current with all ones stored, run outside CI and recorded
sleep-ones: venv
	$(SIGNOFF) sim $(CONFIG) sleep_ones --corner ff_hot

# March C- through the model in both modes at the five corners, a record outside CI
march: venv layout
	$(SIGNOFF) sim tools/records.toml model_march --corner $(CORNERS) -j 5 --out build/march

# SLEEP against a write at ss_cold with the rows' timings, a record outside CI
sleep-timing-cold: venv layout
	status=0; \
	$(SIGNOFF) sim tools/records.toml sleep_timing_partial --corner ss_cold --at sleep_delay=0.5,1,2,4 \
	    -j 4 --out build/sleep-timing-cold/delay || status=1; \
	$(SIGNOFF) sim tools/records.toml sleep_timing_partial --corner ss_cold --at wake_high=1 \
	    --out build/sleep-timing-cold/wake_high || status=1; \
	exit $$status

# power-up with 1 us board ramps at the rows' corners, a record outside CI
powerup-ramps: venv
	$(SIGNOFF) sim $(CONFIG) powerup --corner ss_cold,ff_hot --at tramp=1e-6 --at vdd_first=1,0 \
	    --at fast=1,0 -j 4 --out build/powerup-ramps

# block benches at the crossings of the ranges, a record outside CI
# level_shift and well_switch set their own supplies, and signoff runs such a
# deck at one corner a call. snm, write_margin and write_fast run from the
# locked configuration with their supplies moved, so that their own rows and
# sample statistics judge them.
crossings: venv
	status=0; \
	$(SIGNOFF) sim $(CROSSING_CONFIG) bitcell_vt --corner ss_cold_high,ff_hot_low \
	    -j $(CROSSING_CORES) --out build/crossings/bitcell_vt || status=1; \
	$(SIGNOFF) sim $(CROSSING_CONFIG) column sense sequencer_tt write_fast \
	    --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs \
	    -j $(CROSSING_CORES) --out build/crossings/timing || status=1; \
	$(SIGNOFF) sim $(CROSSING_CONFIG) header rows_sleep \
	    --corner ss_cold_high,ff_hot_low,ss_cold_vdd_high,ss_cold_vwwl_high,ff_hot_vdd_high,ff_hot_vwwl_high,ss_cold_bcs,ff_hot_wcs \
	    -j $(CROSSING_CORES) --out build/crossings/rails || status=1; \
	for corner in ss_cold_bcs ff_hot_wcs; do \
	    $(SIGNOFF) sim $(CROSSING_CONFIG) level_shift well_switch --corner $$corner \
	        -j $(CROSSING_CORES) --out build/crossings/shifters_$$corner || status=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) snm --corner ss_cold,ff_hot --at vdd=0.84,1.08,1.32 --samples 10 \
	    -j $(CROSSING_CORES) --out build/crossings/snm || status=1; \
	$(SIGNOFF) sim $(CONFIG) write_margin --corner ss_cold,ff_hot,sf_cold,fs_hot \
	    --at vdd=0.76,0.84 --at vwwl=1.08,1.32 --samples 10 \
	    -j $(CROSSING_CORES) --out build/crossings/write_margin || status=1; \
	$(SIGNOFF) sim $(CONFIG) write_fast --corner sf_cold --at vdd=1.32 --samples 0 \
	    -j $(CROSSING_CORES) --out build/crossings/write_fast || status=1; \
	exit $$status

# whole-macro runs at the crossings, a record outside CI
CROSSING_MACRO := tools/crossings_macro.toml

crossings-macro: venv layout
	status=0; \
	$(SIGNOFF) sim $(CROSSING_MACRO) pattern_lp --corner ff_hot_vwwl_low,ss_hot \
	    -j $(CROSSING_CORES) --out build/crossings-macro/pattern_lp || status=1; \
	$(SIGNOFF) sim $(CROSSING_MACRO) access \
	    --corner ss_hot,ff_cold,sf_cold_wcs,sf_cold_bcs,fs_hot_wcs,fs_hot_bcs --at vdd=1.08 \
	    -j $(CROSSING_CORES) --out build/crossings-macro/access || status=1; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
