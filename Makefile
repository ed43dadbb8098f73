CONFIGS := signoff/misca.toml signoff/misca_core.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup test pytest signoff sim ci clean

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

clean:
	rm -rf build
