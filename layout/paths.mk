# LAYOUT PATHS

SLICES ?= zd_inv_2 zd_nand4_1
PYTHON ?= .venv/bin/python

.PHONY: paths
paths:
	$(PYTHON) -m layout.paths --slices "$(SLICES)"
