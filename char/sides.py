import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char import arcs, cells, characterise, checks, liberty
from char.spice import CharError

PROGRAM = "char.sides"
PICO = 1e12
NANO = 1e9
RELATIVE, ABSOLUTE = 0.05, 2e-12  # the arcs tolerance: 5 % or 2 ps, whichever is larger
STEP_BASE = 1e-12  # time step of every run: 1 ps plus 60 ps per pF of load
STEP_PER_FARAD = 60e-12 / 1e-12
SLEWS = (-2, -1)  # positions in the slew index: the two slowest
LOADS = (0, -1)  # positions in the load index: the lightest and the heaviest


@dataclass
class Row:
    """One arc edge at one grid point: every side state against the Liberty entry."""
    corner: str
    pin: str
    output: str
    edge: str  # output edge
    slew: float  # ns
    load: float  # pF
    states: list  # (label, delay s, slew s) of every side state
    table_delay: float  # s
    table_slew: float  # s

    @property
    def slowest(self):
        return max(self.states, key=lambda state: state[1])

    @property
    def delay_error(self):
        return self.table_delay - self.slowest[1]

    @property
    def slew_error(self):
        return self.table_slew - self.slowest[2]

    @property
    def passed(self):
        return within(self.table_delay, self.slowest[1]) and within(self.table_slew, self.slowest[2])


def within(table, simulated):
    return abs(table - simulated) <= max(RELATIVE * abs(simulated), ABSOLUTE)


def step_limit(load_pf):
    return STEP_BASE + STEP_PER_FARAD * load_pf / PICO


def check_edge(job, cell, plan, edge):
    """Rows of one arc edge at every checked grid point, from one ngspice process."""
    spec = job.spec
    candidates = plan.rise if edge == "rise" else plan.fall
    points = [(spec.index_1[i], spec.index_2[j]) for i in SLEWS for j in LOADS]
    tables = [[liberty.kit_value(cell, plan.pin, plan.output, kind, slew, load) / NANO
               for kind in (f"cell_{edge}", f"{edge}_transition")] for slew, load in points]
    runs = [candidate for _ in points for candidate in candidates]
    at = [point for point in points for _ in candidates]
    edges = characterise.measure_trials(job, runs, [characterise.trial(candidate, slew, load, step_limit(load))
                                                    for candidate, (slew, load) in zip(runs, at)], "state")
    rows = []
    for position, (slew, load) in enumerate(points):
        states = []
        for k, candidate in enumerate(candidates):
            measured = edges[position * len(candidates) + k]
            if not measured.resolved:
                raise CharError(f"{spec.name} at {job.corner.name}, {candidate.label}, slew {slew:g} ns, "
                                f"load {load:g} pF: {measured.step * PICO:.3g} ps steps over a "
                                f"{measured.slew * PICO:.3g} ps output transition")
            states.append((candidate.label, measured.delay, measured.slew))
        rows.append(Row(job.corner.name, plan.pin, plan.output, edge, slew, load, states, *tables[position]))
    return rows


def check_cell(name, pins, lib_dir, netlists, runs, jobs, ngspice="ngspice"):
    """Rows of every side state of the given pins' arcs, at every corner of the locked limits."""
    tasks = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in cells.corners():
            cell = checks.committed_cell(lib_dir, corner, name)
            spec = cells.load(name, corner, netlists)
            for output, function in spec.functions.items():
                for plan in arcs.plan(spec.inputs, output, function):
                    if plan.pin not in pins:
                        continue
                    for edge in ("rise", "fall"):
                        folder = Path(runs) / corner.name / name / f"{plan.pin}-{output}-{edge}"
                        job = characterise.Job(spec, corner, folder, ngspice)
                        tasks.append(pool.submit(check_edge, job, cell, plan, edge))
        return [row for task in tasks for row in task.result()]


def report(rows):
    lines = ["corner           arc        edge  slew (ns)  load (pF)  states  slowest state"
             "                           delay (ps) table   error   slew (ps) table   error   "
             "largest slew  verdict"]
    for row in rows:
        label, delay, slew = row.slowest
        largest = max(state[2] for state in row.states)
        lines.append(f"{row.corner:<16} {row.pin}->{row.output:<6} {row.edge:<5} {row.slew:<10g} {row.load:<10g} "
                     f"{len(row.states):<7} {label:<39} {delay * PICO:7.1f} {row.table_delay * PICO:7.1f} "
                     f"{row.delay_error * PICO:+6.1f}   {slew * PICO:7.2f} {row.table_slew * PICO:7.2f} "
                     f"{row.slew_error * PICO:+6.2f}   {largest * PICO:7.2f}       "
                     f"{'pass' if row.passed else 'MISS'}")
    lines.append(checks.tally(PROGRAM, rows, "5 % or 2 ps"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {PROGRAM}",
        description="Every side state of the select arcs at the slowest slews and both load ends, "
                    "against the Liberty entry.")
    parser.add_argument("cells", nargs="*", help="default: every slice of char/cells.toml with selects")
    checks.add_arguments(parser, "sides")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    def collect():
        slices = tomllib.loads(cells.SLICES.read_text())
        names = args.cells or [name for name, entry in slices.items() if "selects" in entry]
        rows = []
        for name in names:
            if "selects" not in slices.get(name, {}):
                raise CharError(f"{name} has no selects in {cells.SLICES}")
            rows += check_cell(name, slices[name]["selects"], args.lib, args.netlists, args.runs, args.jobs,
                               args.ngspice)
        if not rows:
            raise CharError("no arc was checked")
        return rows

    return checks.run(PROGRAM, args, collect, report)


if __name__ == "__main__":
    sys.exit(main())
