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


@dataclass
class Job:
    spec: object
    corner: object
    folder: Path
    ngspice: str


def trial(candidate, slew_ns, load_pf):
    levels = dict(candidate.state)
    levels[candidate.pin] = 0 if candidate.input_rise else 1
    return bench.Trial(tuple(levels.items()), candidate.pin, slew_ns / NANO, load_pf / PICO)


def measure_trials(job, candidates, points, stem):
    """Run (candidate, slew, load) triples in one ngspice process and measure each."""
    spec, corner = job.spec, job.corner
    output = candidates[0].output
    trials = [trial(candidate, slew, load) for candidate, (slew, load) in zip(candidates, points)]
    run(bench.transient_deck(spec, corner, output, trials, stem), job.folder, job.ngspice)
    edges = []
    for k, (candidate, (slew, load)) in enumerate(zip(candidates, points)):
        waves = read_waves(job.folder / f"{stem}{k}.txt")
        try:
            edges.append(measure.edge(waves, bench.node(candidate.pin), bench.node(output), corner.vdd,
                                      candidate.input_rise, candidate.output_rise))
        except measure.MeasureError as error:
            raise CharError(f"{spec.name} at {corner.name}, {candidate.label} to {output}, "
                            f"slew {slew:g} ns, load {load:g} pF: {error}")
    return edges


def middle(spec):
    return spec.index_1[len(spec.index_1) // 2], spec.index_2[len(spec.index_2) // 2]


def compare_sides(job, candidates):
    """The slowest candidate, from all of them run at the middle grid point."""
    point = middle(job.spec)
    edges = measure_trials(job, candidates, [point] * len(candidates), "side")
    chosen = arcplan.slowest(candidates, [edge.delay for edge in edges])
    return chosen, {candidate.label: edge.delay * NANO for candidate, edge in zip(candidates, edges)}


def sweep(job, candidate):
    """Delay, slew and internal energy tables of one arc edge, and the input charge at the middle point."""
    spec, corner = job.spec, job.corner
    points = list(itertools.product(spec.index_1, spec.index_2))
    edges = measure_trials(job, [candidate] * len(points), points, "point")
    columns = len(spec.index_2)
    delay, slew, energy = [], [], []
    for k, ((_, load), edge) in enumerate(zip(points, edges)):
        if k % columns == 0:
            delay.append([]), slew.append([]), energy.append([])
        charged = load / PICO * corner.vdd ** 2 if candidate.output_rise else 0.0
        delay[-1].append(edge.delay * NANO)
        slew[-1].append(edge.slew * NANO)
        energy[-1].append((edge.supply_energy - charged) * PICO)
    centre = edges[points.index(middle(spec))]
    return {"side": candidate.label, "input": "rise" if candidate.input_rise else "fall",
            "delay": delay, "slew": slew, "energy": energy, "charge_pc": abs(centre.input_charge) * PICO}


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
    """Submit every run: leakage and single-state sweeps at once, compared sweeps when their comparison is in."""
    first, compared = [], []
    for spec, corner in specs_corners:
        base = Path(runs) / corner.name / spec.name
        key = (spec.name, corner.name)
        results[key] = {"cell": spec.name, "corner": corner.name, "vdd": corner.vdd,
                        "area": spec.area, "inputs": spec.inputs, "functions": spec.texts,
                        "index_1": spec.index_1, "index_2": spec.index_2, "arcs": {}, "sides": {}}
        first.append((key, "leakage", pool.submit(leakage, Job(spec, corner, base / "leakage", ngspice))))
        for arc, edge, candidates in edges_of(spec):
            name = f"{arc.pin}-{arc.output}-{edge}"
            results[key]["arcs"].setdefault(f"{arc.pin}-{arc.output}", {"sense": arc.sense})
            if len(candidates) == 1:
                job = Job(spec, corner, base / name, ngspice)
                first.append((key, name, pool.submit(sweep, job, candidates[0])))
            else:
                job = Job(spec, corner, base / f"{name}-sides", ngspice)
                compared.append((key, name, spec, corner, pool.submit(compare_sides, job, candidates)))

    second = []
    for key, name, spec, corner, future in compared:
        chosen, delays = future.result()
        results[key]["sides"][name] = delays
        job = Job(spec, corner, Path(runs) / corner.name / spec.name / name, ngspice)
        second.append((key, name, pool.submit(sweep, job, chosen)))

    for key, name, future in first + second:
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
