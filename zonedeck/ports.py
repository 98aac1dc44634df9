import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from zonedeck.netlist import BadInput
from zonedeck.switchgraph import SUPPLY_NAMES

OUTPUT_DIRECTIONS = ("OUTPUT", "OUTPUT TRISTATE")
INOUT_DIRECTIONS = ("INOUT", "FEEDTHRU")
SUPPLY_LEVELS = {"POWER": "1", "GROUND": "0"}


@dataclass
class Ports:
    inputs: list[str]
    outputs: list[str]
    inouts: list[str]
    supplies: dict[str, str]
    three_state: dict[str, object]


# LEF

LEF_TOKEN = re.compile(r'#[^\n]*|"[^"]*"|;|[^\s;]+')


def read_lef(paths: list[Path], cell: str) -> dict[str, tuple[str, str]]:
    path = lef_naming(paths, cell)
    if path is None:
        searched = ", ".join(str(path) for path in paths) or "no files"
        raise BadInput(f"no MACRO {cell} in {searched}")
    text = path.read_text(errors="replace")
    start = macro_start(text, cell)
    return macro_pins(lef_tokens(text, start.end()), start.group(1), path)


def lef_naming(paths: list[Path], cell: str) -> Path | None:
    """The first of the LEF files that holds a MACRO of the cell."""
    paths = [Path(path) for path in paths]
    for path in paths:
        if not path.is_file():
            raise BadInput(f"no LEF at {path}")
    for path in paths:
        if macro_start(path.read_text(errors="replace"), cell):
            return path
    return None


def macro_start(text: str, cell: str):
    return re.search(rf"^\s*MACRO\s+({re.escape(cell)})\s*$", text, re.MULTILINE | re.IGNORECASE)


def lef_tokens(text: str, offset: int):
    for match in LEF_TOKEN.finditer(text, offset):
        if not match.group().startswith("#"):
            yield match.group()


def macro_pins(tokens, macro: str, path: Path) -> dict[str, tuple[str, str]]:
    pins = {}
    for token in tokens:
        if token == "END":
            name = next(tokens, None)
            if name == macro:
                return pins
            raise BadInput(f"{path}: MACRO {macro} closed by END {name}")
        if token == "PIN":
            name = next(tokens, None)
            pins[name] = pin_direction(tokens, name, path)
        elif token in ("OBS", "DENSITY"):
            skip_block(tokens, path)
        else:
            skip_statement(tokens, path)
    raise BadInput(f"{path}: MACRO {macro} has no END")


def pin_direction(tokens, pin: str, path: Path) -> tuple[str, str]:
    direction, use = None, "SIGNAL"
    for token in tokens:
        if token == "END":
            name = next(tokens, None)
            if name != pin:
                raise BadInput(f"{path}: PIN {pin} closed by END {name}")
            if direction is None:
                raise BadInput(f"{path}: PIN {pin} has no DIRECTION")
            return direction, use
        if token == "DIRECTION":
            direction = " ".join(statement(tokens, path)).upper()
        elif token == "USE":
            use = " ".join(statement(tokens, path)).upper()
        elif token == "PORT":
            skip_block(tokens, path)
        else:
            skip_statement(tokens, path)
    raise BadInput(f"{path}: PIN {pin} has no END")


def statement(tokens, path: Path) -> list[str]:
    words = []
    for token in tokens:
        if token == ";":
            return words
        words.append(token)
    raise BadInput(f"{path}: LEF ends inside a statement")


def skip_statement(tokens, path: Path):
    statement(tokens, path)


def skip_block(tokens, path: Path):
    for token in tokens:
        if token == "END":
            return
        skip_statement(tokens, path)
    raise BadInput(f"{path}: LEF ends inside a PORT or OBS block")


# LIBERTY

def read_liberty_three_state(path: Path, cell: str) -> dict[str, str]:
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no Liberty file at {path}")
    cells = liberty_three_states(path.resolve(), path.stat().st_mtime_ns)
    if cell.lower() not in cells:
        raise BadInput(f"{path} has no cell {cell}")
    return dict(cells[cell.lower()])


def liberty_names(path: Path, cell: str) -> bool:
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no Liberty file at {path}")
    return cell.lower() in liberty_three_states(path.resolve(), path.stat().st_mtime_ns)


@lru_cache(maxsize=8)
def liberty_three_states(path: Path, modified: int) -> dict[str, dict[str, str]]:
    """Three-state functions of every cell of a Liberty file, read once a file and version."""
    # sympy comes in with liberty-parser and takes about a second to import, so only a
    # run that reads Liberty pays for it.
    from liberty.parser import LibertyParserError, parse_liberty

    try:
        library = parse_liberty(path.read_text(errors="replace"))
    except LibertyParserError as error:
        raise BadInput(f"{path}: cannot read Liberty ({error})") from None
    cells = {}
    for group in library.get_groups("cell"):
        if group.args:
            cells[text_of(group.args[0]).lower()] = {
                text_of(name): text_of(attribute.value)
                for pin in group.get_groups("pin")
                for attribute in pin.attributes if attribute.name == "three_state"
                for name in pin.args}
    return cells


def text_of(value) -> str:
    """A Liberty name or string value without its quotes."""
    return str(getattr(value, "value", value))


# PORTS

def cell_ports(cell: str, lef: list[Path], liberty: Path | None) -> Ports:
    ports = Ports(inputs=[], outputs=[], inouts=[], supplies={}, three_state={})
    for pin, (direction, use) in read_lef(lef, cell).items():
        if use in SUPPLY_LEVELS:
            ports.supplies[pin] = SUPPLY_LEVELS[use]
        elif direction == "INPUT":
            ports.inputs.append(pin)
        elif direction in OUTPUT_DIRECTIONS:
            ports.outputs.append(pin)
        elif direction in INOUT_DIRECTIONS:
            ports.inouts.append(pin)
        else:
            raise BadInput(f"{cell}: pin {pin} has unknown DIRECTION {direction}")

    if liberty is not None:
        add_three_state(ports, cell, liberty)
    return ports


def pininfo_ports(directions: dict[str, str]) -> Ports:
    """Ports from a *.PININFO line: I an input, O an output, B a supply where the pin has a kit
    supply name and an inout otherwise."""
    ports = Ports(inputs=[], outputs=[], inouts=[], supplies={}, three_state={})
    for pin, letter in directions.items():
        level = SUPPLY_NAMES.get(pin.upper())
        if letter == "I":
            ports.inputs.append(pin)
        elif letter == "O":
            ports.outputs.append(pin)
        elif level is not None:
            ports.supplies[pin] = str(level)
        else:
            ports.inouts.append(pin)
    return ports


def add_three_state(ports: Ports, cell: str, liberty: Path):
    for pin, text in read_liberty_three_state(liberty, cell).items():
        if pin not in ports.outputs and pin not in ports.inouts:
            raise BadInput(f"{cell}: Liberty gives pin {pin} a three_state, but it is no output of the cell")
        ports.three_state[pin] = parse_function(text)


# FUNCTIONS

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\].]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")
OR_SIGNS = ("|", "+")
AND_SIGNS = ("&", "*")


def parse_function(text: str):
    tokens = function_tokens(text)
    if not tokens:
        raise BadInput(f"empty function {text!r}")
    parser = FunctionParser(tokens, text)
    tree = parser.disjunction()
    if parser.position != len(tokens):
        raise BadInput(f"function {text!r}: unexpected {tokens[parser.position]!r}")
    return tree


def function_tokens(text: str) -> list[str]:
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise BadInput(f"function {text!r}: cannot read {text[position:].strip()!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    return tokens


class FunctionParser:
    def __init__(self, tokens, text):
        self.tokens = tokens
        self.text = text
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise BadInput(f"function {self.text!r} ends after an operator")
        self.position += 1
        return token

    def disjunction(self):
        terms = [self.exclusive()]
        while self.peek() in OR_SIGNS:
            self.take()
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def exclusive(self):
        tree = self.conjunction()
        while self.peek() == "^":
            self.take()
            tree = ("xor", [tree, self.conjunction()])
        return tree

    def conjunction(self):
        factors = [self.negation()]
        while True:
            token = self.peek()
            if token in AND_SIGNS:
                self.take()
            elif not self.starts_factor(token):
                break
            factors.append(self.negation())
        return factors[0] if len(factors) == 1 else ("and", factors)

    @staticmethod
    def starts_factor(token):
        return token is not None and (token in ("!", "(") or token[0].isalnum() or token[0] == "_")

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negation())
        tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        token = self.take()
        if token == "(":
            tree = self.disjunction()
            if self.peek() != ")":
                raise BadInput(f"function {self.text!r}: unbalanced parenthesis")
            self.take()
            return tree
        if token in ("0", "1"):
            return ("const", token == "1")
        if self.starts_factor(token) and token not in ("!", "("):
            return ("var", token)
        raise BadInput(f"function {self.text!r}: unexpected {token!r}")


def evaluate(tree, values: dict[str, bool]) -> bool:
    kind = tree[0]
    if kind == "var":
        if tree[1] not in values:
            raise BadInput(f"no value for {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    # Evaluate every term, so that a missing name is caught even where the result is already known.
    if kind == "and":
        return all([evaluate(term, values) for term in tree[1]])
    if kind == "or":
        return any([evaluate(term, values) for term in tree[1]])
    if kind == "xor":
        left, right = tree[1]
        return evaluate(left, values) != evaluate(right, values)
    raise BadInput(f"not a function tree: {tree!r}")


def names(tree) -> set[str]:
    kind = tree[0]
    if kind == "var":
        return {tree[1]}
    if kind == "const":
        return set()
    if kind == "not":
        return names(tree[1])
    return set().union(*(names(term) for term in tree[1]))
