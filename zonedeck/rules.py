import re
from dataclasses import dataclass, field

ZERO, ONE, FLOAT, UNKNOWN = 0, 1, 2, 3
LEVEL_NAMES = {ZERO: "0", ONE: "1", FLOAT: "Z", UNKNOWN: "X"}


@dataclass(frozen=True)
class Check:
    """One structural candidate and the condition under which a judged state flags it.

    test is 'degraded' (net at the level of its kind, 'high' or 'low', with no full-swing
    path to a source at that level), 'float' (net at Z and, where listed, the three-state
    condition false), 'contention' (strong against strong), 'not_complementary' (the two
    gate nets are not at opposite levels) or 'always_complementary' (flagged when no
    judged state breaks the complement)."""
    rule: str
    kind: str
    net: str
    devices: tuple
    test: str
    nets: tuple = ()
    three_state: object = None

    @property
    def key(self):
        return (self.rule, self.kind, self.net, self.devices)


@dataclass
class Finding:
    rule: str
    kind: str
    cell: str
    net: str
    devices: tuple
    vector: str

    @property
    def key(self):
        return (self.rule, self.kind, self.cell, self.net, " ".join(self.devices))

    def line(self):
        return "\t".join([f"{self.rule}.{self.kind}", self.cell, self.net, " ".join(self.devices),
                          self.vector or "-"])


@dataclass
class Verdict:
    cell: str
    engine: str
    variables: int
    cuts: list
    findings: list = field(default_factory=list)
    floating_stack_nets: int = 0
    undecided: str = ""
    passive: list = field(default_factory=list)
    declarations: str = "none"
    rlimit_used: int = 0
    capacitors: int = 0  # unmodelled capacitors, left out of the switch graph
    directions: str = ""  # where the pin directions came from
    three_state: str = ""  # where the three-state functions came from, or why there are none


def device_order(name):
    """Sort key that puts M$2 before M$10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# CANDIDATES

def checks(graph):
    """Every rule a, b and c candidate of a switch graph, in a fixed order."""
    found = []

    # RULE A
    for net in graph.judged_nets():
        for kind in ("high", "low"):
            found.append(Check("a", kind, net, tuple(graph.channels_on(net)), "degraded", (net,)))

    # RULE B
    for net in graph.judged_nets():
        found.append(Check("b", "float", net, tuple(graph.channels_on(net)), "float", (net,),
                           graph.ports.three_state.get(net)))
    for net in sorted(graph.group_of):
        found.append(Check("b", "contention", net, tuple(graph.channels_on(net)), "contention", (net,)))

    # RULE C, PARALLEL PAIRS
    pairs = {}
    for edge in graph.edges:
        if edge.always_on or len(set(edge.ends)) != 2:
            continue
        if any(net in graph.supplies for net in edge.ends):
            continue
        pairs.setdefault(edge.ends, []).append(edge)
    for ends, edges in sorted(pairs.items()):
        n_gates = sorted({edge.gate for edge in edges if edge.kind == "n"})
        p_gates = sorted({edge.gate for edge in edges if edge.kind == "p"})
        for n_gate in n_gates:
            for p_gate in p_gates:
                devices = sorted((edge.name for edge in edges
                                  if (edge.kind, edge.gate) in (("n", n_gate), ("p", p_gate))), key=device_order)
                found.append(Check("c", "parallel", "|".join(ends), tuple(devices),
                                   "not_complementary", (n_gate, p_gate)))

    # RULE C, A PAIR DRAWN IN SERIES
    ports = set(graph.inputs) | set(graph.outputs) | set(graph.supplies)
    for net in sorted(graph.group_of):
        if net in ports or net in graph.gate_nets:
            continue
        on_net = [edge for edge in graph.edges if net in edge.ends]
        if len(on_net) != 2 or {edge.kind for edge in on_net} != {"n", "p"}:
            continue
        if any(edge.always_on or edge.ends[0] == edge.ends[1] for edge in on_net):
            continue
        outer = [edge.ends[1] if edge.ends[0] == net else edge.ends[0] for edge in on_net]
        if any(other in graph.supplies for other in outer):
            continue
        n_edge = next(edge for edge in on_net if edge.kind == "n")
        p_edge = next(edge for edge in on_net if edge.kind == "p")
        found.append(Check("c", "series", net, tuple(sorted((edge.name for edge in on_net), key=device_order)),
                           "always_complementary", (n_edge.gate, p_edge.gate)))
    return found


def stack_checks(graph):
    return [Check("b", "stack", net, tuple(graph.channels_on(net)), "float", (net,))
            for net in graph.stack_nets()]

