import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from char import passvoh
from char.spice import CharError, Corner, corner_deck, corner_lines, kit_root, read_echo, run
from zonedeck.netlist import BadInput, read_cell
from zonedeck.switchgraph import SUPPLY_NAMES

PROGRAM = "char.static_current"
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "passvoh.sp"
RUNS = ROOT / "build" / "char" / "static_current"

CONDITIONS = (
    Corner("typ_1p20V_25C", "tt", 1.2, 25),
    Corner("slow_1p20V_125C", "ss", 1.2, 125),
    Corner("slow_1p08V_125C", "ss", 1.08, 125),
)

# Geometric mean of the largest leakage floor and the smallest degraded DC current over CONDITIONS,
# to two significant digits, from `python -m char.static_current`.
THRESHOLD_NA = 0.75

# CASE BENCH TIMING
STEP_AT = 1e-9  # s
RAMP = 50e-12  # s
READ_AFTER = 10e-9  # s, after the inputs' 50 % crossing
TRAN = "tran 5p 11.5n 0 20p"


@dataclass(frozen=True)
class Levels:
    condition: str
    floor_na: float  # the larger of the two below
    floor_high_na: float  # input at VDD
    floor_low_na: float  # input at VSS
    dc_na: float
    tran_na: float
    node_dc_mv: float
    node_10ns_mv: float


@dataclass(frozen=True)
class Receiver:
    net: str  # the net that the inverter reads
    output: str | None  # the inverter's output net, or None for an attached sg13g2_inv_1
    pmos: tuple  # pMOS channels whose VDD terminals move to the receiver's own supply


@dataclass(frozen=True)
class Reading:
    vector: dict  # input -> bool
    receiver: str
    dc_na: float
    tran_na: float
    node_dc_v: float
    inverter: str  # pMOS channels of the cell's own inverter, or sg13g2_inv_1


# DECK HEADER

def stdcell_netlist():
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise CharError(f"no kit cell netlist {path}")
    return path


def condition_header(condition):
    """Models, kit cells, temperature and supply of a condition."""
    return corner_lines(condition, stdcell_netlist())


# THRESHOLD BENCH

def passvoh_deck(condition, deck=DECK):
    if not Path(deck).is_file():
        raise CharError(f"no bench deck {deck}")
    return corner_deck(Path(deck).read_text(), condition, stdcell_netlist())


def simulate(deck, folder, ngspice):
    log = run(deck, Path(folder), ngspice)
    if re.search(r"\bfailed\b", log):
        raise CharError(f"a measure failed in {folder}")
    return log


def measure_levels(condition, folder, ngspice="ngspice"):
    figures = passvoh.read_figures(simulate(passvoh_deck(condition), folder, ngspice))
    return Levels(condition.name, passvoh.floor_current(figures), figures["idd_floor_high_na"],
                  figures["idd_floor_low_na"], figures["idd_dc_na"],
                  figures["idd_10ns_na"], figures["voh_dc_mv"], figures["voh_10ns_mv"])


def largest_floor(rows):
    if not rows:
        raise CharError("no conditions measured")
    return max(rows, key=lambda row: row.floor_na)


def smallest_degraded(rows):
    if not rows:
        raise CharError("no conditions measured")
    return min(rows, key=lambda row: row.dc_na)


def threshold(floor_na, degraded_na):
    """Geometric mean of the two bounds, to two significant digits (nA)."""
    if not 0 < floor_na < degraded_na:
        raise CharError(f"no threshold between a floor of {floor_na:g} nA and a degraded current of "
                        f"{degraded_na:g} nA")
    return float(f"{math.sqrt(floor_na * degraded_na):.2g}")


def check(rows, limit_na=None):
    """Every floor below the threshold and every degraded DC current above it."""
    limit_na = THRESHOLD_NA if limit_na is None else limit_na
    misses = [f"{row.condition}: floor {row.floor_na:.4g} nA is not below {limit_na:g} nA"
              for row in rows if not row.floor_na < limit_na]
    misses += [f"{row.condition}: degraded DC current {row.dc_na:.4g} nA is not above {limit_na:g} nA"
               for row in rows if not row.dc_na > limit_na]
    if misses:
        raise CharError("THRESHOLD_NA no longer separates the levels: " + "; ".join(misses))


def table(rows):
    out = ["                  leakage floor (nA)      degraded level (nA)   node (mV)",
           f"{'condition':<17} {'A=1':>7} {'A=0':>7} {'floor':>7}   {'DC':>7} {'10 ns':>7}   {'DC':>7} {'10 ns':>7}"]
    for row in rows:
        out.append(f"{row.condition:<17} {row.floor_high_na:>7.3g} {row.floor_low_na:>7.3g} {row.floor_na:>7.3g}   "
                   f"{row.dc_na:>7.3g} {row.tran_na:>7.3g}   {row.node_dc_mv:>7.1f} {row.node_10ns_mv:>7.1f}")
    return "\n".join(out)


# CASE BENCH

def receivers(cell, inputs, outputs):
    """Every static inverter of the cell that reads an inner net, and an inv_1 on every output port."""
    high = {net for net in cell.nets if SUPPLY_NAMES.get(net.upper()) == 1}
    low = {net for net in cell.nets if SUPPLY_NAMES.get(net.upper()) == 0}
    if not high or not low:
        raise CharError(f"{cell.name} has no VDD or no VSS net")

    def legs(kind, rail):
        found = {}
        for channel in cell.channels:
            ends = {channel.source, channel.drain}
            if channel.kind != kind or len(ends) != 2 or len(ends & rail) != 1:
                continue
            (out,) = ends - rail
            if out not in high | low and channel.gate not in high | low | {out}:
                found.setdefault((channel.gate, out), []).append(channel.name)
        return found

    pull_up, pull_down = legs("p", high), legs("n", low)
    found = [Receiver(gate, out, tuple(pull_up[(gate, out)]))
             for gate, out in sorted(pull_up.keys() & pull_down.keys()) if gate not in inputs]
    found += [Receiver(port, None, ()) for port in outputs]
    if not found:
        raise CharError(f"{cell.name} has no receiver: no inner inverter and no output port")
    return found


def vectors(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((False, True), repeat=len(inputs))]


def case_deck(cell, inputs, found, condition, vector_list):
    names = {}

    def node(net):
        if SUPPLY_NAMES.get(net.upper()) == 0:
            return "0"
        if net not in names:
            names[net] = f"n{len(names)}_{re.sub(r'[^a-z0-9]', '_', net.lower())}"
        return names[net]

    vdd = condition.vdd
    moved = {name: k for k, receiver in enumerate(found) for name in receiver.pmos}
    lines = [f"* {cell.name} receiver currents at {condition.name}", *condition_header(condition),
             ".option gmin=1e-12", "", "* CELL"]

    # Antenna diodes and taps are left out. A receiver's pMOS takes its body along to the own supply,
    # as inside the kit's inv_1, so both kinds of receiver are measured alike.
    for k, channel in enumerate(cell.channels):
        model = "sg13_lv_nmos" if channel.kind == "n" else "sg13_lv_pmos"
        drain, gate, source, bulk = (node(net) for net in
                                     (channel.drain, channel.gate, channel.source, channel.bulk))
        if channel.name in moved:
            supply = f"supply{moved[channel.name]}"
            drain, source, bulk = (supply if SUPPLY_NAMES.get(net.upper()) == 1 else wire
                                   for net, wire in ((channel.drain, drain), (channel.source, source),
                                                     (channel.bulk, bulk)))
        sizes = f"w={channel.w:.6g}u l={channel.l:.6g}u"
        if channel.area_source > 0 or channel.area_drain > 0:
            sizes += (f" as={channel.area_source:.6g}p ad={channel.area_drain:.6g}p"
                      f" ps={channel.perimeter_source:.6g}u pd={channel.perimeter_drain:.6g}u")
        lines.append(f"xm{k} {drain} {gate} {source} {bulk} {model} {sizes}")

    lines += ["", "* SUPPLIES"]
    for net in sorted({net for net in cell.nets if SUPPLY_NAMES.get(net.upper()) == 1}):
        lines.append(f"v_{node(net)} {node(net)} 0 {{vdd}}")
    for k, receiver in enumerate(found):
        lines.append(f"vsupply{k} supply{k} 0 {{vdd}}")
        if receiver.output is None:
            lines.append(f"xreceiver{k} receiver{k}_y {node(receiver.net)} supply{k} 0 sg13g2_inv_1")

    lines += ["", "* INPUTS"]
    for pin in inputs:
        lines.append(f"vin_{node(pin)} {node(pin)} 0 dc 0 pwl(0 0 1 0)")

    lines += ["", ".control", "set num_threads=1"]
    first = inputs[0]
    for v, vector in enumerate(vector_list):
        lines.append(f"* VECTOR {v}")
        for pin in inputs:
            level = vdd if vector[pin] else 0.0
            lines.append(f"alter @vin_{node(pin)}[dc] = {level:g}")
            lines.append(f"alter @vin_{node(pin)}[pwl] = [ 0 {vdd - level:g} {STEP_AT:g} {vdd - level:g} "
                         f"{STEP_AT + RAMP:g} {level:g} ]")
        lines.append("op")
        for k, receiver in enumerate(found):
            lines += [f"let node{k} = v({node(receiver.net)})", f"let dc{k} = -i(vsupply{k}) * 1e9",
                      f"echo \"zd_node {v}.{k} $&node{k}\"", f"echo \"zd_dc {v}.{k} $&dc{k}\""]
        edge = "rise" if vector[first] else "fall"
        lines += [TRAN, f"meas tran t_cross when v({node(first)})={vdd / 2:g} {edge}=1 >> measures.txt",
                  f"let t_read = t_cross + {READ_AFTER:g}"]
        for k in range(len(found)):
            lines += [f"meas tran i_read{k} find i(vsupply{k}) at=$&t_read >> measures.txt",
                      f"let tran{k} = -i_read{k} * 1e9", f"echo \"zd_tran {v}.{k} $&tran{k}\""]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def case_currents(netlist: Path, cell: str, inputs: list[str], outputs: list[str],
                  condition, run_dir: Path, ngspice="ngspice") -> list[Reading]:
    """Each receiver's supply current and input level for every input vector, at the DC operating
    point and 10 ns after every input steps to its vector level."""
    try:
        circuit = read_cell(Path(netlist), cell)
    except BadInput as error:
        raise CharError(str(error)) from error
    if re.search(r"\bsg13_hv_", Path(netlist).read_text(errors="replace"), re.I):
        raise CharError(f"{netlist} holds sg13_hv devices; the case bench writes every channel as sg13_lv")
    nets = {net.lower(): net for net in circuit.pins}
    unknown = [port for port in [*inputs, *outputs] if port.lower() not in nets]
    if unknown:
        raise CharError(f"{cell}: {', '.join(unknown)} is no port of {netlist}")
    if not inputs:
        raise CharError(f"{cell}: no input ports")
    inputs = [nets[port.lower()] for port in inputs]
    outputs = [nets[port.lower()] for port in outputs]

    found = receivers(circuit, inputs, outputs)
    vector_list = vectors(inputs)
    log = simulate(case_deck(circuit, inputs, found, condition, vector_list), run_dir, ngspice)
    values = {tag: read_echo(log, f"zd_{tag}") for tag in ("node", "dc", "tran")}

    readings = []
    for v, vector in enumerate(vector_list):
        for k, receiver in enumerate(found):
            key = f"{v}.{k}"
            missing = [tag for tag in values if key not in values[tag]]
            if missing:
                raise CharError(f"{cell} at {condition.name}: no {', '.join(missing)} value of receiver "
                                f"{receiver.net} for vector {v} in {run_dir}")
            readings.append(Reading(dict(vector), receiver.net, values["dc"][key], values["tran"][key],
                                    values["node"][key], " ".join(receiver.pmos) or "sg13g2_inv_1"))
    return readings


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {PROGRAM}",
                                     description="Leakage floor and degraded-level current of sg13g2_inv_1.")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rows = [measure_levels(condition, args.runs / condition.name, args.ngspice) for condition in CONDITIONS]
        floor, degraded = largest_floor(rows), smallest_degraded(rows)
        print(table(rows))
        print(f"largest floor: {floor.floor_na:.3g} nA ({floor.condition})")
        print(f"smallest degraded DC current: {degraded.dc_na:.3g} nA ({degraded.condition})")
        print(f"geometric mean: {threshold(floor.floor_na, degraded.dc_na):g} nA")
        print(f"THRESHOLD_NA = {THRESHOLD_NA:g}")
        check(rows)
    except CharError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
