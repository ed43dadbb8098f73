CONFIGS := signoff/misca.toml signoff/misca_core.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup test pytest signoff sim crossings sweep plots ci clean

all: rtl layout flow

-include rtl/rtl.mk
-include layout/layout.mk
-include flow/flow.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them did.
signoff: rtl layout flow
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

ci: test

# One bench at one corner while designing: make sim BENCH=column CORNER=tt
sim: rtl layout flow
	signoff sim signoff/misca.toml $(BENCH) --corner $(CORNER)

# Crossings of the supply, temperature and process ranges outside CI (doc/crossings.rst)
CROSSINGS := ff_hot_3v0,ss_hot_3v0,sf_cold_3v0,fs_hot_3v6,ss_cold_bcs,ff_hot_wcs
crossings: rtl layout
	signoff sim benches/crossings.toml core_settle core_loop decision swing noise offset \
	  --corner $(CROSSINGS) --samples 0 -j 4 --out build/signoff/crossings
	signoff sim benches/crossings.toml column --corner sf_cold_3v0,fs_hot_3v6 --at dcds=0.02 \
	  -j 2 --out build/signoff/crossings_column

# The column at tt over CDS differences that no row names, outside CI (doc/design_notes.rst)
SWEEP_LEVELS := 0,0.004,0.008,0.012,0.016,0.025,0.045,0.06,0.1,0.15,0.2,0.25,0.4,0.5,0.6,0.75,0.8
JOBS ?= 4
sweep: rtl layout
	-signoff sim signoff/misca.toml column --corner tt --at dcds=$(SWEEP_LEVELS) -j $(JOBS) \
	  --out build/signoff/sweep
	$(PYTHON) benches/sweep.py build/signoff/sweep

# Datasheet plots from a whole run: make plots RUN=build/signoff/misca PLOTS="noise settling"
RUN ?= build/signoff/misca
PLOTS ?= noise settling transfer
plots:
	$(PYTHON) doc/plots.py $(RUN) doc --only $(PLOTS)

clean:
	rm -rf build
