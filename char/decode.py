import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from char.bench import RAMP_SHARE, integrator
from char.cells import corners
from char.spice import CharError, header, read_waves, run
from layout.column import GROUPS, LINES, NAME, SEGMENT, line_name, ports

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "zd_col16.limits.toml"

ROW_COUNT = 16
PERIOD = 1.0e-9  # one predecode state
SLEW = 0.0966e-9  # 20-80 % of every predecode edge, the second slew point of the Liberty tables
RAMP = SLEW / RAMP_SHARE
WORDLINE_LOAD = 46.8e-15  # on every word line, the second load point of the Liberty tables
SAMPLE_BEFORE_END = 0.05e-9
HIGH, LOW = 0.8, 0.2  # of VDD, for a word line read as selected or not
STEP = 200e-12  # largest time step; the edges are breakpoints


@dataclass(frozen=True)
class State:
    lines: tuple  # selected line of each group
    access: bool  # an address change of the access sweep, counted in the energy per access


# ADDRESSES

def predecode(address):
    """Selected line of each group for an 8-bit row address: group A takes bits 1:0, B 3:2, C 5:4, D 7:6."""
    if not 0 <= address < 256:
        raise ValueError(f"row address {address} is outside 0..255")
    return tuple((address >> (2 * g)) & (LINES - 1) for g in range(len(GROUPS)))


def expected_row(lines, segment=SEGMENT):
    """The word line that a predecode state selects in this segment, or None."""
    address = sum(line << (2 * g) for g, line in enumerate(lines))
    return address % ROW_COUNT if address // ROW_COUNT == segment else None


def sequence(segment=SEGMENT):
    """An access sweep over the segment's 16 addresses, then for each row every group moved to another
    line and back."""
    first = segment * ROW_COUNT
    states = [State(predecode(first + ROW_COUNT - 1), False)]
    states += [State(predecode(first + r), True) for r in range(ROW_COUNT)]
    for r in range(ROW_COUNT):
        base = predecode(first + r)
        states.append(State(base, False))
        for g in range(len(GROUPS)):
            moved = list(base)
            moved[g] = (base[g] + 1) % LINES
            states += [State(tuple(moved), False), State(base, False)]
    return states


# DECK

def line_pwl(states, group, line, vdd):
    points = [(0.0, vdd if states[0].lines[group] == line else 0.0)]
    for k in range(1, len(states)):
        before = states[k - 1].lines[group] == line
        after = states[k].lines[group] == line
        if before != after:
            points += [(k * PERIOD, vdd if before else 0.0), (k * PERIOD + RAMP, vdd if after else 0.0)]
    return " ".join(f"{t:.6g} {v:g}" for t, v in points)


def deck(head, states, vdd):
    lines_, wordlines = ports()
    out = ["* zd_col16 decode bench", *head, ".option reltol=1e-3 method=gear"]
    out.append(f"xcol {' '.join(p.lower() for p in lines_ + wordlines)} vdd vss {NAME}")
    out += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for g in range(len(GROUPS)):
        for line in range(LINES):
            name = line_name(g, line).lower()
            out.append(f"v{name} {name} 0 pwl({line_pwl(states, g, line, vdd)})")
    for wordline in wordlines:
        out.append(f"c{wordline.lower()} {wordline.lower()} 0 {WORDLINE_LOAD:g}")
    out += integrator("vdd", "vvdd")
    stop = len(states) * PERIOD
    probes = " ".join(f"v({w.lower()})" for w in wordlines)
    out += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran {STEP / 10:g} {stop:.6g} 0 {STEP:g}", f"wrdata decode.txt {probes} v(q_vdd)", ".endc", ".end", ""]
    return "\n".join(out)


# FIGURES

def crossing(time, wave, level, start, stop):
    """First upward crossing of `level` in [start, stop], linearly interpolated, or None."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for i in inside[1:]:
        if wave[i - 1] < level <= wave[i]:
            return time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])
    return None


def figures(waves, states, vdd, segment=SEGMENT):
    """Wrong word lines, slowest word-line rise (s) and energy per access (J) of one run."""
    time = waves.get("time")
    if time is None:
        raise CharError("the decode data holds no time column")
    stop = len(states) * PERIOD
    if time[-1] < stop - SAMPLE_BEFORE_END:
        raise CharError(f"the decode data ends at {time[-1]:.4g} s, before the last state")
    try:
        wordlines = [waves[f"v(wl{r})"] for r in range(ROW_COUNT)]
        charge = waves["v(q_vdd)"] * 1e-15
    except KeyError as missing:
        raise CharError(f"the decode data holds no {missing.args[0]}") from None

    wrong = []
    rises = []
    missed = []
    for k, state in enumerate(states):
        selected = expected_row(state.lines, segment)
        previous = expected_row(states[k - 1].lines, segment) if k else None
        sample = (k + 1) * PERIOD - SAMPLE_BEFORE_END
        for r, wave in enumerate(wordlines):
            level = float(np.interp(sample, time, wave))
            if (r == selected and level < HIGH * vdd) or (r != selected and level > LOW * vdd):
                wrong.append((k, r, level))
        if k and selected is not None and selected != previous:
            edge = k * PERIOD + RAMP / 2
            crossed = crossing(time, wordlines[selected], vdd / 2, k * PERIOD, (k + 1) * PERIOD)
            if crossed is None:
                missed.append((k, selected))
            else:
                rises.append((k, selected, crossed - edge))

    energies = []
    for k, state in enumerate(states):
        if state.access:
            drawn = np.interp((k + 1) * PERIOD, time, charge) - np.interp(k * PERIOD, time, charge)
            energies.append(vdd * drawn)
    if not rises and not missed:
        raise CharError("no word line was expected to rise")
    if not energies:
        raise CharError("the sequence holds no access")
    slowest = PERIOD if missed else max(delay for _, _, delay in rises)
    return {"wrong_wordlines": len(wrong), "slowest_rise": slowest, "missed_rises": len(missed),
            "energy_per_access": float(np.mean(energies)), "wrong": wrong, "rises": rises}


def report(result):
    return "\n".join([
        f"wrong_wordlines = {result['wrong_wordlines']}",
        f"missed_rises = {result['missed_rises']}",
        f"slowest_rise_ps = {result['slowest_rise'] * 1e12:.2f}",
        f"energy_per_access_fj = {result['energy_per_access'] * 1e15:.2f}",
    ])


# RUN

def corner(name):
    chosen = [c for c in corners(LIMITS) if c.name == name]
    if not chosen:
        raise CharError(f"no corner {name} in {LIMITS}")
    return chosen[0]


def local_head(corner, netlist):
    """Models and netlist for a run outside signoff; the bench sets its own options."""
    if not netlist.is_file():
        raise CharError(f"no extracted netlist {netlist}: run signoff extract first")
    return [line for line in header(corner, netlist)[1:] if not line.startswith(".option")]


def simulate(head, vdd, folder, segment=SEGMENT):
    states = sequence(segment)
    run(deck(head, states, vdd), folder)
    return figures(read_waves(folder / "decode.txt"), states, vdd, segment)


def main():
    parser = argparse.ArgumentParser(description="Decode bench of the zd_col16 column.")
    parser.add_argument("--corner", help="a corner of signoff/zd_col16.limits.toml (outside signoff)")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / f"{NAME}.spice")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "column" / "decode")
    args = parser.parse_args()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            head = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            folder = Path(os.environ["SIGNOFF_DIR"]) / "decode"
        else:
            chosen = corner(args.corner)
            head = local_head(chosen, args.netlist)
            vdd = chosen.vdd
            folder = args.runs / chosen.name
        result = simulate(head, vdd, folder)
    except (CharError, KeyError, ValueError) as error:
        print(f"decode: {error}", file=sys.stderr)
        sys.exit(1)
    for k, r, level in result["wrong"]:
        print(f"decode: state {k}: word line {r} at {level:.3f} V", file=sys.stderr)
    print(report(result))


if __name__ == "__main__":
    main()
