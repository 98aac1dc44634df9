from dataclasses import dataclass, field
from itertools import combinations

import networkx as nx

from zonedeck.netlist import BadInput
from zonedeck.rules import device_order

SUPPLY_NAMES = {"VDD": 1, "VPWR": 1, "VCC": 1, "VSS": 0, "VGND": 0, "GND": 0, "0": 0}
CUT_SEARCH = 4  # largest cut set tried exhaustively; beyond it a greedy cut


@dataclass(frozen=True)
class Edge:
    """One MOS channel of the switch graph, with its terminals in a fixed order."""
    name: str
    kind: str
    gate: str
    ends: tuple
    w: float
    l: float
    weak: bool
    always_on: bool


@dataclass
class Group:
    """A channel-connected group: nets joined by channels, sources excluded."""
    nets: list
    edges: list
    reads: list = field(default_factory=list)


class SwitchGraph:
    def __init__(self, cell, ports, declarations=None):
        self.cell = cell.name
        self.ports = ports
        self.declarations = declarations or Declarations()
        self.graph = nx.MultiGraph()

        self.supplies = {net: level for net, level in ports.supplies.items()}
        for net in cell.nets:
            level = SUPPLY_NAMES.get(net.upper())
            if level is not None:
                self.supplies.setdefault(net, level)
        self.inputs = [net for net in ports.inputs + ports.inouts if net not in self.supplies]
        self.outputs = list(ports.outputs)
        self.declarations.check(self.inputs, self.cell)

        self.graph.add_nodes_from(cell.nets)
        self.edges = [self._edge(channel) for channel in cell.channels]
        self._mark_keepers()
        for edge in self.edges:
            self.graph.add_edge(*edge.ends, key=edge.name, kind=edge.kind, gate=edge.gate,
                                w=edge.w, l=edge.l, weak=edge.weak)
        self.passive = list(cell.passive)

        self.gate_nets = {edge.gate for edge in self.edges}
        self._group()
        self._cut()

    # CHANNELS

    def _edge(self, channel):
        ends = tuple(sorted((channel.source, channel.drain)))
        always_on = channel.gate in ends
        return Edge(channel.name, channel.kind, channel.gate, ends, channel.w, channel.l,
                    weak=always_on, always_on=always_on)

    def is_source(self, net):
        return net in self.supplies or net in self.inputs

    def _inverter_output(self, output, input_net):
        """True when output is driven by a static inverter whose input is input_net."""
        rails = set()
        for edge in self.edges:
            if edge.gate != input_net or output not in edge.ends:
                continue
            other = edge.ends[1] if edge.ends[0] == output else edge.ends[0]
            level = self.supplies.get(other)
            if level == 1 and edge.kind == "p":
                rails.add(1)
            if level == 0 and edge.kind == "n":
                rails.add(0)
        return rails == {0, 1}

    def _mark_keepers(self):
        # A keeper is a rail device whose gate is its inverted drain net, on a drain that
        # something else drives too. The second condition keeps the forward inverter of a
        # cross-coupled pair strong.
        marked = []
        for edge in self.edges:
            marked.append(edge)
            if edge.always_on:
                continue
            rail = {"p": 1, "n": 0}[edge.kind]
            drains = [net for net in edge.ends if self.supplies.get(net) != rail]
            if len(drains) != 1 or drains[0] in self.supplies:
                continue
            drain = drains[0]
            if not self._inverter_output(edge.gate, drain):
                continue
            back = {other.name for other in self.edges if other.gate == edge.gate and drain in other.ends}
            driven_else = drain in self.inputs or any(
                drain in other.ends and other.name not in back for other in self.edges)
            if driven_else:
                marked[-1] = Edge(edge.name, edge.kind, edge.gate, edge.ends, edge.w, edge.l,
                                  weak=True, always_on=False)
        self.edges = marked

    # GROUPS

    def _group(self):
        union = nx.utils.UnionFind()
        for net in self.graph.nodes:
            if not self.is_source(net):
                union[net]
        for edge in self.edges:
            inner = [net for net in edge.ends if not self.is_source(net)]
            if len(inner) == 2:
                union.union(*inner)

        members = {}
        for net in union:
            members.setdefault(union[net], []).append(net)
        self.groups = []
        self.group_of = {}
        for nets in sorted((sorted(nets) for nets in members.values()), key=lambda nets: nets[0]):
            group = Group(nets=nets, edges=[])
            for net in nets:
                self.group_of[net] = len(self.groups)
            self.groups.append(group)
        for edge in self.edges:
            inner = [net for net in edge.ends if not self.is_source(net)]
            if inner:
                self.groups[self.group_of[inner[0]]].edges.append(edge)
        for group in self.groups:
            group.reads = sorted({edge.gate for edge in group.edges if not edge.always_on
                                  and not self.is_source(edge.gate)})

    def _dependencies(self, cuts):
        order = nx.DiGraph()
        order.add_nodes_from(range(len(self.groups)))
        for index, group in enumerate(self.groups):
            for net in group.reads:
                if net not in cuts:
                    order.add_edge(self.group_of[net], index)
        return order

    def _cut(self):
        """Smallest set of gate nets whose reads, taken as free values, leave no loop."""
        full = self._dependencies(set())
        looped = set()
        for component in nx.strongly_connected_components(full):
            if len(component) > 1 or any(full.has_edge(node, node) for node in component):
                looped |= component
        candidates = sorted({net for index in looped for net in self.groups[index].reads
                             if self.group_of[net] in looped})

        chosen = None
        for size in range(0, min(CUT_SEARCH, len(candidates)) + 1):
            for cuts in combinations(candidates, size):
                if nx.is_directed_acyclic_graph(self._dependencies(set(cuts))):
                    chosen = list(cuts)
                    break
            if chosen is not None:
                break
        if chosen is None:
            chosen = []
            while not nx.is_directed_acyclic_graph(self._dependencies(set(chosen))):
                graph = self._dependencies(set(chosen))
                cycle = nx.find_cycle(graph)
                reads = sorted(net for source, target in cycle for net in self.groups[target].reads
                               if self.group_of[net] == source and net not in chosen)
                chosen.append(reads[0])
        self.cuts = chosen
        self.order = list(nx.lexicographical_topological_sort(self._dependencies(set(chosen))))

    # ROLES

    @property
    def variables(self):
        return self.inputs + self.cuts

    def judged_nets(self):
        """Nets that rule b judges: gate nets and output ports that are no source."""
        return sorted(net for net in set(self.gate_nets) | set(self.outputs)
                      if net in self.group_of)

    def stack_nets(self):
        return sorted(net for net in self.group_of
                      if net not in self.gate_nets and net not in self.outputs)

    def channels_on(self, net):
        return sorted((edge.name for edge in self.edges if net in edge.ends), key=device_order)


# PORT DECLARATIONS

@dataclass
class Declarations:
    complementary: list = field(default_factory=list)
    one_hot: list = field(default_factory=list)

    def check(self, inputs, cell):
        for group in self.complementary + self.one_hot:
            missing = [net for net in group if net not in inputs]
            if missing:
                raise BadInput(f"{cell}: declared port {', '.join(missing)} is no input of the cell")
        for pair in self.complementary:
            if len(pair) != 2:
                raise BadInput(f"{cell}: a complementary declaration needs two ports, got {pair}")
        for group in self.one_hot:
            if len(group) < 2:
                raise BadInput(f"{cell}: a one-hot declaration needs two ports at least, got {group}")

    def allows(self, values):
        for first, second in self.complementary:
            if values[first] == values[second]:
                return False
        for group in self.one_hot:
            if sum(values[net] for net in group) != 1:
                return False
        return True

    def describe(self):
        parts = [f"complementary {a} {b}" for a, b in self.complementary]
        parts += ["one-hot " + " ".join(group) for group in self.one_hot]
        return "; ".join(parts) if parts else "none"
