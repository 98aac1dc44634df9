import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from char import model


class LibertyError(ValueError):
    pass


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TRANSITION_TABLES = ("rise_transition", "fall_transition")  # a delay may be negative, a slew may not
DELAY_TEMPLATE = "delay_template_5x5"
POWER_TEMPLATE = "energy_template_5x5"


# SYNTAX TREE

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)  # simple: str, complex: list of arg tuples
    groups: list = field(default_factory=list)
    line: int = 0

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def title(self):
        return f"{self.kind} ({', '.join(self.args)}) on line {self.line}"

    def groups_of(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def find(self, kind, name=None):
        found = self.groups_of(kind, name)
        return found[0] if found else None

    def child(self, kind, name=None):
        found = self.groups_of(kind, name)
        wanted = kind if name is None else f"{kind} ({name})"
        if not found:
            raise LibertyError(f"{self.title()} has no {wanted}")
        if len(found) > 1:
            raise LibertyError(f"{self.title()} has {len(found)} groups {wanted}")
        return found[0]

    def cell(self, name):
        return self.find("cell", name)

    def pin(self, name):
        return self.find("pin", name)

    def attribute(self, key, default=None):
        value = self.attributes.get(key, default)
        if isinstance(value, list):
            raise LibertyError(f"{self.title()}: {key} is a complex attribute")
        return value

    def number(self, key):
        value = self.attribute(key)
        if value is None:
            raise LibertyError(f"{self.title()} has no {key}")
        try:
            return float(value)
        except ValueError:
            raise LibertyError(f"{self.title()}: {key} {value!r} is not a number") from None

    def complex(self, key):
        occurrences = self.attributes.get(key)
        if not isinstance(occurrences, list) or len(occurrences) != 1:
            raise LibertyError(f"{self.title()} needs exactly one {key} (...)")
        return occurrences[0]

    def numbers(self, text):
        try:
            return [float(item) for item in text.split(",") if item.strip()]
        except ValueError:
            raise LibertyError(f"{self.title()}: {text!r} is not a list of numbers") from None

    def table(self):
        index_1 = self.numbers(",".join(self.complex("index_1")))
        index_2 = self.numbers(",".join(self.complex("index_2")))
        values = [self.numbers(row) for row in self.complex("values")]
        return model.Table(index_1, index_2, values)


# LEXER

LEXEME = re.compile(r"""
    (?P<space>(?:\s|\\\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
  | (?P<stray>.)
""", re.VERBOSE | re.DOTALL)

CONTINUATION = re.compile(r"\\\r?\n")


def lex(text):
    tokens = []
    line = 1
    for match in LEXEME.finditer(text):
        kind = match.lastgroup
        lexeme = match.group()
        if kind == "open_comment":
            raise LibertyError(f"line {line}: comment is not closed")
        if kind == "stray":
            what = "string is not closed" if lexeme == '"' else f"unexpected character {lexeme!r}"
            raise LibertyError(f"line {line}: {what}")
        if kind == "string":
            tokens.append(("value", CONTINUATION.sub("", lexeme[1:-1]), line))
        elif kind == "word":
            tokens.append(("value", lexeme, line))
        elif kind == "punctuation":
            tokens.append((lexeme, lexeme, line))
        line += lexeme.count("\n")
    tokens.append(("end", "end of file", line))
    return tokens


# PARSER

class Parser:
    def __init__(self, text):
        self.tokens = lex(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self, *kinds):
        token = self.tokens[self.position]
        if kinds and token[0] not in kinds:
            expected = " or ".join(repr(kind) if kind != "value" else "a name or value"
                                   for kind in kinds)
            raise LibertyError(f"line {token[2]}: expected {expected}, found {token[1]!r}")
        self.position += 1
        return token

    def statement(self, parent):
        _, key, line = self.take("value")

        if self.peek()[0] == ":":
            self.take(":")
            _, value, _ = self.take("value")
            self.take(";")
            if key in parent.attributes:
                raise LibertyError(f"line {line}: {key} repeated in {parent.title()}")
            parent.attributes[key] = value
            return

        self.take("(")
        args = []
        while self.peek()[0] != ")":
            args.append(self.take("value")[1])
            if self.peek()[0] != ")":
                self.take(",")
        self.take(")")

        if self.peek()[0] == "{":
            self.take("{")
            group = Group(key, args, line=line)
            self.body(group)
            parent.groups.append(group)
            return

        if self.peek()[0] == ";":
            self.take(";")
        occurrences = parent.attributes.setdefault(key, [])
        if not isinstance(occurrences, list):
            raise LibertyError(f"line {line}: {key} is already a simple attribute "
                               f"in {parent.title()}")
        occurrences.append(tuple(args))

    def body(self, group):
        while self.peek()[0] not in ("}", "end"):
            self.statement(group)
        if self.peek()[0] == "end":
            raise LibertyError(f"line {self.peek()[2]}: {group.title()} is not closed")
        self.take("}")


def parse(text):
    parser = Parser(text)
    top = Group("file", [])
    while parser.peek()[0] != "end":
        if parser.peek()[0] == "}":
            raise LibertyError(f"line {parser.peek()[2]}: unmatched '}}'")
        parser.statement(top)
    if len(top.groups) != 1 or top.attributes:
        raise LibertyError("a Liberty file holds exactly one group and nothing else")
    return top.groups[0]


# KIT LOOKUP

def grid_index(index, point, where, axis):
    for i, value in enumerate(index):
        if math.isclose(value, point, rel_tol=1e-9, abs_tol=1e-12):
            return i
    grid = ", ".join(f"{value:g}" for value in index)
    raise LibertyError(f"{where}: {axis} {point:g} is not on the kit's grid ({grid})")


def descendants(group):
    for child in group.groups:
        yield child
        yield from descendants(child)


def first_table(group, kind):
    for child in descendants(group):
        if child.kind == kind:
            return child.table()
    raise LibertyError(f"{group.title()} has no {kind} table")


def kit_value(cell, related_pin, output_pin, table_kind, slew, load, when=""):
    owner = "internal_power" if table_kind in POWER_TABLES else "timing"
    where = f"{cell.name} {related_pin}->{output_pin}{f' when {when}' if when else ''} {table_kind}"

    pin = cell.pin(output_pin)
    if pin is None:
        raise LibertyError(f"{where}: {cell.title()} has no pin {output_pin}")
    arcs = [group for group in pin.groups_of(owner)
            if group.attribute("related_pin") == related_pin and group.attribute("when", "") == when]
    if len(arcs) != 1:
        raise LibertyError(f"{where}: {len(arcs)} {owner} groups match, expected one")

    table = arcs[0].child(table_kind).table()
    row = grid_index(table.index_1, slew, where, "slew")
    column = grid_index(table.index_2, load, where, "load")
    return table.values[row][column]


# WRITER

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def number_list(values):
    return ", ".join(number(value) for value in values)


def arc_name(pin, arc):
    condition = f" when {arc.when}" if arc.when else ""
    return f"{arc.related_pin}->{pin.name}{condition}"


def check_index(index, axis, where):
    if not index:
        raise LibertyError(f"{where}: {axis} is empty")
    for value in index:
        if value is None or not math.isfinite(value):
            raise LibertyError(f"{where}: {axis} holds {value!r}")
    for before, after in zip(index, index[1:]):
        if after <= before:
            raise LibertyError(f"{where}: {axis} is not strictly increasing "
                               f"({number(before)} then {number(after)})")


def check_table(table, kind, where):
    where = f"{where}, table {kind}"
    if table is None:
        raise LibertyError(f"{where}: table is missing")

    check_index(table.index_1, "index_1", where)
    check_index(table.index_2, "index_2", where)
    if len(table.values) != len(table.index_1):
        raise LibertyError(f"{where}: {len(table.values)} rows for "
                           f"{len(table.index_1)} index_1 points")

    for i, row in enumerate(table.values):
        if len(row) != len(table.index_2):
            raise LibertyError(f"{where}: row {i} has {len(row)} values for "
                               f"{len(table.index_2)} index_2 points")
        for j, value in enumerate(row):
            point = f"slew {number(table.index_1[i])}, load {number(table.index_2[j])}"
            if value is None or not math.isfinite(value):
                raise LibertyError(f"{where}: no value at {point}")
            if kind in TRANSITION_TABLES and value < 0:
                raise LibertyError(f"{where}: negative value {number(value)} at {point}")


class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def add(self, line):
        self.lines.append("  " * self.depth + line)

    def open(self, head):
        self.add(f"{head} {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")


def write_table(text, kind, template, table):
    text.open(f"{kind} ({template})")
    text.add(f'index_1 ("{number_list(table.index_1)}");')
    text.add(f'index_2 ("{number_list(table.index_2)}");')
    text.add("values ( \\")
    rows = [f'  "{number_list(row)}"' for row in table.values]
    for row in rows[:-1]:
        text.add(f"{row}, \\")
    text.add(f"{rows[-1]} \\")
    text.add(");")
    text.close()


def write_template(text, group, name, variable_1, table):
    text.open(f"{group} ({name})")
    text.add(f"variable_1 : {variable_1};")
    text.add("variable_2 : total_output_net_capacitance;")
    text.add(f'index_1 ("{number_list(table.index_1)}");')
    text.add(f'index_2 ("{number_list(table.index_2)}");')
    text.close()


def write_header(text, library):
    name = library.name
    for line in (
        "delay_model : table_lookup;",
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        "capacitive_load_unit (1,pf);",
        'leakage_power_unit : "1pW";',
        'pulling_resistance_unit : "1kohm";',
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
        "slew_derate_from_library : 1;",
        "nom_process : 1;",
        f"nom_temperature : {number(library.temperature)};",
        f"nom_voltage : {number(library.voltage)};",
        "define (process_corner, operating_conditions, string);",
    ):
        text.add(line)

    # The corner name rides on a user-defined attribute, because nom_process
    # and process stay at 1 as in the kit and cannot carry it.
    text.open(f"operating_conditions ({name})")
    text.add(f'process_corner : "{library.process}";')
    text.add("process : 1;")
    text.add(f"temperature : {number(library.temperature)};")
    text.add(f"voltage : {number(library.voltage)};")
    text.close()
    text.add(f"default_operating_conditions : {name};")


def first_model_table(library, kind):
    for cell in library.cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                return getattr(arc, kind)
    return None


def write_cell(text, cell):
    text.open(f"cell ({cell.name})")
    text.add(f"area : {number(cell.area)};")

    # Leakage states
    if cell.leakage:
        text.add(f"cell_leakage_power : {number(cell.cell_leakage_power)};")
    for state in cell.leakage:
        text.open("leakage_power ()")
        text.add(f"value : {number(state.value)};")
        if state.when:
            text.add(f'when : "{state.when}";')
        text.close()

    for pin in cell.pins:
        text.open(f"pin ({pin.name})")
        text.add(f'direction : "{pin.direction}";')

        # Input pin
        if pin.direction != "output":
            text.add(f"capacitance : {number(pin.capacitance)};")
            text.add(f"rise_capacitance : {number(pin.rise_capacitance)};")
            text.add(f"fall_capacitance : {number(pin.fall_capacitance)};")
            text.add(f"max_transition : {number(pin.max_transition)};")
            text.close()
            continue

        # Output pin and its arcs
        text.add(f'function : "{pin.function}";')
        text.add(f"max_capacitance : {number(pin.max_capacitance)};")
        for arc in pin.arcs:
            where = f"cell {cell.name}, pin {pin.name}, arc {arc_name(pin, arc)}"
            text.open("timing ()")
            text.add(f'related_pin : "{arc.related_pin}";')
            text.add(f"timing_sense : {arc.sense};")
            text.add("timing_type : combinational;")
            if arc.when:
                text.add(f'when : "{arc.when}";')
            for kind in DELAY_TABLES:
                check_table(getattr(arc, kind), kind, where)
                write_table(text, kind, DELAY_TEMPLATE, getattr(arc, kind))
            text.close()

        for arc in pin.arcs:
            where = f"cell {cell.name}, pin {pin.name}, arc {arc_name(pin, arc)}"
            text.open("internal_power ()")
            text.add(f'related_pin : "{arc.related_pin}";')
            if arc.when:
                text.add(f'when : "{arc.when}";')
            for kind in POWER_TABLES:
                check_table(getattr(arc, kind), kind, where)
                write_table(text, kind, POWER_TEMPLATE, getattr(arc, kind))
            text.close()
        text.close()
    text.close()


def write(library):
    text = Text()
    text.add("/* Generated by python -m char. Do not edit by hand. */")
    text.open(f"library ({library.name})")
    write_header(text, library)

    # Table templates
    delay = first_model_table(library, "cell_rise")
    power = first_model_table(library, "rise_power")
    if delay is not None:
        write_template(text, "lu_table_template", DELAY_TEMPLATE, "input_net_transition", delay)
    if power is not None:
        write_template(text, "power_lut_template", POWER_TEMPLATE, "input_transition_time", power)

    for cell in library.cells:
        write_cell(text, cell)
    text.close()
    return "\n".join(text.lines) + "\n"


# READER

def read_arc(cell, pin, timing, powers):
    related_pin = timing.attribute("related_pin", "")
    when = timing.attribute("when", "")
    name = f"{related_pin}->{pin.name}{f' when {when}' if when else ''}"
    try:
        power = [group for group in powers
                 if group.attribute("related_pin") == related_pin and group.attribute("when", "") == when]
        if len(power) != 1:
            raise LibertyError(f"{len(power)} internal_power groups match, expected one")
        tables = {kind: timing.child(kind).table() for kind in DELAY_TABLES}
        tables.update({kind: power[0].child(kind).table() for kind in POWER_TABLES})
    except LibertyError as error:
        raise LibertyError(f"cell {cell.name}, pin {pin.name}, arc {name}: {error}") from None
    return model.Arc(related_pin, timing.attribute("timing_sense", ""), when=when, **tables)


def read_pin(cell, group):
    direction = group.attribute("direction", "")
    if direction != "output":
        return model.Pin(group.name, direction,
                         capacitance=group.number("capacitance"),
                         rise_capacitance=group.number("rise_capacitance"),
                         fall_capacitance=group.number("fall_capacitance"),
                         max_transition=group.number("max_transition"))

    powers = group.groups_of("internal_power")
    arcs = [read_arc(cell, group, timing, powers) for timing in group.groups_of("timing")]
    return model.Pin(group.name, direction, function=group.attribute("function", ""),
                     max_capacitance=group.number("max_capacitance"), arcs=arcs)


def read_cell(group):
    leakage = [model.Leakage(state.attribute("when", ""), state.number("value"))
               for state in group.groups_of("leakage_power")]
    pins = [read_pin(group, pin) for pin in group.groups_of("pin")]
    return model.Cell(group.name, group.number("area"), pins, leakage)


def read_library(path):
    root = parse(Path(path).read_text())
    if root.kind != "library":
        raise LibertyError(f"{path}: top group is {root.kind}, not library")
    conditions = root.child("operating_conditions", root.name)
    cells = [read_cell(group) for group in root.groups_of("cell")]
    return model.Library(root.name, conditions.attribute("process_corner", ""),
                         root.number("nom_voltage"), root.number("nom_temperature"), cells)
