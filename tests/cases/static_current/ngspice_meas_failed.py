#!/usr/bin/env python3
"""Stands in for ngspice: echoes a value for every reading of the deck, after a measure that failed."""
import re
import sys
from pathlib import Path

print(" meas tran t_cross when v(n0_a)=0.6 rise=1 failed!")
for line in Path(sys.argv[-1]).read_text().splitlines():
    match = re.match(r'echo "(zd_\w+) (\S+) ', line)
    if match:
        print(f"{match[1]} {match[2]} 0.05")
