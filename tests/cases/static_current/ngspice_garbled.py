#!/usr/bin/env python3
"""Stands in for ngspice: echoes a value for every reading of the deck, and a garbled one for each 10 ns current."""
import re
import sys
from pathlib import Path

for line in Path(sys.argv[-1]).read_text().splitlines():
    match = re.match(r'echo "(zd_\w+) (\S+) ', line)
    if match:
        value = "1.0e-3.5" if match[1] == "zd_tran" else "0.05"
        print(f"{match[1]} {match[2]} {value}")
