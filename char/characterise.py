import dataclasses
import itertools
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char import arcs as arcplan
from char import bench, measure
from char.spice import CharError, read_echo, read_waves, run

PICO = 1e12
NANO = 1e9
REFINEMENTS = 3  # runs at a finer step before an unresolved output edge fails
EDGE_STEPS = 20  # a run again takes this many steps over the output transition just measured


@dataclass
class Job:
    spec: object
    corner: object
    folder: Path
    ngspice: str


def trial(candidate, slew_ns, load_pf, step_limit=0.0):
    levels = dict(candidate.state)
    levels[candidate.pin] = 0 if candidate.input_rise else 1
    return bench.Trial(tuple(levels.items()), candidate.pin, slew_ns / NANO, load_pf / PICO, step_limit)


def measure_trials(job, candidates, trials, stem):
    """Run each candidate's trial in one ngspice process and measure each."""
    spec, corner = job.spec, job.corner
    output = candidates[0].output
    log = run(bench.transient_deck(spec, corner, output, trials, stem), job.folder, job.ngspice)
    after = read_echo(log, "AFTER")
    measured = []
    for k, (candidate, run_trial) in enumerate(zip(candidates, trials)):
        where = (f"{spec.name} at {corner.name}, {candidate.label} to {output}, "
                 f"slew {run_trial.slew * NANO:g} ns, load {run_trial.load * PICO:g} pF")
        if str(k) not in after:
            raise CharError(f"{where}: no operating point was printed after the edge")
        waves = read_waves(job.folder / f"{stem}{k}.txt")
        try:
            measured.append(measure.edge(waves, bench.node(candidate.pin), bench.node(output), corner.vdd,
                                         candidate.input_rise, candidate.output_rise, -after[str(k)]))
        except measure.MeasureError as error:
            raise CharError(f"{where}: {error}")
    return measured


def refine(edges, trials, rerun, what="an arc"):
    """Edges run again by `rerun` until each is resolved and ends at leakage.

    An edge with too few time steps over its output transition runs again at a step of EDGE_STEPS to that
    transition; one whose supply current is not back at leakage when its window ends runs again with twice
    the time after the ramp, at the step it had."""
    edges, trials = list(edges), list(trials)
    for finer_runs in range(REFINEMENTS + 1):
        open_edges = [k for k, edge in enumerate(edges) if not (edge.resolved and edge.at_leakage)]
        if not open_edges:
            return edges
        if finer_runs == REFINEMENTS:
            coarse = sum(not edges[k].resolved for k in open_edges)
            drawing = sum(not edges[k].at_leakage for k in open_edges)
            raise CharError(f"{what}: after {REFINEMENTS} further runs, {coarse} output edges still have fewer "
                            f"than {measure.LEAST_EDGE_STEPS} time steps and {drawing} still draw more than "
                            f"leakage at the window's end")
        for k in open_edges:
            edge, before = edges[k], trials[k]
            limit = before.step if edge.resolved else min(before.step, edge.slew / EDGE_STEPS)
            settle = before.settle_time if edge.at_leakage else 2 * before.settle_time
            trials[k] = dataclasses.replace(before, step_limit=limit, settle=settle)
        for k, edge in zip(open_edges, rerun(open_edges, [trials[k] for k in open_edges])):
            edges[k] = edge


def middle(spec):
    return spec.index_1[len(spec.index_1) // 2], spec.index_2[len(spec.index_2) // 2]


def slowest_in_each_row(candidates, delays, rows):
    """The slowest candidate of every slew row; `delays` runs candidate by candidate, a row at a time."""
    if len(delays) != rows * len(candidates):
        raise ValueError("one delay is needed for every candidate in every row")
    return [arcplan.slowest(candidates, [delays[k * rows + row] for k in range(len(candidates))])
            for row in range(rows)]


def sweep(job, candidates):
    """Delay, slew and internal energy tables of one arc edge, and the input charge at the middle point.

    Where the edge has several side states, every state runs at every slew at the middle load, and
    each slew row is swept with the slowest state of that row."""
    spec, corner = job.spec, job.corner
    slews, loads = spec.index_1, spec.index_2
    middle_slew, middle_load = middle(spec)
    points = list(itertools.product(slews, loads))
    measured, at_middle = {}, {}
    if len(candidates) == 1:
        winners = candidates * len(slews)
    else:
        runs = [candidate for candidate in candidates for _ in slews]
        compared = measure_trials(job, runs, [trial(candidate, slew, middle_load) for candidate in candidates
                                              for slew in slews], "side")
        winners = slowest_in_each_row(candidates, [edge.delay for edge in compared], len(slews))
        for k, edge in enumerate(compared):
            candidate, row = runs[k], k % len(slews)
            if candidate == winners[row]:
                measured[(slews[row], middle_load)] = edge
            if slews[row] == middle_slew:
                at_middle[candidate.label] = edge.delay * NANO

    chosen = [winners[slews.index(slew)] for slew, _ in points]
    trials = [trial(candidate, *point) for candidate, point in zip(chosen, points)]
    wanted = [position for position, point in enumerate(points) if point not in measured]
    edges = measure_trials(job, [chosen[position] for position in wanted],
                           [trials[position] for position in wanted], "point")
    measured.update({points[position]: edge for position, edge in zip(wanted, edges)})
    rounds = itertools.count()

    def rerun(positions, further):
        return measure_trials(job, [chosen[position] for position in positions], further, f"fine{next(rounds)}_")

    final = refine([measured[point] for point in points], trials, rerun,
                   f"{spec.name} at {corner.name}, {candidates[0].pin} to {candidates[0].output}")
    columns = len(loads)
    delay, slew, energy, side = [], [], [], []
    for position, ((_, load), edge) in enumerate(zip(points, final)):
        if position % columns == 0:
            delay.append([]), slew.append([]), energy.append([]), side.append(chosen[position].label)
        charged = load / PICO * corner.vdd ** 2 if chosen[position].output_rise else 0.0
        delay[-1].append(edge.delay * NANO)
        slew[-1].append(edge.slew * NANO)
        energy[-1].append((edge.supply_energy - charged) * PICO)
    centre = points.index((middle_slew, middle_load))
    return {"side": side, "sides_at_middle": at_middle,
            "input": "rise" if chosen[centre].input_rise else "fall",
            "delay": delay, "slew": slew, "energy": energy, "charge_pc": abs(final[centre].input_charge) * PICO}


def leakage(job):
    spec, corner = job.spec, job.corner
    states = [tuple(zip(spec.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(spec.inputs))]
    log = run(bench.leakage_deck(spec, corner, states), job.folder, job.ngspice)
    powers = read_echo(log, "LEAK")
    result = []
    for k, state in enumerate(states):
        if str(k) not in powers:
            raise CharError(f"{spec.name} at {corner.name}: no leakage printed for state {k}")
        when = "&".join(pin if level else f"!{pin}" for pin, level in state)
        result.append({"when": when, "value_pw": powers[str(k)] * PICO})
    return result


# ONE CELL AT ONE CORNER

def edges_of(spec):
    """(arc, output edge, candidates) for every arc edge of the cell."""
    for output, function in spec.functions.items():
        for arc in arcplan.plan(spec.inputs, output, function):
            for edge, candidates in (("rise", arc.rise), ("fall", arc.fall)):
                yield arc, edge, candidates


def characterise(specs_corners, runs, jobs, ngspice="ngspice"):
    """Results of every (spec, corner), with ngspice runs spread over a pool of `jobs` workers."""
    if jobs < 1:
        raise CharError("the worker count must be at least 1")
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            collect(specs_corners, runs, ngspice, pool, results)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    for result in results.values():
        result["pins"] = pin_capacitance(result)
    return results


def collect(specs_corners, runs, ngspice, pool, results):
    """Submit the leakage run and every arc edge's sweep of each (spec, corner) at once."""
    futures = []
    for spec, corner in specs_corners:
        base = Path(runs) / corner.name / spec.name
        key = (spec.name, corner.name)
        results[key] = {"cell": spec.name, "corner": corner.name, "vdd": corner.vdd,
                        "area": spec.area, "inputs": spec.inputs, "functions": spec.texts,
                        "index_1": spec.index_1, "index_2": spec.index_2, "arcs": {}}
        futures.append((key, "leakage", pool.submit(leakage, Job(spec, corner, base / "leakage", ngspice))))
        for arc, edge, candidates in edges_of(spec):
            name = f"{arc.pin}-{arc.output}-{edge}"
            results[key]["arcs"].setdefault(f"{arc.pin}-{arc.output}", {"sense": arc.sense})
            futures.append((key, name, pool.submit(sweep, Job(spec, corner, base / name, ngspice), candidates)))

    for key, name, future in futures:
        value = future.result()
        if name == "leakage":
            results[key]["leakage"] = value
        else:
            pin, output, edge = name.split("-")
            results[key]["arcs"][f"{pin}-{output}"][edge] = value


def pin_capacitance(result):
    """Charge over swing at the middle point, per input edge; the larger charge where arcs differ."""
    pins = {}
    for name, arc in result["arcs"].items():
        pin = name.split("-")[0]
        for edge in ("rise", "fall"):
            if edge not in arc:
                continue
            kind = f"{arc[edge]['input']}_capacitance"
            value = arc[edge]["charge_pc"] / result["vdd"]
            pins.setdefault(pin, {})
            pins[pin][kind] = max(pins[pin].get(kind, 0.0), value)
    for pin, values in pins.items():
        if set(values) != {"rise_capacitance", "fall_capacitance"}:
            raise CharError(f"{result['cell']}: pin {pin} lacks a rising or a falling capacitance")
        values["capacitance"] = (values["rise_capacitance"] + values["fall_capacitance"]) / 2
    return pins


def save(results, runs, record):
    for (cell, corner), result in results.items():
        result["run"] = record
        path = Path(runs) / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
