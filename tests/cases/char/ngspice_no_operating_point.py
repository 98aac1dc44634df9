#!/usr/bin/env python3
"""Stands in for ngspice: prints a leakage current for every state and writes each wrdata file, but
prints no supply current at the operating point after an edge."""
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
for line in deck.splitlines():
    words = line.split()
    if words[:1] == ["wrdata"]:
        Path(words[1]).write_text("time v(a) v(y) i(vvdd) i(v_a)\n0 0 1.2 0 0\n1e-12 0 1.2 0 0\n")
    match = re.match(r'echo "LEAK (\d+)', line)
    if match:
        print(f"LEAK {match[1]} 1e-11")
