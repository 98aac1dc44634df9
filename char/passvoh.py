import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from char import spice
from char.spice import CharError
from zonedeck import calc

PROGRAM = "char.passvoh"
TABLE = "vt.txt"
LOG = "run.log"
HEADER = ["vsb_v", "vt_v"]
DECK_FIGURES = ("voh_dc_mv", "idd_dc_na", "idd_floor_high_na", "idd_floor_low_na", "voh_10ns_mv", "idd_10ns_na")

MIN_POINTS = 5  # three parameters and two spare points
TWO_PHI_F_SCAN = (0.3, 1.5, 0.001)  # V: first, last, step
MAX_RMS = 1e-3  # V


@dataclass(frozen=True)
class Fit:
    vt0: float  # V
    gamma: float  # V^0.5
    two_phi_f: float  # V
    rms: float  # V


# READING

def read_figures(log, names=DECK_FIGURES):
    return spice.read_figures(log, names)


def read_table(path):
    """Source-body voltage and threshold (V) of every row of the deck's threshold table."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no threshold table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise CharError(f"{path} does not begin with the header {' '.join(HEADER)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise CharError(f"unparsed line {number} of {path}: {line.strip()!r}")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise CharError(f"{path} holds {len(rows)} points; the fit needs {MIN_POINTS}")

    vsb, vt = np.array(rows).T
    if vsb[0] < 0 or np.any(np.diff(vsb) <= 0):
        raise CharError(f"{path}: source-body voltages must start at 0 V or above and rise")
    return vsb, vt


# FIT

def fit(vsb, vt):
    """VT0, gamma and 2PhiF of VT = VT0 + gamma (sqrt(2PhiF + VSB) - sqrt(2PhiF)), least squares.

    2PhiF is scanned over a bounded grid with VT0 and gamma fitted linearly at each value."""
    vsb, vt = np.asarray(vsb, float), np.asarray(vt, float)
    if len(vsb) < MIN_POINTS or len(vsb) != len(vt):
        raise CharError(f"the fit needs {MIN_POINTS} or more (VSB, VT) pairs")

    first, last, step = TWO_PHI_F_SCAN
    scan = np.arange(first, last + step / 2, step)
    best = None
    for two_phi_f in scan:
        basis = np.column_stack([np.ones_like(vsb), np.sqrt(two_phi_f + vsb) - np.sqrt(two_phi_f)])
        coefficients = np.linalg.lstsq(basis, vt, rcond=None)[0]
        rms = float(np.sqrt(np.mean((basis @ coefficients - vt) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, float(two_phi_f), coefficients)

    rms, two_phi_f, (vt0, gamma) = best
    if two_phi_f <= scan[0] + step / 2 or two_phi_f >= scan[-1] - step / 2:
        raise CharError(f"bad fit: 2PhiF runs to the end of its scan ({two_phi_f:.3f} V)")
    if gamma <= 0:
        raise CharError(f"bad fit: gamma is {gamma:.4g} V^0.5")
    if rms > MAX_RMS:
        raise CharError(f"bad fit: {rms * 1e3:.3g} mV rms, above {MAX_RMS * 1e3:g} mV")
    return Fit(float(vt0), float(gamma), two_phi_f, rms)


# FIGURES

def floor_current(figures):
    """The larger inverter current of the two full input levels (nA)."""
    return max(figures["idd_floor_high_na"], figures["idd_floor_low_na"])


def figures(folder, vdd, log=LOG):
    deck = read_figures(read_log(Path(folder) / log))
    result = fit(*read_table(Path(folder) / TABLE))
    try:
        voh_calc = calc.pass_voh(vdd, result.vt0, result.gamma, result.two_phi_f)
    except ValueError as error:
        raise CharError(f"calculator: {error}")
    return {
        "idd_floor_na": floor_current(deck),
        "vt0_mv": result.vt0 * 1e3,
        "gamma": result.gamma,
        "two_phi_f_mv": result.two_phi_f * 1e3,
        "fit_rms_mv": result.rms * 1e3,
        "voh_calc_mv": voh_calc * 1e3,
        "voh_gap_mv": deck["voh_10ns_mv"] - voh_calc * 1e3,
    }


def check_gap(gap_mv, low_mv, high_mv):
    """The pass-level gap within the bound of signoff's pass_level_gap row."""
    if not low_mv <= gap_mv <= high_mv:
        raise CharError(f"pass level gap {gap_mv:.1f} mV is outside {low_mv:g} to {high_mv:g} mV")


def read_log(path):
    if not path.is_file():
        raise CharError(f"no deck output {path}")
    return path.read_text(errors="replace")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharError(f"{name} is not set; the post script runs under signoff")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise CharError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
        values = figures(folder, vdd)
    except CharError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
