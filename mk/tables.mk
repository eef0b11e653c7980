# Device tables (gm/ID, ID/W, gm/gds, fT against Vgs) from ngspice sweeps

PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) tables/make_tables.py --out tables --work build/tables
