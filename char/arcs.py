import itertools
from dataclasses import dataclass


@dataclass(frozen=True)
class Candidate:
    """One way to make the output edge: a side state and the input edge that flips the output."""
    pin: str
    output: str
    state: tuple  # (name, level) of every other input, in pin order
    input_rise: bool
    output_rise: bool

    @property
    def label(self):
        side = " ".join(f"{name}={level}" for name, level in self.state)
        return f"{self.pin} {'rise' if self.input_rise else 'fall'} ({side or 'no side inputs'})"


@dataclass
class ArcPlan:
    pin: str
    output: str
    sense: str
    rise: list  # candidates for the output rise
    fall: list  # candidates for the output fall


def plan(inputs, output, function):
    """Every arc from an input to the output, with the side states under which it switches."""
    arcs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        rise, fall, senses = [], [], set()
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = tuple(zip(others, levels))
            low = function.evaluate({**dict(state), pin: 0})
            high = function.evaluate({**dict(state), pin: 1})
            if low == high:
                continue
            senses.add("positive" if high else "negative")
            up = Candidate(pin, output, state, True, bool(high))
            down = Candidate(pin, output, state, False, bool(low))
            for candidate in (up, down):
                (rise if candidate.output_rise else fall).append(candidate)
        if not senses:
            continue
        sense = f"{senses.pop()}_unate" if len(senses) == 1 else "non_unate"
        arcs.append(ArcPlan(pin, output, sense, rise, fall))
    return arcs


def slowest(candidates, delays):
    """The candidate with the longest delay. Equal delays go to the first in a fixed order, never the given one."""
    if len(candidates) != len(delays):
        raise ValueError("one delay is needed for every candidate")
    if not candidates:
        raise ValueError("no candidates to compare")
    ranked = sorted(zip(candidates, delays), key=lambda pair: (-pair[1], pair[0].state, pair[0].input_rise))
    return ranked[0][0]
