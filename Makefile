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

GENERATED := cells/gl_array.sp cells/gl_macro.sp cells/gl_sequencer.sp \
             benches/pattern_fast.sp benches/pattern_lp.sp benches/access.sp \
             benches/power.sp benches/wake.sp benches/sleep.sp benches/sleep_ones.sp

.PHONY: all venv netlists sequencer check-generated pytest signoff test sim pattern pattern-0v7 sleep-ones pending clean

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

# generated files must equal what the sources give
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# tests
pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	$(SIGNOFF) run $(CONFIG)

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
