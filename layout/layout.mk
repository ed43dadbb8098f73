PYTHON_EXE ?= python3

.PHONY: layout layout-png

# The script takes about a second, so it always runs.
layout:
	$(PYTHON_EXE) layout/misca_core.py build/layout

layout-png: layout
	klayout -zz -r layout/plot.py
