import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from char import bench, cells, liberty, measure
from char.__main__ import run_record
from char.spice import CharError, header, read_waves, run, subckt_ports

PROGRAM = "char.select_driver"
PICO = 1e12
NANO = 1e9
FEMTO = 1e15


# SELECT STATES

def selected(function, data, state):
    """The data pin that reaches the output with the selects at `state`."""
    found = []
    for pin in data:
        low = function.evaluate({**state, **dict.fromkeys(data, 0)})
        high = function.evaluate({**state, **dict.fromkeys(data, 0), pin: 1})
        if low != high:
            found.append(pin)
    if len(found) != 1:
        raise CharError(f"select state {state} passes {len(found)} data pins, not one")
    return found[0]


def trials(function, data, selects, select):
    """Rising select edges with the other selects at 0, one for each output edge.

    The pin selected before the edge holds the old level and the pin selected after it the new one."""
    state = {pin: 0 for pin in selects}
    before = selected(function, data, state)
    after = selected(function, data, {**state, select: 1})
    result = []
    for output_rise in (True, False):
        levels = dict.fromkeys(data, 0)
        levels[after] = 1 if output_rise else 0
        levels[before] = 0 if output_rise else 1
        result.append({"output_rise": output_rise, "levels": {**state, **levels}, "new": after, "old": before})
    return result


# DECK

def deck(spec, corner, driver, driver_netlist, select, data, cases, slew, load, driven):
    """One ngspice deck running every case, the data pins held by ideal sources or by the driver cell."""
    vdd = corner.vdd
    lines = header(corner, spec.netlist)
    if driven:
        lines.append(f".include {Path(driver_netlist).resolve()}")
    lines.append(f"xdut {' '.join(bench.node(port) for port in spec.ports)} {spec.name}")
    lines += [f"vvdd {bench.node('VDD')} 0 {vdd:g}", f"vvss {bench.node('VSS')} 0 0"]
    driver_ports = subckt_ports(Path(driver_netlist), driver) if driven else []
    for pin in spec.inputs:
        if driven and pin in data:
            # The driver's input is held at the complement, so its output holds the level through its own devices.
            wiring = {"A": f"d_{bench.node(pin)}", "Y": bench.node(pin), "VDD": bench.node("VDD"),
                      "VSS": bench.node("VSS")}
            if sorted(driver_ports) != sorted(wiring):
                raise CharError(f"{driver} has ports {driver_ports}; the bench drives an inverter A -> Y")
            lines.append(f"xdrv_{bench.node(pin)} {' '.join(wiring[port] for port in driver_ports)} {driver}")
            lines.append(f"v_d_{bench.node(pin)} d_{bench.node(pin)} 0 pwl(0 0 1 0)")
        else:
            lines.append(f"{bench.source(pin)} {bench.node(pin)} 0 pwl(0 0 1 0)")
    output = next(iter(spec.functions))
    lines.append(f"cload_{bench.node(output)} {bench.node(output)} 0 {load:.6g}")

    # Charge drawn from each ideal data source
    held = [] if driven else data
    for pin in held:
        lines += bench.integrator(bench.node(pin), bench.source(pin))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    trial = bench.Trial((), select, slew, load)
    for k, case in enumerate(cases):
        for pin, level in case["levels"].items():
            if pin == select:
                wave = bench.pwl(0, True, trial, vdd)
                lines.append(f"alter @{bench.source(pin)}[pwl] = [ {wave} ]")
            elif driven and pin in data:
                wave = bench.pwl(1 - level, None, trial, vdd)
                lines.append(f"alter @v_d_{bench.node(pin)}[pwl] = [ {wave} ]")
            else:
                lines.append(f"alter @{bench.source(pin)}[pwl] = [ {bench.pwl(level, None, trial, vdd)} ]")
        lines.append(trial.tran())
        probes = [f"v({bench.node(select)})", f"v({bench.node(output)})"] + [f"v(q_{bench.node(pin)})" for pin in held]
        lines += [f"wrdata case{k}.txt {' '.join(probes)}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def delays(folder, select, output, cases, vdd):
    """Select-to-output delay of every case, and the charge (C) drawn from the newly selected pin where it
    was held by an ideal source."""
    values, charges = [], []
    for k, case in enumerate(cases):
        waves = read_waves(folder / f"case{k}.txt")
        time = waves["time"]
        try:
            start = measure.crossing(time, waves[f"v({bench.node(select)})"], measure.MIDDLE * vdd, True,
                                     f"select {select}")
            end = measure.crossing(time, waves[f"v({bench.node(output)})"], measure.MIDDLE * vdd,
                                   case["output_rise"], f"output {output}")
        except measure.MeasureError as error:
            raise CharError(f"{folder}: {error}")
        target = vdd if case["output_rise"] else 0.0
        final = waves[f"v({bench.node(output)})"][-1]
        if abs(final - target) > measure.SETTLED * vdd:
            raise CharError(f"{folder}: output {output} had not settled ({final:.4g} V against {target:g} V)")
        values.append(end - start)
        charge = waves.get(f"v(q_{bench.node(case['new'])})")
        charges.append(None if charge is None else abs(charge[-1] - charge[0]) * 1e-15)
    return values, charges


# HAND ESTIMATE

def drive_resistance(kit_cell, edge):
    """Switching resistance (ohm) of the kit driver's output on one edge, as delay = ln 2 R C, from its
    delay slope over the two smallest loads at its fastest input slew.

    The driver's input is held, so the step-input figure applies; at slower slews the slope grows
    with the input ramp, not with the output device."""
    table = liberty.first_table(kit_cell, "cell_rise" if edge == "rise" else "cell_fall")
    fastest = min(range(len(table.index_1)), key=lambda row: table.index_1[row])
    first, second = table.index_2[0], table.index_2[1]
    if second <= first:
        raise CharError(f"{kit_cell.name}: load index does not rise")
    slope = (table.values[fastest][1] - table.values[fastest][0]) / (second - first)  # ns per pF
    if slope <= 0:
        raise CharError(f"{kit_cell.name}: {edge} delay does not grow with load")
    return slope * 1e3 / math.log(2)  # ns / pF = kohm, to ohm


def estimate(resistance, capacitance):
    """Extra 50 % delay (s) of a driver of `resistance` (ohm) charging `capacitance` (F): ln 2 R C.

    C_node is the charge that the newly selected pin's ideal source delivers over the select edge,
    over VDD: the capacitance of the tree nodes that the driver must move."""
    if resistance <= 0 or capacitance <= 0:
        raise CharError("the estimate needs a positive resistance and capacitance")
    return math.log(2) * resistance * capacitance


# ONE SLICE AT ONE CORNER

def bench_slice(name, entry, corner, netlists, runs, ngspice):
    spec = cells.load(name, corner, netlists)
    function = next(iter(spec.functions.values()))
    output = next(iter(spec.functions))
    selects, data, driver = entry["selects"], entry["data"], entry["driver"]
    driver_netlist = Path(netlists) / f"{driver}.spice"
    kit_cell = cells.kit_library(corner).cell(driver)
    if kit_cell is None:
        raise CharError(f"the kit's Liberty at {corner.name} has no cell {driver}")

    slew = spec.index_1[len(spec.index_1) // 2] / NANO
    load = spec.index_2[len(spec.index_2) // 2] / PICO
    result = {"slew_ns": slew * NANO, "load_pf": load * PICO, "driver": driver, "arcs": {}}
    for select in selects:
        cases = trials(function, data, selects, select)
        measured, charges = {}, {}
        for driven in (False, True):
            folder = Path(runs) / corner.name / name / f"{select}-{'driven' if driven else 'ideal'}"
            run(deck(spec, corner, driver, driver_netlist, select, data, cases, slew, load, driven),
                folder, ngspice)
            measured[driven], charges[driven] = delays(folder, select, output, cases, corner.vdd)
        for k, case in enumerate(cases):
            edge = "rise" if case["output_rise"] else "fall"
            resistance = drive_resistance(kit_cell, edge)
            capacitance = charges[False][k] / corner.vdd
            result["arcs"][f"{select}-{output}-{edge}"] = {
                "new": case["new"], "old": case["old"],
                "ideal_ps": measured[False][k] * PICO, "driven_ps": measured[True][k] * PICO,
                "extra_ps": (measured[True][k] - measured[False][k]) * PICO,
                "r_drive_ohm": resistance, "c_node_ff": capacitance * FEMTO,
                "estimate_ps": estimate(resistance, capacitance) * PICO,
            }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {PROGRAM}",
                                     description="Select arcs with the data pins held by a kit driver cell.")
    parser.add_argument("cells", nargs="*", help="default: every slice of char/cells.toml with selects")
    parser.add_argument("--netlists", type=Path, default=cells.ROOT / "build" / "extracted")
    parser.add_argument("--runs", type=Path, default=cells.ROOT / "build" / "char" / "select_driver")
    parser.add_argument("--ngspice", default="ngspice")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    try:
        slices = tomllib.loads(cells.SLICES.read_text())
        names = args.cells or [name for name, entry in slices.items() if "selects" in entry]
        for name in names:
            if "selects" not in slices.get(name, {}):
                raise CharError(f"{name} has no selects in {cells.SLICES}")
            results = {corner.name: bench_slice(name, slices[name], corner, args.netlists, args.runs,
                                                args.ngspice)
                       for corner in cells.corners()}
            results["run"] = run_record(argv, 1, PROGRAM)
            path = Path(args.runs) / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(results, indent=1) + "\n")
            print(f"{PROGRAM}: wrote {path}")
    except (CharError, ValueError, OSError, KeyError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
