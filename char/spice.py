import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise CharError("ihp-sg13g2 is not under PDK_ROOT")
    return Path(root, "ihp-sg13g2")


def header(corner, netlist):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [
        f"* {netlist.stem} at {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        ".option reltol=1e-4 method=gear",
    ]


def corner_lines(corner, netlist):
    """Models, netlist, temperature and supply of a corner, without header()'s title line."""
    return header(corner, netlist)[1:] + [f".param vdd={corner.vdd:g}"]


def corner_deck(bench, corner, netlist):
    """A plain bench deck with the corner's lines put after its title line."""
    lines = bench.splitlines()
    if not lines or not lines[0].strip():
        raise CharError("the bench deck has no title line")
    return "\n".join([lines[0], *corner_lines(corner, netlist), *lines[1:], ""])


def subckt_ports(netlist, cell):
    """The port order of the cell's subcircuit in an extracted netlist."""
    if not netlist.is_file():
        raise CharError(f"no extracted netlist {netlist}: run signoff extract first")
    text = netlist.read_text(errors="replace").replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise CharError(f"{netlist} holds no subcircuit {cell}")


# RUNNING

def run(deck, folder, ngspice="ngspice"):
    """Run one ngspice process on the deck in its own folder, with the kit's start-up file."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "deck.sp").write_text(deck)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"cannot start ngspice ({ngspice}): {error}")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise CharError(f"ngspice failed in {folder}: {reason}")
    return log


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    if not path.is_file():
        raise CharError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharError(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(names) or not np.all(np.isfinite(row)):
            raise CharError(f"unparsed line {number} of {path}: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise CharError(f"{path} holds fewer than two time points")
    data = np.array(rows).T
    return {name.lower(): column for name, column in zip(names, data)}


FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.I)


def read_figures(log, names, positive=False):
    """The named 'name = value' lines of an ngspice log, each printed once and finite."""
    values = {}
    for line in log.splitlines():
        line = line.strip()
        if line.endswith("failed!"):
            raise CharError(f"failed measure: {line}")
        match = FIGURE_LINE.fullmatch(line)
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2]
        if name in values:
            raise CharError(f"the deck printed {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise CharError(f"unparsed figure line {line!r}") from None
        if not math.isfinite(value) or (positive and value <= 0):
            raise CharError(f"{name} is {text}" + (", not a finite value above zero" if positive else ""))
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CharError(f"the deck printed no {', '.join(missing)}")
    return values


def read_echo(log, tag):
    """Values that the deck printed as 'TAG KEY VALUE' lines."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        try:
            values[words[1]] = float(words[2])
        except (IndexError, ValueError):
            raise CharError(f"unparsed line of ngspice output: {line.strip()!r}")
    return values
