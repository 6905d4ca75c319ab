PYTHON ?= python3

.PHONY: all size tables

all: size

size:
	$(PYTHON) size.py

tables:
	$(PYTHON) sweep.py
