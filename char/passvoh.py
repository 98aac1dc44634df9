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
CAPACITANCE = "capacitance.txt"
LOG = "run.log"
HEADER = ["vsb_v", "vt_v", "vgs_tenth_v"]
CAPACITANCE_HEADER = ["node_v", "c_ff"]
DECK_FIGURES = ("voh_dc_mv", "idd_dc_na", "idd_floor_high_na", "idd_floor_low_na", "voh_10ns_mv", "idd_10ns_na",
                "icrit_na")

MIN_POINTS = 5  # three parameters and two spare points
TWO_PHI_F_SCAN = (0.3, 1.5, 0.001)  # V: first, last, step
MAX_RMS = 1e-3  # V
CREEP_TIME = 10e-9  # s, the bench's read time after the input's 50 % crossing
SLOPE_RATIO = 10  # criterion over the bench's second current


@dataclass(frozen=True)
class Fit:
    vt0: float  # V
    gamma: float  # V^0.5
    two_phi_f: float  # V
    rms: float  # V


# READING

def read_figures(log, names=DECK_FIGURES):
    return spice.read_figures(log, names)


def read_columns(path, header):
    """The columns of a table that the deck wrote, under its header, with a rising first column."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != header:
        raise CharError(f"{path} does not begin with the header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise CharError(f"unparsed line {number} of {path}: {line.strip()!r}")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise CharError(f"{path} holds {len(rows)} points; {MIN_POINTS} are needed")

    columns = np.array(rows).T
    if np.any(np.diff(columns[0]) <= 0):
        raise CharError(f"{path}: the {header[0]} column must rise")
    return columns


def read_table(path):
    """Source-body voltage, threshold and gate voltage at a tenth of the criterion (V), row by row."""
    vsb, vt, vgs_tenth = read_columns(path, HEADER)
    if vsb[0] < 0:
        raise CharError(f"{path}: source-body voltages must start at 0 V or above")
    if np.any(vgs_tenth >= vt):
        raise CharError(f"{path}: the gate voltage at a tenth of the criterion is not below the threshold")
    return vsb, vt, vgs_tenth


def read_capacitance(path):
    """Level (V) and capacitance (fF) of the held node, row by row."""
    level, capacitance = read_columns(path, CAPACITANCE_HEADER)
    if np.any(capacitance <= 0):
        raise CharError(f"{path}: a node capacitance is not above zero")
    return level, capacitance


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


def body_slope(result, vsb):
    """dVT/dVSB of the fitted threshold at a source-body voltage."""
    return result.gamma / (2 * math.sqrt(result.two_phi_f + vsb))


# CREEP ESTIMATE

def within(levels, point, what):
    if not levels[0] <= point <= levels[-1]:
        raise CharError(f"{what} {point * 1e3:.1f} mV lies outside the bench's "
                        f"{levels[0] * 1e3:g} to {levels[-1] * 1e3:g} mV")


def slope_at(vsb, vt, vgs_tenth, point):
    """n vT of the switch at a source-body voltage, from the gate swing of the decade below the criterion (V)."""
    within(vsb, point, "source-body voltage")
    return float(np.interp(point, vsb, (vt - vgs_tenth) / math.log(SLOPE_RATIO)))


def mean_between(levels, values, first, last):
    """Mean of a piecewise-linear table between two levels, in either order."""
    low, high = sorted((first, last))
    within(levels, low, "node level")
    within(levels, high, "node level")
    if high == low:
        return float(np.interp(low, levels, values))
    points = np.concatenate([[low], levels[(levels > low) & (levels < high)], [high]])
    return float(np.trapezoid(np.interp(points, levels, values), points) / (high - low))


def creep(slope, capacitance, dvt_dvsb, current, time=CREEP_TIME):
    """Subthreshold rise of the passed node (V) over a time after the switch current has fallen to the
    criterion: n vT ln(1 + t I_crit / (C n vT)) / (1 + dVT/dVSB)."""
    if not (slope > 0 and capacitance > 0 and current > 0 and time > 0 and dvt_dvsb >= 0):
        raise CharError(f"no creep estimate from n vT {slope:g} V, C {capacitance:g} F, "
                        f"dVT/dVSB {dvt_dvsb:g}, I_crit {current:g} A, t {time:g} s")
    return slope * math.log(1 + time * current / (capacitance * slope)) / (1 + dvt_dvsb)


# FIGURES

def floor_current(figures):
    """The larger inverter current of the two full input levels (nA)."""
    return max(figures["idd_floor_high_na"], figures["idd_floor_low_na"])


def figures(folder, vdd, log=LOG):
    folder = Path(folder)
    deck = read_figures(read_log(folder / log))
    vsb, vt, vgs_tenth = read_table(folder / TABLE)
    levels, capacitances = read_capacitance(folder / CAPACITANCE)
    result = fit(vsb, vt)
    try:
        voh_calc = calc.pass_voh(vdd, result.vt0, result.gamma, result.two_phi_f)
    except ValueError as error:
        raise CharError(f"calculator: {error}")

    voh_10ns = deck["voh_10ns_mv"] / 1e3
    slope = slope_at(vsb, vt, vgs_tenth, voh_calc)
    dvt_dvsb = body_slope(result, voh_calc)
    capacitance = mean_between(levels, capacitances, voh_calc, voh_10ns) * 1e-15
    rise = creep(slope, capacitance, dvt_dvsb, deck["icrit_na"] * 1e-9)
    return {
        "idd_floor_na": floor_current(deck),
        "vt0_mv": result.vt0 * 1e3,
        "gamma": result.gamma,
        "two_phi_f_mv": result.two_phi_f * 1e3,
        "fit_rms_mv": result.rms * 1e3,
        "voh_calc_mv": voh_calc * 1e3,
        "voh_gap_mv": (voh_10ns - voh_calc) * 1e3,
        "slope_mv": slope * 1e3,
        "dvt_dvsb": dvt_dvsb,
        "c_creep_ff": capacitance * 1e15,
        "creep_mv": rise * 1e3,
    }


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
