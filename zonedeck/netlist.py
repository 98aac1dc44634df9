import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KNOWN_PASSIVE = ("dantenna", "dpantenna", "ntap1", "ptap1")
ANTENNA_DIODES = ("dantenna", "dpantenna")

MOS_KINDS = {
    "sg13_lv_nmos": "n",
    "sg13_hv_nmos": "n",
    "sg13_lv_pmos": "p",
    "sg13_hv_pmos": "p",
}
DIRECTION_LETTERS = ("I", "O", "B")
CARD = "zonedeck.card"  # device property: the card letter of a device read from an X card
WIRING = "zonedeck.wiring"  # device property: a capacitor card without a model

# Diodes and taps come back as D and R elements, as the kit's writer names them.
ELEMENT_LETTERS = (
    (db.DeviceClassMOS4Transistor, "M"),
    (db.DeviceClassMOS3Transistor, "M"),
    (db.DeviceClassDiode, "D"),
    (db.DeviceClassResistor, "R"),
    (db.DeviceClassResistorWithBulk, "R"),
    (db.DeviceClassCapacitor, "C"),
    (db.DeviceClassCapacitorWithBulk, "C"),
    (db.DeviceClassInductor, "L"),
    (db.DeviceClassBJT3Transistor, "Q"),
    (db.DeviceClassBJT4Transistor, "Q"),
)

RUNNER = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
LOG_TAIL = 20


class BadInput(Exception):
    pass


@dataclass(frozen=True)
class Channel:
    name: str
    kind: str
    gate: str
    source: str
    drain: str
    bulk: str
    w: float
    l: float
    area_source: float = 0.0
    area_drain: float = 0.0
    perimeter_source: float = 0.0
    perimeter_drain: float = 0.0
    x: float | None = None
    y: float | None = None


@dataclass
class CellNetlist:
    name: str
    pins: list[str]
    nets: list[str]
    channels: list[Channel]
    passive: list[str]
    capacitors: int = 0
    directions: dict[str, str] | None = None  # pin = I, O or B from the subcircuit's *.PININFO line


# EXTRACTION

def extract(gds: Path, cell: str, run_dir: Path) -> Path:
    gds, run_dir = Path(gds), Path(run_dir)
    if not gds.is_file():
        raise BadInput(f"no layout at {gds}")

    python = os.environ.get("PYTHON_EXE")
    if not python or not Path(python).is_file():
        raise BadInput(f"PYTHON_EXE names no interpreter: {python!r}")
    kit = os.environ.get("PDK_ROOT")
    runner = Path(kit) / RUNNER if kit else None
    if runner is None or not runner.is_file():
        raise BadInput(f"no LVS runner under PDK_ROOT={kit!r}")

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # The comments carry each device's position, which the marker database uses.
    command = [python, str(runner), f"--layout={gds.resolve()}", "--net_only", "--run_mode=deep",
               "--spice_comments", f"--run_dir={run_dir.resolve()}", f"--topcell={cell}"]
    run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    if run.returncode != 0:
        raise BadInput(f"LVS extraction of {cell} in {gds} failed (exit {run.returncode}):\n{tail(run.stdout)}")

    # The runner names its netlist after the GDS file name up to the first dot, not after the cell.
    netlist = run_dir / f"{gds.name.split('.')[0]}_extracted.cir"
    if not netlist.is_file():
        raise BadInput(f"LVS extraction of {cell} wrote no {netlist.name}:\n{tail(run.stdout)}")
    return netlist


def tail(output: str) -> str:
    return "\n".join(output.splitlines()[-LOG_TAIL:])


# READING

def read_cell(path: Path, cell: str) -> CellNetlist:
    netlist = load(path)
    circuit = find_circuit(netlist, cell, path)
    places, pininfo = read_comments(path)
    name = circuit.name.lower()
    return flatten(circuit, cell, places.get(name, {}), pin_directions(circuit, pininfo.get(name, []), path))


def read_library(path: Path) -> dict[str, CellNetlist]:
    netlist = load(path)
    places, pininfo = read_comments(path)
    library = {}
    for circuit in list(netlist.each_circuit()):
        if not any(True for _ in circuit.each_device()):
            continue
        name = circuit.name.lower()
        library[name] = flatten(circuit, name, places.get(name, {}),
                                pin_directions(circuit, pininfo.get(name, []), path))
    return library


DEVICE_COMMENT = re.compile(r"^\*\s*device instance (\S+) \S+ \S+ (-?[\d.]+),(-?[\d.]+) ")
PININFO = re.compile(r"^\*\.PININFO\b(.*)$", re.IGNORECASE)


def read_comments(path: Path):
    """What the reader skips as comments, by circuit: device positions in um from the runner's
    --spice_comments lines, and the *.PININFO lines of a CDL netlist with their line numbers."""
    places, pininfo, current = {}, {}, None
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
        elif words and words[0].lower() == ".ends":
            current = None
        match = DEVICE_COMMENT.match(line)
        if match and current is not None:
            places.setdefault(current, {})[match.group(1)] = (float(match.group(2)), float(match.group(3)))
        match = PININFO.match(line.strip())
        if match:
            if current is None:
                raise BadInput(f"{path}, line {number}: *.PININFO outside any .SUBCKT")
            pininfo.setdefault(current, []).append((number, match.group(1)))
    return places, pininfo


def pin_directions(circuit: db.Circuit, lines: list[tuple[int, str]], path: Path) -> dict[str, str] | None:
    if not lines:
        return None
    if len(lines) > 1:
        numbers = ", ".join(str(number) for number, _ in lines)
        raise BadInput(f"{path}: .SUBCKT {circuit.name} has two *.PININFO lines (lines {numbers})")
    number, text = lines[0]

    pins = {pin.name().upper(): pin.name() for pin in circuit.each_pin()}
    directions = {}
    for word in text.split():
        pin, colon, letter = word.rpartition(":")
        if not colon or not pin:
            raise BadInput(f"{path}, line {number}: *.PININFO entry {word} is not PIN:DIRECTION")
        if letter.upper() not in DIRECTION_LETTERS:
            raise BadInput(f"{path}, line {number}: pin {pin} has unknown direction {letter} "
                           f"(I, O or B)")
        if pin.upper() not in pins:
            raise BadInput(f"{path}, line {number}: *.PININFO names pin {pin}, "
                           f"which .SUBCKT {circuit.name} lacks")
        if pins[pin.upper()] in directions:
            raise BadInput(f"{path}, line {number}: *.PININFO names pin {pin} twice")
        directions[pins[pin.upper()]] = letter.upper()

    missing = [name for name in pins.values() if name not in directions]
    if missing:
        raise BadInput(f"{path}, line {number}: *.PININFO of {circuit.name} gives no direction "
                       f"for pin {', '.join(missing)}")
    return directions


class CardReader(db.NetlistSpiceReaderDelegate):
    """Reads an X card that calls a kit MOS or antenna diode model as that device."""

    def __init__(self):
        super().__init__()
        self.made = {}

    def wants_subcircuit(self, name):
        return name.lower() in MOS_KINDS or name.lower() in ANTENNA_DIODES

    def element(self, circuit, element, name, model, value, nets, parameters):
        card = element
        if element == "X" and model.lower() in ANTENNA_DIODES:
            if len(nets) != 2:
                self.error(f"X{name} calls {model} with {len(nets)} nodes, not two")
            element = "D"
        elif element == "X" and model.lower() in MOS_KINDS:
            if len(nets) != 4:
                self.error(f"X{name} calls {model} with {len(nets)} nodes, not four (D G S B)")
            missing = [key for key in ("W", "L") if key not in parameters]
            if missing:
                # An M card would take the reader's default of 100 um here, and the
                # kit's own default lives in its model subcircuit, which is not read.
                self.error(f"X{name} calls {model} without {' or '.join(missing)}")
            element = "M"

        done = super().element(circuit, element, name, model, value, nets, parameters)
        device = self.last_made(circuit, name)
        if card == "X":
            device.set_property(CARD, "X")
        if element == "C" and not model and len(nets) == 2:
            device.set_property(WIRING, True)
        return done

    def last_made(self, circuit, name):
        # A circuit numbers its devices 1, 2, 3 in the order they are added, and every
        # device of a circuit being read comes through element().
        number = self.made.get(circuit.name, 0) + 1
        self.made[circuit.name] = number
        device = circuit.device_by_id(number)
        if device is None or device.name != name:
            self.error(f"device {name} is not device {number} of {circuit.name} as expected")
        return device


def load(path: Path) -> db.Netlist:
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadInput(f"cannot read {path}: {error}") from error
    defined = check_structure(text, path)

    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(CardReader()))
    except RuntimeError as error:
        raise BadInput(f"cannot read {path}: {error}") from error

    circuits = list(netlist.each_circuit())
    if not circuits:
        raise BadInput(f"{path} holds no circuit")

    # The reader makes an empty circuit for a call to an undefined one; flattening it would drop devices.
    # The reader names such a circuit with the call's parameters, as in SG13_LVT_PMOS(L=0.13U,W=1U).
    for circuit in circuits:
        if circuit.name.lower() not in defined:
            raise BadInput(f"{path} calls circuit {circuit.name.split('(')[0]}, which it never defines "
                           f"and which is no kit MOS or antenna diode model")
    return netlist


# The reader passes over a junk line and an unterminated .SUBCKT with no more
# than a warning, so check the block structure here first.
def check_structure(text: str, path: Path) -> set[str]:
    defined = set()
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BadInput(f"{path}, line {number}: .SUBCKT inside .SUBCKT {current}")
            if len(words) < 2:
                raise BadInput(f"{path}, line {number}: .SUBCKT without a name")
            current = words[1]
            defined.add(current.lower())
        elif keyword == ".ends":
            if current is None:
                raise BadInput(f"{path}, line {number}: .ENDS outside any .SUBCKT")
            if len(words) > 1 and words[1].lower() != current.lower():
                raise BadInput(f"{path}, line {number}: .ENDS {words[1]} closes .SUBCKT {current}")
            current = None
        elif not re.match(r"[.A-Za-z]", keyword):
            raise BadInput(f"{path}, line {number}: not a netlist line: {line}")
        elif not keyword.startswith(".") and current is None:
            raise BadInput(f"{path}, line {number}: element outside any .SUBCKT: {line}")
    if current is not None:
        raise BadInput(f"{path}: .SUBCKT {current} has no .ENDS")
    return defined


def logical_lines(text: str):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def find_circuit(netlist: db.Netlist, cell: str, path: Path) -> db.Circuit:
    circuits = list(netlist.each_circuit())
    matches = [circuit for circuit in circuits if circuit.name.lower() == cell.lower()]
    if not matches:
        found = ", ".join(sorted(circuit.name for circuit in circuits)) or "none"
        raise BadInput(f"{path} has no circuit {cell}; circuits found: {found}")
    return matches[0]


# FLATTENING

def flatten(circuit: db.Circuit, name: str, places: dict | None = None,
            directions: dict[str, str] | None = None) -> CellNetlist:
    # Flatten the calls inside this circuit only: Netlist.flatten_circuit would
    # also inline the callee into every other cell of a library.
    while True:
        calls = list(circuit.each_subcircuit())
        if not calls:
            break
        for call in calls:
            circuit.flatten_subcircuit(call)

    pins = [net_name(circuit.net_for_pin(pin)) for pin in circuit.each_pin()]
    nets = sorted(net_name(net) for net in circuit.each_net())

    channels, passive, capacitors = [], [], 0
    for device in circuit.each_device():
        device_class = device.device_class()
        model = device_class.name.lower()
        if model in KNOWN_PASSIVE:
            passive.append(f"{model} {device_label(device)}")
        elif model in MOS_KINDS and isinstance(device_class, db.DeviceClassMOS4Transistor):
            channels.append(channel(device, MOS_KINDS[model], (places or {}).get(device.expanded_name())))
        elif device.property(WIRING):
            capacitors += 1
        else:
            raise BadInput(f"{name}: device {device_label(device)} is of unknown class {device_class.name}")

    return CellNetlist(name=name, pins=pins, nets=nets, channels=channels, passive=passive,
                       capacitors=capacitors, directions=directions)


def channel(device: db.Device, kind: str, place: tuple | None = None) -> Channel:
    def net(terminal):
        return net_name(device.net_for_terminal(terminal))

    return Channel(
        name=device_label(device),
        kind=kind,
        gate=net("G"),
        source=net("S"),
        drain=net("D"),
        bulk=net("B"),
        w=device.parameter("W"),
        l=device.parameter("L"),
        area_source=device.parameter("AS"),
        area_drain=device.parameter("AD"),
        perimeter_source=device.parameter("PS"),
        perimeter_drain=device.parameter("PD"),
        x=place[0] if place else None,
        y=place[1] if place else None,
    )


def device_label(device: db.Device) -> str:
    if device.property(CARD):
        return f"{device.property(CARD)}{device.expanded_name()}"
    device_class = device.device_class()
    for kind, letter in ELEMENT_LETTERS:
        if isinstance(device_class, kind):
            return f"{letter}{device.expanded_name()}"
    return device.expanded_name()


def net_name(net: db.Net | None) -> str:
    if net is None:
        raise BadInput("device terminal or pin left without a net")
    return net.expanded_name()


# LIBRARY TOP

def library_top(kit_gds: Path, out_gds: Path, top: str = "zd_kit_library", spacing_um: float = 5.0) -> list[str]:
    kit_gds = Path(kit_gds)
    if not kit_gds.is_file():
        raise BadInput(f"no kit layout at {kit_gds}")
    layout = db.Layout()
    try:
        layout.read(str(kit_gds))
    except RuntimeError as error:
        raise BadInput(f"cannot read {kit_gds}: {error}") from error

    cells = sorted(layout.top_cells(), key=lambda cell: cell.name)
    if layout.cell(top) is not None:
        raise BadInput(f"{kit_gds} already has a cell named {top}")
    library = layout.create_cell(top)

    spacing = round(spacing_um / layout.dbu)
    left = 0
    for cell in cells:
        bounds = cell.bbox()
        if bounds.empty():
            bounds = db.Box(0, 0, 0, 0)
        library.insert(db.CellInstArray(cell.cell_index(), db.Trans(left - bounds.left, -bounds.bottom)))
        left += bounds.width() + spacing

    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return [cell.name for cell in cells]
