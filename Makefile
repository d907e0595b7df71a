# -----------------------------------------------------------------------------
# Makefile    builds netlists and runs tests and sign-off
# -----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gislatch.toml
CORNER  ?= tt
BENCH   ?= pattern_fast

GENERATED := cells/gl_array.sp cells/gl_macro.sp cells/gl_sequencer.sp \
             benches/pattern_fast.sp benches/pattern_lp.sp benches/access.sp \
             benches/power.sp benches/wake.sp benches/sleep.sp benches/sleep_ones.sp

.PHONY: all netlists sequencer check-generated pytest signoff test sim pattern sleep-ones pending clean

all: netlists

# netlists
netlists: sequencer
	$(PYTHON) tools/array_spice.py --out cells
	$(PYTHON) tools/bench_spice.py --out benches
	$(PYTHON) tools/sleep_spice.py --out benches

sequencer:
	yosys -q -c rtl/synth.tcl
	$(PYTHON) tools/netlist_spice.py build/rtl/gl_sequencer.json -o cells/gl_sequencer.sp

# generated files must equal what the sources give
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# tests
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

# one bench at one corner while designing
sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pattern:
	$(SIGNOFF) sim $(CONFIG) pattern_fast --corner tt

# sleep current with all ones stored, run outside CI and recorded
sleep-ones:
	$(SIGNOFF) sim $(CONFIG) sleep_ones --corner ff_hot

pending:
	@cat signoff/pending

clean:
	rm -rf build
