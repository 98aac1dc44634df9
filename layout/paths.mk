# LAYOUT PATHS

SLICES ?= zd_inv_2 zd_nand4_1 zd_nor4_1 zd_aoi22_1 zd_buf_2 zd_tgmux4_1
PYTHON ?= .venv/bin/python

.PHONY: paths
paths:
	$(PYTHON) -m layout.paths --slices "$(SLICES)"
