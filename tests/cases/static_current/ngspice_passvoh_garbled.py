#!/usr/bin/env python3
"""Stands in for ngspice on the passvoh bench: prints every figure, with the degraded DC current garbled."""
for line in ("voh_dc_mv = 1029.3", "idd_dc_na = 7.4x4", "idd_floor_high_na = 0.0901", "idd_floor_low_na = 0.0625",
             "voh_10ns_mv = 824.4", "idd_10ns_na = 1460", "icrit_na = 569.231"):
    print(line)
