from dataclasses import dataclass, field

# Units follow the kit's Liberty: ns, pF, pJ for internal energy, pW for leakage.


@dataclass
class Table:
    index_1: list  # input transition (ns)
    index_2: list  # output load (pF)
    values: list  # values[i][j] at index_1[i], index_2[j]


@dataclass
class Arc:
    related_pin: str
    sense: str  # positive_unate, negative_unate or non_unate
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table
    rise_power: Table  # internal energy per output rise
    fall_power: Table  # internal energy per output fall
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str  # input or output
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    max_transition: float = 0.0
    function: str = ""
    max_capacitance: float = 0.0
    arcs: list = field(default_factory=list)


@dataclass
class Leakage:
    when: str
    value: float


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    leakage: list

    @property
    def cell_leakage_power(self):
        return sum(state.value for state in self.leakage) / len(self.leakage)


@dataclass
class Library:
    name: str
    process: str
    voltage: float
    temperature: float
    cells: list
