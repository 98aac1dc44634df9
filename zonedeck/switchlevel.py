from collections import deque
from itertools import product

from zonedeck import rules
from zonedeck.ports import evaluate
from zonedeck.rules import FLOAT, ONE, UNKNOWN, ZERO, Finding, Verdict

BOUND = 10  # free variables (inputs and cut nets) enumerated exhaustively

ON, OFF, EITHER = "on", "off", "either"


class State:
    """Net values of one input vector and one consistent set of cut values."""

    def __init__(self, graph, inputs, cuts):
        self.graph = graph
        self.inputs = inputs
        self.cuts = cuts
        self.values = {}
        self.contention = set()
        self.full = {ZERO: set(), ONE: set()}

    def read(self, net):
        """The level a gate on this net sees."""
        if net in self.graph.supplies:
            return self.graph.supplies[net]
        if net in self.inputs:
            return ONE if self.inputs[net] else ZERO
        if net in self.cuts:
            return ONE if self.cuts[net] else ZERO
        return self.values.get(net, FLOAT)

    def value(self, net):
        if net in self.graph.supplies or net in self.inputs:
            return self.read(net)
        return self.values.get(net, FLOAT)

    def vector(self):
        text = " ".join(f"{net}={int(value)}" for net, value in self.inputs.items())
        if self.cuts:
            text += " [" + " ".join(f"{net}={int(value)}" for net, value in self.cuts.items()) + "]"
        return text


# ONE GROUP

def conduction(edge, state):
    if edge.always_on:
        return ON
    level = state.read(edge.gate)
    if level in (FLOAT, UNKNOWN):
        return EITHER
    return ON if (level == ONE) == (edge.kind == "n") else OFF


def reach(graph, group, state, passing, level, strong_only):
    """Nets of the group reached from sources at this level through passing channels."""
    seeds = set()
    adjacency = {}
    for edge in group.edges:
        if edge not in passing or (strong_only and edge.weak):
            continue
        first, second = edge.ends
        adjacency.setdefault(first, []).append(second)
        adjacency.setdefault(second, []).append(first)
        for net in edge.ends:
            if graph.is_source(net) and state.value(net) == level:
                seeds.add(net)

    reached = set()
    queue = deque(seeds)
    while queue:
        net = queue.popleft()
        for other in adjacency.get(net, ()):
            if graph.is_source(other) or other in reached:
                continue
            reached.add(other)
            queue.append(other)
    return reached


def resolve(strong_one, strong_zero, any_one, any_zero):
    """Level of a net and whether it is a fight."""
    if strong_one and strong_zero:
        return UNKNOWN, True
    if strong_one:
        return ONE, False
    if strong_zero:
        return ZERO, False
    if any_one and any_zero:
        return UNKNOWN, True
    if any_one:
        return ONE, False
    if any_zero:
        return ZERO, False
    return FLOAT, False


def full_swing(graph, group, state, passing):
    """Nets reached at 1 over pMOS channels alone and at 0 over nMOS channels alone."""
    return {level: reach(graph, group, state, {edge for edge in passing if edge.kind == kind}, level, False)
            for level, kind in ((ONE, "p"), (ZERO, "n"))}


def evaluate_group(graph, group, state):
    states = {edge: conduction(edge, state) for edge in group.edges}
    on = {edge for edge, mode in states.items() if mode == ON}
    for level, nets in full_swing(graph, group, state, on).items():
        state.full[level] |= nets
    results = []
    for passing_states in ((ON,), (ON, EITHER)):
        passing = {edge for edge, mode in states.items() if mode in passing_states}
        strong = {level: reach(graph, group, state, passing, level, True) for level in (ZERO, ONE)}
        weak = {level: reach(graph, group, state, passing, level, False) for level in (ZERO, ONE)}
        results.append({net: resolve(net in strong[ONE], net in strong[ZERO], net in weak[ONE], net in weak[ZERO])
                        for net in group.nets})
    low, high = results
    for net in group.nets:
        level, fight = low[net]
        state.values[net] = level if level == high[net][0] else UNKNOWN
        if fight:
            state.contention.add(net)


def evaluate_state(graph, inputs, cuts):
    state = State(graph, inputs, cuts)
    for index in graph.order:
        evaluate_group(graph, graph.groups[index], state)
    return state


def consistent(state):
    """A cut value counts where the loop gives it back, or leaves the net to hold it."""
    for net, assumed in state.cuts.items():
        level = state.values.get(net, FLOAT)
        if level != FLOAT and level != (ONE if assumed else ZERO):
            return False
    return True


# JUDGING ONE STATE

def complementary(first, second):
    return {first, second} == {ZERO, ONE}


def flags(check, state):
    """Whether one judged state flags a check; prove.Model.flag is the same test in z3."""
    if check.test == "degraded":
        level = ONE if check.kind == "high" else ZERO
        return state.value(check.net) == level and check.net not in state.full[level]
    if check.test == "float":
        if state.value(check.net) != FLOAT:
            return False
        return check.three_state is None or not evaluate(check.three_state, state.inputs)
    if check.test == "contention":
        return check.net in state.contention
    first, second = (state.read(net) for net in check.nets)
    return not complementary(first, second)


# ENUMERATION

def states_of(graph):
    """Every consistent state of every declared input vector, and the first undecided vector."""
    judged, undecided = [], ""
    for levels in product((False, True), repeat=len(graph.inputs)):
        inputs = dict(zip(graph.inputs, levels))
        if not graph.declarations.allows(inputs):
            continue
        found = []
        for cut_levels in product((False, True), repeat=len(graph.cuts)):
            state = evaluate_state(graph, inputs, dict(zip(graph.cuts, cut_levels)))
            if consistent(state):
                found.append(state)
        if not found and not undecided:
            undecided = State(graph, inputs, {}).vector()
        judged.extend(found)
    return judged, undecided


def judge(graph):
    verdict = Verdict(graph.cell, "enumeration", len(graph.variables), list(graph.cuts),
                      passive=list(graph.passive), declarations=graph.declarations.describe())
    if len(graph.variables) > BOUND:
        verdict.undecided = f"{len(graph.variables)} free variables, past the enumeration bound of {BOUND}"
        return verdict

    states, verdict.undecided = states_of(graph)
    if verdict.undecided:
        return verdict
    if not states:
        verdict.undecided = "no input vector meets the port declarations"
        return verdict

    for check in rules.checks(graph):
        flagging = [state for state in states if flags(check, state)]
        if check.test == "always_complementary":
            if not flagging:
                verdict.findings.append(Finding(check.rule, check.kind, graph.cell, check.net,
                                                check.devices, ""))
        elif flagging:
            verdict.findings.append(Finding(check.rule, check.kind, graph.cell, check.net,
                                            check.devices, flagging[0].vector()))
    verdict.floating_stack_nets = sum(
        1 for check in rules.stack_checks(graph)
        if any(flags(check, state) for state in states))
    return verdict
