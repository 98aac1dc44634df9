import argparse
import os
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from zonedeck import netlist, ports, prove, report, switchlevel
from zonedeck.netlist import BadInput
from zonedeck.switchgraph import Declarations, SwitchGraph

PROGRAM = "python -m zonedeck"
ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "zonedeck" / "settings.toml"
CORNERS = ("tt", "ss", "ff")
TYPICAL_LIB = "lib/zonedeck_typ_1p20V_25C.lib"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadInput("PDK_ROOT is not set, so the kit's LEF, Liberty and GDS cannot be found")
    return Path(root) / KIT_CELLS / relative


def kit_views():
    return [kit_path("lef/sg13g2_stdcell.lef")], kit_path("lib/sg13g2_stdcell_typ_1p20V_25C.lib")


# SETTINGS

def read_settings(path):
    if not Path(path).is_file():
        raise BadInput(f"{path}: no such settings file")
    try:
        with open(path, "rb") as stream:
            settings = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"{path}: cannot be read as TOML ({error})") from None
    known = {"inputs", "outputs", "inouts", "three_state", "complementary", "one_hot", "unconnected"}
    for cell, table in settings.items():
        if not isinstance(table, dict):
            raise BadInput(f"{path}: {cell} is not a table of cell settings")
        unknown = set(table) - known
        if unknown:
            raise BadInput(f"{path}: {cell} has unknown settings {', '.join(sorted(unknown))}")
    return {cell.lower(): table for cell, table in settings.items()}


# PORTS

@dataclass
class Views:
    lef: list = field(default_factory=list)  # LEF files searched for the cell's directions
    liberty: Path | None = None
    liberty_required: bool = True  # a given --liberty must name the cell, the default need not
    use_lef: bool = True


def cell_ports(cell, netlist_cell, views, settings):
    """Ports of a cell by net name, its declarations, and where its directions and three-state
    functions came from. Deck settings come first, then a LEF that names the cell, then PININFO."""
    table = settings.get(cell.lower(), {})
    if "inputs" in table or "outputs" in table:
        found = ports.Ports(inputs=list(table.get("inputs", [])), outputs=list(table.get("outputs", [])),
                            inouts=list(table.get("inouts", [])), supplies={}, three_state={})
        directions, listed, unlisted = "deck settings", [], "none (deck settings)"
    else:
        found, directions = directions_of(cell, netlist_cell, views)
        listed, unlisted = three_state_of(found, cell, views)
    if table.get("three_state"):
        listed.append("deck settings")
    for pin, function in table.get("three_state", {}).items():
        found.three_state[pin] = ports.parse_function(function)

    # Pins by net name; the kit's extraction keeps the labels' spelling, so fall back to case.
    nets = {net.upper(): net for net in netlist_cell.nets}
    unconnected = set(table.get("unconnected", []))
    touched = {net for channel in netlist_cell.channels
               for net in (channel.gate, channel.source, channel.drain, channel.bulk)}
    for pin in sorted(unconnected):
        if nets.get(pin.upper(), pin) in touched:
            raise BadInput(f"{cell}: pin {pin} is listed as unconnected but connects a device")
    unknown = unconnected - set(found.inputs + found.outputs + found.inouts + list(found.supplies))
    if unknown:
        raise BadInput(f"{cell}: unconnected pins {', '.join(sorted(unknown))} are no pins of the cell")
    found.inputs = [pin for pin in found.inputs if pin not in unconnected]
    found.outputs = [pin for pin in found.outputs if pin not in unconnected]
    found.inouts = [pin for pin in found.inouts if pin not in unconnected]

    def net_of(pin):
        if pin in netlist_cell.nets:
            return pin
        if pin.upper() in nets:
            return nets[pin.upper()]
        raise BadInput(f"{cell}: pin {pin} has no net of that name in the extracted netlist")
    found.inputs = [net_of(pin) for pin in found.inputs]
    found.outputs = [net_of(pin) for pin in found.outputs]
    found.inouts = [net_of(pin) for pin in found.inouts]
    found.supplies = {net_of(pin): int(level) for pin, level in found.supplies.items()}
    found.three_state = {net_of(pin): function for pin, function in found.three_state.items()}

    declarations = Declarations(complementary=[list(map(net_of, pair)) for pair in table.get("complementary", [])],
                                one_hot=[list(map(net_of, group)) for group in table.get("one_hot", [])])
    sources = {"directions": directions, "three_state": "from " + " and ".join(listed) if listed else unlisted}
    return found, declarations, sources


def directions_of(cell, netlist_cell, views):
    lef = ports.lef_naming(views.lef, cell) if views.use_lef else None
    if lef is not None:
        return ports.cell_ports(cell, [lef], None), f"LEF {shown(lef)}"
    if netlist_cell.directions is not None:
        return ports.pininfo_ports(netlist_cell.directions), "PININFO"
    searched = "LEF not read (--no-lef)" if not views.use_lef else \
        "no LEF names it (" + (", ".join(shown(path) for path in views.lef) or "none given") + ")"
    raise BadInput(f"{cell}: no pin directions: {searched}, its subcircuit has no *.PININFO line "
                   f"and the deck settings list no inputs or outputs")


def three_state_of(found, cell, views):
    """Three-state functions from Liberty, with the source read, or why none was."""
    if views.liberty is None:
        return [], "none (no Liberty)"
    if not views.liberty_required and not ports.liberty_names(views.liberty, cell):
        return [], f"none ({shown(views.liberty)} does not name the cell)"
    ports.add_three_state(found, cell, views.liberty)
    return [f"Liberty {shown(views.liberty)}"], ""


def shown(path):
    """A path for the report: relative to the project, or under $PDK_ROOT."""
    path = Path(path).resolve()
    bases = [(ROOT, "")]
    if os.environ.get("PDK_ROOT"):
        bases.append((Path(os.environ["PDK_ROOT"]).resolve(), "$PDK_ROOT/"))
    for base, prefix in bases:
        if path.is_relative_to(base):
            return prefix + str(path.relative_to(base))
    return str(path)


# JUDGING

def judge(cell, views, settings, engine, rlimit):
    found, declarations, sources = cell_ports(cell.name, cell, views, settings)
    graph = SwitchGraph(cell, found, declarations)
    use = engine
    if use == "auto":
        use = "enumeration" if len(graph.variables) <= switchlevel.BOUND else "z3"
    if use == "enumeration":
        verdict = switchlevel.judge(graph)
    else:
        try:
            verdict = prove.judge(graph, rlimit)
        except prove.Undecided as error:
            verdict = prove.Verdict(cell.name, "z3", len(graph.variables), list(graph.cuts),
                                    passive=list(graph.passive), declarations=declarations.describe())
            verdict.undecided = str(error)
    verdict.capacitors = cell.capacitors
    verdict.directions = sources["directions"]
    verdict.three_state = sources["three_state"]
    return verdict


def status_of(verdicts):
    if any(verdict.undecided for verdict in verdicts):
        return 3
    return 1 if any(verdict.findings for verdict in verdicts) else 0


def positions_of(cells):
    return {cell.name: {channel.name: (channel.x, channel.y) for channel in cell.channels
                        if channel.x is not None} for cell in cells}


def finish(verdicts, arguments, top, cells):
    sys.stdout.write(report.text(verdicts))
    if arguments.report:
        report.write(verdicts, arguments.report, top, positions_of(cells))
    status = status_of(verdicts)
    for verdict in verdicts:
        if verdict.undecided:
            print(f"zonedeck: {verdict.cell} is undecided: {verdict.undecided}", file=sys.stderr)
    verdict_word = {0: "clean", 1: "findings", 3: "undecided"}[status]
    print(f"zonedeck: {len(verdicts)} cell{'s' if len(verdicts) != 1 else ''}, {verdict_word}")
    return status


# COMMANDS

def check(arguments):
    settings = read_settings(arguments.settings)
    if arguments.netlist:
        if arguments.gds or not arguments.cell:
            raise BadInput("check --netlist FILE needs --cell NAME and no GDS")
        path, cell_name = arguments.netlist, arguments.cell
    else:
        if not arguments.gds:
            raise BadInput("check needs a GDS or --netlist FILE")
        cell_name = arguments.cell or arguments.gds.stem
        run_dir = arguments.run_dir or Path("build/deck") / cell_name
        path = netlist.extract(arguments.gds, cell_name, run_dir)
    cell = netlist.read_cell(path, cell_name)

    lef = [] if arguments.no_lef else arguments.lef or default_lef(cell_name)
    liberty = None if arguments.no_liberty else arguments.liberty or default_liberty(cell_name)
    views = Views(lef, liberty, liberty_required=bool(arguments.liberty), use_lef=not arguments.no_lef)
    verdict = judge(cell, views, settings, arguments.engine, arguments.rlimit)
    return finish([verdict], arguments, cell_name, [cell])


def default_lef(cell):
    own = ROOT / "lef" / f"{cell}.lef"
    return [own] if own.is_file() else kit_views()[0]


def default_liberty(cell):
    if cell.lower().startswith("sg13g2_"):
        return kit_views()[1]
    return ROOT / TYPICAL_LIB


def library(arguments):
    settings = read_settings(arguments.settings)
    lef, liberty = kit_views()
    views = Views([] if arguments.no_lef else arguments.lef or lef, arguments.liberty or liberty,
                  liberty_required=bool(arguments.liberty), use_lef=not arguments.no_lef)
    placed = None
    started = time.monotonic()
    if arguments.netlist:
        if arguments.gds:
            raise BadInput("library takes a GDS or --netlist FILE, not both")
        path = arguments.netlist
    else:
        gds = arguments.gds or kit_path("gds/sg13g2_stdcell.gds")
        run_dir = arguments.run_dir or Path("build/deck/library")
        top_gds = Path(run_dir).with_name(Path(run_dir).name + "_top.gds")
        placed = netlist.library_top(gds, top_gds, top=arguments.top)
        path = netlist.extract(top_gds, arguments.top, run_dir)
        print(f"zonedeck: extracted {len(placed)} cells in {time.monotonic() - started:.1f} s")
    analysed = time.monotonic()
    cells = netlist.read_library(path)

    verdicts = []
    for name in sorted(cells):
        verdicts.append(judge(cells[name], views, settings, arguments.engine, arguments.rlimit))
    if placed is not None:
        empty = sorted(set(placed) - set(cells))
        if empty:
            print(f"zonedeck: no devices in {', '.join(empty)}")
    print(f"zonedeck: rules a, b and c over {len(verdicts)} cells in {time.monotonic() - analysed:.1f} s")
    return finish(verdicts, arguments, arguments.top, list(cells.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Pass-network deck: rules a, b and c.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, help_text in (("check", "judge one cell from its GDS or extracted netlist"),
                            ("library", "judge every cell of a library in one extraction")):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("gds", type=Path, nargs="?", help="layout to extract")
        command.add_argument("--netlist", type=Path, help="SPICE or CDL netlist, extracted or from a schematic")
        command.add_argument("--run-dir", type=Path, help="own folder for the kit's LVS runner")
        command.add_argument("--corner", choices=CORNERS, default="tt",
                             help="corner of the electrical data (rules a, b and c do not use it)")
        command.add_argument("--lef", type=Path, action="append", help="LEF with the pin directions")
        command.add_argument("--no-lef", action="store_true",
                             help="pin directions from the netlist's *.PININFO lines even where a LEF names the cell")
        command.add_argument("--liberty", type=Path, help="Liberty with the three-state functions")
        command.add_argument("--settings", type=Path, default=SETTINGS,
                             help="deck settings: ports and declarations by cell (default zonedeck/settings.toml)")
        command.add_argument("--engine", choices=("auto", "enumeration", "z3"), default="auto")
        command.add_argument("--rlimit", type=int, default=prove.RLIMIT, help="z3 resource count a query may use")
        command.add_argument("--report", type=Path, help="prefix of the .txt, .json and .lyrdb reports")
        if name == "check":
            command.add_argument("--cell", help="cell to judge; default the GDS file's name")
            command.add_argument("--no-liberty", action="store_true",
                                 help="the cell has no Liberty view (the column), so no pin is three-state")
        else:
            command.add_argument("--top", default="zd_kit_library", help="name of the generated top cell")
    arguments = parser.parse_args(argv)
    if arguments.rlimit < 1:
        parser.error("--rlimit must be a positive count")
    if arguments.no_lef and arguments.lef:
        parser.error("--no-lef and --lef exclude each other")

    try:
        return check(arguments) if arguments.command == "check" else library(arguments)
    except BadInput as error:
        print(f"zonedeck: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
