from itertools import product

import z3

from zonedeck import rules
from zonedeck.netlist import BadInput
from zonedeck.rules import Finding, Verdict

RLIMIT = 1_000_000  # z3 resource count a query may spend


class Undecided(Exception):
    pass


class Level:
    """A net level as two flags: drives to 1 and drives to 0 (Z is neither, X is both)."""

    def __init__(self, one, zero):
        self.one = one
        self.zero = zero

    @classmethod
    def constant(cls, level):
        return cls(z3.BoolVal(level == 1), z3.BoolVal(level == 0))

    @classmethod
    def variable(cls, flag):
        return cls(flag, z3.Not(flag))

    def is_one(self):
        return z3.And(self.one, z3.Not(self.zero))

    def is_zero(self):
        return z3.And(self.zero, z3.Not(self.one))

    def is_float(self):
        return z3.And(z3.Not(self.one), z3.Not(self.zero))


def expression(tree, variables):
    """A Liberty function tree as a z3 formula over the input flags."""
    kind = tree[0]
    if kind == "var":
        if tree[1] not in variables:
            raise BadInput(f"three-state condition names {tree[1]}, which is no input of the cell")
        return variables[tree[1]]
    if kind == "const":
        return z3.BoolVal(bool(tree[1]))
    if kind == "not":
        return z3.Not(expression(tree[1], variables))
    if kind == "and":
        return z3.And([expression(part, variables) for part in tree[1]])
    if kind == "or":
        return z3.Or([expression(part, variables) for part in tree[1]])
    if kind == "xor":
        first, second = (expression(part, variables) for part in tree[1])
        return z3.Xor(first, second)
    raise Undecided(f"unknown function node {kind}")


class Model:
    """The switch-level model of one cell as z3 formulas of its inputs and cut values."""

    def __init__(self, graph):
        self.graph = graph
        self.inputs = {net: z3.Bool(f"in:{net}") for net in graph.inputs}
        self.cuts = {net: z3.Bool(f"cut:{net}") for net in graph.cuts}
        self.levels = {}
        self.fights = {}
        self.full = {}
        for index in graph.order:
            self._group(graph.groups[index])

    def read(self, net):
        if net in self.graph.supplies:
            return Level.constant(self.graph.supplies[net])
        if net in self.inputs:
            return Level.variable(self.inputs[net])
        if net in self.cuts:
            return Level.variable(self.cuts[net])
        return self.levels[net]

    def value(self, net):
        if net in self.graph.supplies or net in self.inputs:
            return self.read(net)
        return self.levels[net]

    # PATHS

    def _paths(self, group, start):
        """Every simple channel path from a net of the group to a source, as (source, edges)."""
        adjacency = {}
        for edge in group.edges:
            if edge.ends[0] == edge.ends[1]:
                continue
            for here, there in (edge.ends, edge.ends[::-1]):
                adjacency.setdefault(here, []).append((edge, there))
        found = []

        def walk(net, visited, path):
            for edge, other in adjacency.get(net, ()):
                if self.graph.is_source(other):
                    found.append((other, path + [edge]))
                elif other not in visited:
                    walk(other, visited | {other}, path + [edge])

        walk(start, {start}, [])
        return found

    def _conducts(self, edge, high):
        if edge.always_on:
            return z3.BoolVal(True)
        gate = self.read(edge.gate)
        on = gate.is_one() if edge.kind == "n" else gate.is_zero()
        if not high:
            return on
        off = gate.is_zero() if edge.kind == "n" else gate.is_one()
        return z3.Not(off)

    def _group(self, group):
        conducts = {(edge.name, high): self._conducts(edge, high) for edge in group.edges for high in (False, True)}
        for net in group.nets:
            paths = self._paths(group, net)
            modes = []
            for high in (False, True):
                reached = {}
                for level in (0, 1):
                    for strong_only in (True, False):
                        terms = []
                        for source, edges in paths:
                            if strong_only and any(edge.weak for edge in edges):
                                continue
                            source_level = self.value(source)
                            at_level = source_level.is_one() if level == 1 else source_level.is_zero()
                            terms.append(z3.And([at_level] + [conducts[(edge.name, high)] for edge in edges]))
                        reached[(level, strong_only)] = z3.Or(terms) if terms else z3.BoolVal(False)
                modes.append(self._resolve(reached[(1, True)], reached[(0, True)],
                                           reached[(1, False)], reached[(0, False)]))
            (low_one, low_zero, fight), (high_one, high_zero, _) = modes
            same = z3.And(low_one == high_one, low_zero == high_zero)
            self.levels[net] = Level(z3.simplify(z3.Or(low_one, z3.Not(same))),
                                     z3.simplify(z3.Or(low_zero, z3.Not(same))))
            self.fights[net] = z3.simplify(fight)
            self.full[net] = {level: self._full_swing(paths, conducts, level) for level in (0, 1)}

    def _full_swing(self, paths, conducts, level):
        """The net reaches a source at this level over pMOS channels alone (1) or nMOS alone (0)."""
        kind = "p" if level == 1 else "n"
        terms = []
        for source, edges in paths:
            if any(edge.kind != kind for edge in edges):
                continue
            source_level = self.value(source)
            at_level = source_level.is_one() if level == 1 else source_level.is_zero()
            terms.append(z3.And([at_level] + [conducts[(edge.name, False)] for edge in edges]))
        return z3.simplify(z3.Or(terms)) if terms else z3.BoolVal(False)

    @staticmethod
    def _resolve(strong_one, strong_zero, any_one, any_zero):
        no_strong = z3.And(z3.Not(strong_one), z3.Not(strong_zero))
        fight = z3.Or(z3.And(strong_one, strong_zero), z3.And(no_strong, any_one, any_zero))
        one = z3.Or(strong_one, z3.And(no_strong, any_one))
        zero = z3.Or(strong_zero, z3.And(no_strong, any_zero))
        return one, zero, fight

    # STATES

    def consistent(self):
        terms = []
        for net, assumed in self.cuts.items():
            level = self.levels[net]
            terms.append(z3.Or(level.is_float(), z3.And(level.is_one(), assumed),
                               z3.And(level.is_zero(), z3.Not(assumed))))
        return z3.And(terms) if terms else z3.BoolVal(True)

    def declared(self):
        terms = []
        for first, second in self.graph.declarations.complementary:
            terms.append(self.inputs[first] != self.inputs[second])
        for group in self.graph.declarations.one_hot:
            terms.append(z3.PbEq([(self.inputs[net], 1) for net in group], 1))
        return z3.And(terms) if terms else z3.BoolVal(True)

    def flag(self, check):
        if check.test == "degraded":
            level = self.value(check.net)
            if check.kind == "high":
                return z3.And(level.is_one(), z3.Not(self.full[check.net][1]))
            return z3.And(level.is_zero(), z3.Not(self.full[check.net][0]))
        if check.test == "float":
            floating = self.value(check.net).is_float()
            if check.three_state is None:
                return floating
            return z3.And(floating, z3.Not(expression(check.three_state, self.inputs)))
        if check.test == "contention":
            return self.fights[check.net]
        first, second = (self.read(net) for net in check.nets)
        complement = z3.Or(z3.And(first.is_one(), second.is_zero()), z3.And(first.is_zero(), second.is_one()))
        return z3.Not(complement)


# QUERIES

class Solver:
    """Fresh z3 solver a query, each under the same resource count; keeps the most spent.

    z3 applies rlimit to each check but reports the context's running count, so a
    query's spending is the difference from the count after the query before it."""

    def __init__(self, rlimit):
        self.rlimit = rlimit
        self.most = 0
        self.count = self._count(z3.Solver())

    @staticmethod
    def _count(solver):
        solver.check()
        statistics = solver.statistics()
        return int(statistics.get_key_value("rlimit count")) if "rlimit count" in statistics.keys() else 0

    def __call__(self, constraints):
        solver = z3.Solver()
        solver.set("rlimit", self.rlimit)
        solver.add(*constraints)
        answer = solver.check()
        statistics = solver.statistics()
        if "rlimit count" in statistics.keys():
            count = int(statistics.get_key_value("rlimit count"))
            self.most = max(self.most, count - self.count)
            self.count = count
        if answer == z3.unknown:
            raise Undecided(f"z3 gave unknown ({solver.reason_unknown()}) within rlimit {self.rlimit}")
        return solver.model() if answer == z3.sat else None


def vector(model, solution):
    def level(flag):
        return int(z3.is_true(solution.eval(flag, model_completion=True)))
    text = " ".join(f"{net}={level(flag)}" for net, flag in model.inputs.items())
    if model.cuts:
        text += " [" + " ".join(f"{net}={level(flag)}" for net, flag in model.cuts.items()) + "]"
    return text


def undecided_vector(model, solve):
    """A declared input vector that no set of cut values makes consistent, or ''."""
    if not model.cuts:
        return ""
    names = list(model.cuts)
    blocked = []
    for levels in product((False, True), repeat=len(names)):
        pairs = [(model.cuts[net], z3.BoolVal(level)) for net, level in zip(names, levels)]
        blocked.append(z3.Not(z3.substitute(model.consistent(), *pairs)))
    solution = solve([model.declared()] + blocked)
    if solution is None:
        return ""
    return " ".join(f"{net}={int(z3.is_true(solution.eval(flag, model_completion=True)))}"
                    for net, flag in model.inputs.items())


def judge(graph, rlimit=RLIMIT):
    """Rule a, b and c verdict of one cell, or Undecided when z3 cannot settle a query."""
    verdict = Verdict(graph.cell, "z3", len(graph.variables), list(graph.cuts),
                      passive=list(graph.passive), declarations=graph.declarations.describe())
    model = Model(graph)
    base = [model.declared(), model.consistent()]
    solve = Solver(rlimit)

    verdict.undecided = undecided_vector(model, solve)
    if verdict.undecided:
        return verdict
    if solve(base) is None:
        verdict.undecided = "no input vector meets the port declarations"
        return verdict

    for check in rules.checks(graph):
        solution = solve(base + [model.flag(check)])
        if check.test == "always_complementary":
            if solution is None:
                verdict.findings.append(Finding(check.rule, check.kind, graph.cell, check.net, check.devices, ""))
        elif solution is not None:
            verdict.findings.append(Finding(check.rule, check.kind, graph.cell, check.net, check.devices,
                                            vector(model, solution)))
    verdict.floating_stack_nets = sum(
        1 for check in rules.stack_checks(graph) if solve(base + [model.flag(check)]) is not None)
    verdict.rlimit_used = solve.most
    return verdict
