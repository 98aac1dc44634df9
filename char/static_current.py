import argparse
import itertools
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char import passvoh
from char.spice import CharError, Corner, corner_deck, corner_lines, kit_root, read_echo, run, subckt_ports
from zonedeck.netlist import BadInput, read_cell
from zonedeck.switchgraph import SUPPLY_NAMES

PROGRAM = "char.static_current"
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "passvoh.sp"
RUNS = ROOT / "build" / "char" / "static_current"
EXTRACTED = ROOT / "build" / "extracted"
JOBS = 2

CONDITIONS = (
    Corner("typ_1p20V_25C", "tt", 1.2, 25),
    Corner("slow_1p20V_125C", "ss", 1.2, 125),
    Corner("slow_1p08V_125C", "ss", 1.08, 125),
)


@dataclass(frozen=True)
class Inverter:
    cell: str
    netlist: Path | None  # None for the kit's cell netlist


# The bench instantiates BENCH_RECEIVER, and every receiver takes its place by port name.
BENCH_RECEIVER = Inverter("zd_inv_2", EXTRACTED / "zd_inv_2.spice")
RECEIVERS = (
    Inverter("sg13g2_inv_1", None),
    BENCH_RECEIVER,
)

# Geometric mean of the largest leakage floor and the smallest degraded DC current per um of receiver
# pMOS width, over RECEIVERS and CONDITIONS, to two significant digits, from `python -m char.static_current`.
THRESHOLD_NA_UM = 0.67

# CASE BENCH TIMING
STEP_AT = 1e-9  # s
RAMP = 50e-12  # s
READ_AFTER = 10e-9  # s, after the inputs' 50 % crossing
TRAN = "tran 5p 11.5n 0 20p"


@dataclass(frozen=True)
class Levels:
    condition: str
    receiver: str
    pmos_um: float
    floor_na: float  # the larger of the two below
    floor_high_na: float  # input at VDD
    floor_low_na: float  # input at VSS
    dc_na: float
    tran_na: float
    node_dc_mv: float
    node_10ns_mv: float

    @property
    def floor_na_um(self):
        return self.floor_na / self.pmos_um

    @property
    def dc_na_um(self):
        return self.dc_na / self.pmos_um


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
    pmos_um: float

    @property
    def dc_na_um(self):
        return self.dc_na / self.pmos_um


# DECK HEADER

def stdcell_netlist():
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise CharError(f"no kit cell netlist {path}")
    return path


def condition_header(condition):
    """Models, kit cells, temperature and supply of a condition."""
    return corner_lines(condition, stdcell_netlist())


# RECEIVER NETLISTS

def netlist_of(receiver):
    path = receiver.netlist or stdcell_netlist()
    if not Path(path).is_file():
        raise CharError(f"no netlist {path} for {receiver.cell}: run signoff extract first")
    return Path(path)


def pmos_width(netlist, cell):
    """Total drawn pMOS width of a subcircuit (um), each device's W times its m."""
    try:
        circuit = read_cell(Path(netlist), cell)
    except BadInput as error:
        raise CharError(str(error)) from error
    widths = [channel.w for channel in circuit.channels if channel.kind == "p"]
    if not widths:
        raise CharError(f"{cell} in {netlist} has no pMOS")
    return sum(widths)


def receiver_bench(bench, cell, ports, bench_ports, bench_cell=BENCH_RECEIVER.cell):
    """The bench with every instance of its receiver rewritten as an instance of cell, port by port name."""
    if sorted(port.upper() for port in ports) != sorted(port.upper() for port in bench_ports):
        raise CharError(f"{cell} has ports {' '.join(ports)}, and the bench's {bench_cell} has "
                        f"{' '.join(bench_ports)}")
    lines = bench.splitlines()
    swapped = 0
    for k, line in enumerate(lines[1:], start=1):
        words = line.split()
        if len(words) < 2 or words[0][0].lower() != "x" or words[-1].lower() != bench_cell.lower():
            continue
        if len(words) != len(bench_ports) + 2:
            raise CharError(f"the bench's {bench_cell} instance {line.strip()!r} does not have "
                            f"{len(bench_ports)} nets")
        nets = dict(zip((port.upper() for port in bench_ports), words[1:-1]))
        lines[k] = " ".join([words[0], *(nets[port.upper()] for port in ports), cell])
        swapped += 1
    if not swapped:
        raise CharError(f"the bench instantiates no {bench_cell}")
    if lines:
        lines[0] = lines[0].replace(bench_cell, cell)
    return "\n".join(lines) + "\n"


# THRESHOLD BENCH

def passvoh_deck(condition, receiver, deck=DECK):
    if not Path(deck).is_file():
        raise CharError(f"no bench deck {deck}")
    netlist = netlist_of(receiver)
    bench = receiver_bench(Path(deck).read_text(), receiver.cell, subckt_ports(netlist, receiver.cell),
                           subckt_ports(netlist_of(BENCH_RECEIVER), BENCH_RECEIVER.cell))
    return corner_deck(bench, condition, netlist)


def simulate(deck, folder, ngspice):
    log = run(deck, Path(folder), ngspice)
    if re.search(r"\bfailed\b", log):
        raise CharError(f"a measure failed in {folder}")
    return log


def measure_levels(condition, receiver, folder, ngspice="ngspice"):
    figures = passvoh.read_figures(simulate(passvoh_deck(condition, receiver), folder, ngspice))
    return Levels(condition.name, receiver.cell, pmos_width(netlist_of(receiver), receiver.cell),
                  passvoh.floor_current(figures), figures["idd_floor_high_na"], figures["idd_floor_low_na"],
                  figures["idd_dc_na"], figures["idd_10ns_na"], figures["voh_dc_mv"], figures["voh_10ns_mv"])


def measure_all(runs, jobs=JOBS, ngspice="ngspice", receivers=RECEIVERS, conditions=CONDITIONS):
    """Levels of every receiver at every condition, each run in its own folder."""
    if jobs < 1:
        raise CharError("jobs must be at least 1")
    work = [(receiver, condition) for receiver in receivers for condition in conditions]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda job: measure_levels(job[1], job[0], Path(runs) / job[0].cell / job[1].name,
                                                        ngspice), work))


def largest_floor(rows):
    if not rows:
        raise CharError("no conditions measured")
    return max(rows, key=lambda row: row.floor_na_um)


def smallest_degraded(rows):
    if not rows:
        raise CharError("no conditions measured")
    return min(rows, key=lambda row: row.dc_na_um)


def threshold(floor, degraded):
    """Geometric mean of the two bounds, to two significant digits."""
    if not 0 < floor < degraded:
        raise CharError(f"no threshold between a floor of {floor:g} and a degraded current of {degraded:g} "
                        f"nA/um")
    return float(f"{math.sqrt(floor * degraded):.2g}")


def check(rows, limit=None):
    """Every floor below the threshold and every degraded DC current above it, per um of pMOS width."""
    limit = THRESHOLD_NA_UM if limit is None else limit
    if not rows:
        raise CharError("no conditions measured")
    misses = [f"{row.receiver} at {row.condition}: floor {row.floor_na_um:.4g} nA/um is not below {limit:g} nA/um"
              for row in rows if not row.floor_na_um < limit]
    misses += [f"{row.receiver} at {row.condition}: degraded DC current {row.dc_na_um:.4g} nA/um is not above "
               f"{limit:g} nA/um" for row in rows if not row.dc_na_um > limit]
    if misses:
        raise CharError("THRESHOLD_NA_UM no longer separates the levels: " + "; ".join(misses))


def table(rows):
    out = ["                                  leakage floor                 degraded level, DC      "
           "10 ns     node (mV)",
           f"{'receiver':<13} {'condition':<16} {'pMOS um':>7}  {'A=1 nA':>7} {'A=0 nA':>7} {'nA/um':>7}   "
           f"{'nA':>7} {'nA/um':>7}   {'nA':>7}   {'DC':>7} {'10 ns':>7}"]
    for row in rows:
        out.append(f"{row.receiver:<13} {row.condition:<16} {row.pmos_um:>7.3g}  {row.floor_high_na:>7.3g} "
                   f"{row.floor_low_na:>7.3g} {row.floor_na_um:>7.3g}   {row.dc_na:>7.3g} {row.dc_na_um:>7.3g}   "
                   f"{row.tran_na:>7.3g}   {row.node_dc_mv:>7.1f} {row.node_10ns_mv:>7.1f}")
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
    channel_widths = {channel.name: channel.w for channel in circuit.channels}
    attached = pmos_width(stdcell_netlist(), "sg13g2_inv_1")
    widths = {receiver.net: sum(channel_widths[name] for name in receiver.pmos) if receiver.pmos else attached
              for receiver in found}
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
                                    values["node"][key], " ".join(receiver.pmos) or "sg13g2_inv_1",
                                    widths[receiver.net]))
    return readings


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {PROGRAM}",
                                     description="Leakage floor and degraded-level current of every rule-a "
                                                 "receiver, per um of its pMOS width.")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at a time")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rows = measure_all(args.runs, args.jobs, args.ngspice)
        floor, degraded = largest_floor(rows), smallest_degraded(rows)
        print(table(rows))
        print(f"largest floor: {floor.floor_na_um:.3g} nA/um ({floor.receiver} at {floor.condition})")
        print(f"smallest degraded DC current: {degraded.dc_na_um:.3g} nA/um ({degraded.receiver} at "
              f"{degraded.condition})")
        print(f"geometric mean: {threshold(floor.floor_na_um, degraded.dc_na_um):g} nA/um")
        print(f"THRESHOLD_NA_UM = {THRESHOLD_NA_UM:g}")
        check(rows)
    except CharError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
