CONFIGS := signoff/misca.toml signoff/misca_core.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup test pytest signoff sim crossings plots ci clean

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
sim: rtl layout
	signoff sim signoff/misca.toml $(BENCH) --corner $(CORNER)

# Crossings of the supply, temperature and process ranges outside CI (doc/crossings.rst)
CROSSINGS := ff_hot_3v0,sf_cold_3v0,fs_hot_3v6,ss_cold_bcs,ff_hot_wcs
crossings: rtl layout
	signoff sim benches/crossings.toml core_settle core_loop decision swing noise offset \
	  --corner $(CROSSINGS) --samples 0 -j 4 --out build/signoff/crossings
	signoff sim benches/crossings.toml column --corner sf_cold_3v0,fs_hot_3v6 --at dcds=0.02 \
	  -j 2 --out build/signoff/crossings_column

# Datasheet plots from a whole run: make plots RUN=build/signoff/misca PLOTS="noise settling"
RUN ?= build/signoff/misca
PLOTS ?= noise settling transfer
plots:
	$(PYTHON) doc/plots.py $(RUN) doc --only $(PLOTS)

clean:
	rm -rf build
