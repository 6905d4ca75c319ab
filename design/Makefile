PYTHON ?= python3

.PHONY: all size netlist tables

all: size

size:
	$(PYTHON) size.py

netlist:
	$(PYTHON) size.py --netlist

tables:
	$(PYTHON) sweep.py
