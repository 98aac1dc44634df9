import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from char import arcs, bench, cells, checks, liberty, measure
from char.spice import CharError, header, read_echo, read_waves, run

PROGRAM = "char.toggle"
ROWS = Path(__file__).resolve().parent / "toggle.toml"
FACTOR = 1.35  # signoff's arcs bar on a pin's rise plus fall energy
PERIODS = 2  # the figure is the last period's; the first must agree with it
REPEAT = 0.01  # the periods agree within 1 % of the last, or the toggle has not settled into a repeat
PICO = 1e12
NANO = 1e9
KEYS = {"cell": str, "corner": str, "pin": str, "slew": float, "load": float, "interval": float}


@dataclass
class Row:
    """One pin at one grid point: the Liberty's rise plus fall internal energy against the toggle's."""
    cell: str
    corner: str
    pin: str
    output: str
    slew: float  # ns
    load: float  # pF
    interval: float  # ns between edges
    table_rise: float  # J, internal energy of the output rise (rise_power)
    table_fall: float  # J, internal energy of the output fall (fall_power)
    periods: list  # J, internal energy of each period of the toggle

    @property
    def table(self):
        return self.table_rise + self.table_fall

    @property
    def toggled(self):
        return self.periods[-1]

    @property
    def ratio(self):
        return self.table / self.toggled

    @property
    def passed(self):
        return within(self.table, self.toggled)


def within(table, toggled):
    """Whether the Liberty figure lies within the factor of the toggle's; check_row refuses a toggle that is
    not positive."""
    return bool(toggled > 0 and table > 0 and 1 / FACTOR <= table / toggled <= FACTOR)


def read_rows(path):
    """The rows of the rows file, each checked for its keys and their types."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}")
    rows = table.get("row")
    if set(table) != {"row"} or not isinstance(rows, list) or not rows:
        raise CharError(f"{path} must hold one or more [[row]] tables and nothing else")
    for number, row in enumerate(rows, 1):
        if set(row) != set(KEYS):
            raise CharError(f"{path} row {number}: keys {sorted(row)}, expected {sorted(KEYS)}")
        for key, kind in KEYS.items():
            if not isinstance(row[key], (int, float) if kind is float else kind) or isinstance(row[key], bool):
                raise CharError(f"{path} row {number}: {key} = {row[key]!r} is not a {kind.__name__}")
        if row["slew"] <= 0 or row["load"] <= 0 or row["interval"] <= 0:
            raise CharError(f"{path} row {number}: slew, load and interval must be positive")
    return rows


def side_state(spec, pin):
    """The output and the one side state under which the pin switches the output both ways."""
    if len(spec.functions) != 1:
        raise CharError(f"{spec.name} has {len(spec.functions)} outputs; the toggle takes cells with one")
    output = next(iter(spec.functions))
    plans = [plan for plan in arcs.plan(spec.inputs, output, spec.functions[output]) if plan.pin == pin]
    if not plans:
        raise CharError(f"{spec.name} has no arc from {pin} to {output}")
    states = {candidate.state for candidate in plans[0].rise + plans[0].fall}
    if len(states) != 1:
        raise CharError(f"{spec.name} {pin} to {output} switches under {len(states)} side states; "
                        "the toggle takes arcs with one")
    return output, states.pop()


def edge_times(interval):
    """Start of every input ramp, first a rise; the pin is low before the first."""
    return [bench.START + k * interval for k in range(2 * PERIODS)]


def toggle_deck(spec, corner, output, state, pin, slew, load, interval, stem="toggle"):
    """The pin toggled every interval with its side state held, then the operating points of both levels.

    The time step is at most a 20th of the input ramp, as the characteriser's; each output transition must
    then hold at least ten steps."""
    vdd = corner.vdd
    ramp = slew / bench.RAMP_SHARE
    levels = dict(state)
    lines = header(corner, spec.netlist)
    lines.append(f"xdut {' '.join(bench.node(port) for port in spec.ports)} {spec.name}")
    lines += [f"vvdd {bench.node('VDD')} 0 {vdd:g}", f"vvss {bench.node('VSS')} 0 0"]
    points = ["0 0"]
    for k, start in enumerate(edge_times(interval)):
        low, high = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        points += [f"{start:.6g} {low:g}", f"{start + ramp:.6g} {high:g}"]
    for name in spec.inputs:
        if name == pin:
            lines.append(f"{bench.source(name)} {bench.node(name)} 0 pwl({' '.join(points)})")
        else:
            lines.append(f"{bench.source(name)} {bench.node(name)} 0 dc {levels[name] * vdd:g}")
    lines.append(f"cload_{bench.node(output)} {bench.node(output)} 0 {load:.6g}")
    lines += bench.integrator("vdd", "vvdd")
    stop = bench.START + 2 * PERIODS * interval
    step = ramp / bench.STEPS_PER_RAMP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {stem}.txt v({bench.node(pin)}) v({bench.node(output)}) i(vvdd) v(q_vdd)", "destroy all"]
    for level in (0, 1):
        lines += [f"alter @{bench.source(pin)}[pwl] = [ 0 {level * vdd:g} 1 {level * vdd:g} ]", "op",
                  f'echo "LEVEL {level} $&vvdd#branch"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def output_edges(time, out, vdd, interval):
    """The 20-80 % transition of the output after each input edge, and the largest time step within it."""
    edges = []
    for start in edge_times(interval):
        inside = (time >= start) & (time < start + interval)
        t, v = time[inside], out[inside]
        rising = v[-1] > v[0]
        first, second = (measure.LOWER, measure.UPPER) if rising else (measure.UPPER, measure.LOWER)
        try:
            begin = measure.crossing(t, v, first * vdd, rising, "output")
            end = measure.crossing(t, v, second * vdd, rising, "output")
        except measure.MeasureError as error:
            raise CharError(f"after the input edge at {start * NANO:.4g} ns: {error}")
        around = t[max(np.searchsorted(t, begin, "right") - 1, 0):np.searchsorted(t, end, "left") + 1]
        edges.append((end - begin, float(np.max(np.diff(around)))))
    return edges


def period_energies(waves, output_node, vdd, load, interval, leakages):
    """Internal energy of each period: supply energy less both levels' leakage and the load's C V^2.

    A period needs no window, since whatever an edge still draws when the next edge begins falls in the
    next period. `leakages` holds the current drawn from VDD at the operating point with the pin low and
    high."""
    time = waves["time"]
    starts = [bench.START + 2 * period * interval for period in range(PERIODS + 1)]
    if time[-1] < starts[-1] * (1 - 1e-9):
        raise CharError(f"the toggle ended at {time[-1] * NANO:.4g} ns, before its last period did")
    middle = vdd / 2
    out = waves[f"v({output_node})"]
    crossings = int(np.count_nonzero(np.diff(np.sign(out - middle)) != 0))
    if crossings != 2 * PERIODS:
        raise CharError(f"the output crossed {middle:g} V {crossings} times, not once per edge ({2 * PERIODS})")
    for transition, step in output_edges(time, out, vdd, interval):
        if step > transition / measure.LEAST_EDGE_STEPS:
            raise CharError(f"an output transition of {transition * PICO:.4g} ps holds steps of up to "
                            f"{step * PICO:.3g} ps, so fewer than {measure.LEAST_EDGE_STEPS} steps")
    leaked = (leakages[0] + leakages[1]) * interval
    return [vdd * (charge - leaked) - load * vdd ** 2 for charge in measure.drawn(time, waves["v(q_vdd)"], starts)]


def repeats(periods):
    """Whether every period's energy lies within REPEAT of the last one's."""
    return all(abs(energy - periods[-1]) <= REPEAT * abs(periods[-1]) for energy in periods)


def check_row(row, lib_dir, netlists, runs, ngspice="ngspice"):
    corner = next((corner for corner in cells.corners() if corner.name == row["corner"]), None)
    if corner is None:
        raise CharError(f"{row['corner']} is no corner of the locked limits")
    cell = checks.committed_cell(lib_dir, corner, row["cell"])
    spec = cells.load(row["cell"], corner, netlists)
    if row["pin"] not in spec.inputs:
        raise CharError(f"{row['cell']} has no input {row['pin']}")
    output, state = side_state(spec, row["pin"])
    table = [liberty.kit_value(cell, row["pin"], output, kind, row["slew"], row["load"]) / PICO
             for kind in ("rise_power", "fall_power")]

    slew, load, interval = row["slew"] / NANO, row["load"] / PICO, row["interval"] / NANO
    folder = Path(runs) / corner.name / row["cell"] / row["pin"]
    log = run(toggle_deck(spec, corner, output, state, row["pin"], slew, load, interval), folder, ngspice)
    printed = read_echo(log, "LEVEL")
    if set(printed) != {"0", "1"}:
        raise CharError(f"{row['cell']} at {corner.name}: the operating points of {row['pin']} were not printed")
    leakages = [-printed["0"], -printed["1"]]
    periods = period_energies(read_waves(folder / "toggle.txt"), bench.node(output), corner.vdd, load, interval,
                              leakages)
    where = f"{row['cell']} {row['pin']} at {corner.name}, {row['slew']:g} ns, {row['load']:g} pF"
    if periods[-1] <= 0:
        raise CharError(f"{where}: the toggle's energy per period is {periods[-1] * 1e15:.4g} fJ")
    if not repeats(periods):
        raise CharError(f"{where}: the periods cost {', '.join(f'{e * 1e15:.4g}' for e in periods)} fJ, more than "
                        f"{REPEAT:.0%} apart, so the toggle had not settled between edges; lengthen the interval")
    return Row(row["cell"], corner.name, row["pin"], output, row["slew"], row["load"], row["interval"],
               *table, periods)


def report(rows):
    lines = ["cell         corner           pin  slew (ns)  load (pF)  interval (ns)  "
             "Liberty rise + fall (fJ)    toggle per period (fJ)  Liberty/toggle  verdict"]
    for row in rows:
        periods = " ".join(f"{energy * 1e15:.3f}" for energy in row.periods)
        lines.append(f"{row.cell:<12} {row.corner:<16} {row.pin:<4} {row.slew:<10g} {row.load:<10g} "
                     f"{row.interval:<14g} {row.table_rise * 1e15:8.3f} {row.table_fall * 1e15:+8.3f} = "
                     f"{row.table * 1e15:8.3f}  {periods:<22}  {row.ratio:14.3f}  {'pass' if row.passed else 'MISS'}")
    lines.append(checks.tally(PROGRAM, rows, f"a factor of {FACTOR:g}"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {PROGRAM}",
        description="Each row's rise plus fall internal energy in the Liberty against a periodic toggle in ngspice.")
    parser.add_argument("--rows", type=Path, default=ROWS)
    checks.add_arguments(parser, "toggle")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    def collect():
        entries = read_rows(args.rows)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            tasks = [pool.submit(check_row, entry, args.lib, args.netlists, args.runs, args.ngspice)
                     for entry in entries]
            return [task.result() for task in tasks]

    return checks.run(PROGRAM, args, collect, report)


if __name__ == "__main__":
    sys.exit(main())
