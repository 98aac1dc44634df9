import math
from dataclasses import dataclass

import numpy as np

from char.bench import INTEGRATOR_LEAK

LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8  # slew 20-80 %, delay at 50 %
SETTLED = 0.02  # share of VDD from the final rail at the window's end
LEAST_EDGE_STEPS = 10  # least number of time steps over the output's 20-80 %
TAIL_CHARGE = 0.1e-15  # C: what the supply current above leakage at the window's end may carry in one
# output time constant (the 20-80 % transition over ln 4, that of a single RC)
FEMTO = 1e-15


class MeasureError(Exception):
    pass


@dataclass
class Edge:
    delay: float
    slew: float
    input_charge: float  # drawn from the input source over the window
    supply_energy: float  # from VDD, leakage taken out
    step: float  # largest time step over the output's 20-80 %
    end_current: float  # drawn from VDD at the window's end (A)
    leakage: float  # drawn from VDD at the operating point after the edge (A)

    @property
    def resolved(self):
        """Whether the output edge holds enough time steps for its crossings to be interpolated."""
        return bool(self.step <= self.slew / LEAST_EDGE_STEPS)

    @property
    def at_leakage(self):
        """Whether the supply current is back at the leakage after the edge when the window ends."""
        return bool(abs(self.end_current - self.leakage) * self.slew / math.log(4) <= TAIL_CHARGE)


def crossing(time, values, level, rising, name="signal"):
    """Time of the last crossing of level in the given direction, linearly interpolated."""
    if rising:
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if hits.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"{name} never crossed {level:.4g} V {sense} in the window")
    k = hits[-1]
    share = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + share * (time[k + 1] - time[k])


def drawn(time, charge, bounds):
    """Charge (C) that flowed into one of ngspice's integrators between each two bounds, from its voltage
    in fC.

    Its 1 fF holds what came in less what its 1 Tohm carried off, and that loss is v/R: at the operating
    point the node sits at the DC current times 1 Tohm, so without it the leakage would not be counted."""
    carried = np.concatenate([[0.0], np.cumsum(np.diff(time) * (charge[1:] + charge[:-1]) / 2)])
    held = np.interp(bounds, time, charge) * FEMTO
    lost = np.interp(bounds, time, carried) / INTEGRATOR_LEAK
    return [float(held[k + 1] - held[k] + lost[k + 1] - lost[k]) for k in range(len(bounds) - 1)]


def edge(waves, input_node, output_node, vdd, input_rise, output_rise, leakage_after):
    """Delay, slew, input charge and supply energy of one input edge and the output edge it causes.

    The waves hold the supply's branch current i(vvdd) and ngspice's charge integrators v(q_vdd) and
    v(q_INPUT), in fC."""
    time = waves["time"]
    vin, vout = waves[f"v({input_node})"], waves[f"v({output_node})"]

    input_mid = crossing(time, vin, MIDDLE * vdd, input_rise, f"input {input_node}")
    output_mid = crossing(time, vout, MIDDLE * vdd, output_rise, f"output {output_node}")
    first, second = (LOWER, UPPER) if output_rise else (UPPER, LOWER)
    start = crossing(time, vout, first * vdd, output_rise, f"output {output_node}")
    end = crossing(time, vout, second * vdd, output_rise, f"output {output_node}")
    slew = end - start
    around = time[max(np.searchsorted(time, start, "right") - 1, 0):np.searchsorted(time, end, "left") + 1]

    target = vdd if output_rise else 0.0
    if abs(vout[-1] - target) > SETTLED * vdd:
        raise MeasureError(f"output {output_node} had not settled at the window's end "
                           f"({vout[-1]:.4g} V against {target:g} V)")

    # A source's branch current is positive into its plus node, so a supply that delivers is negative.
    # The charges come from ngspice's integrators, in fC. Leakage is the operating point's before the
    # input's 50 % point and the operating point's after the edge from there on.
    supply_current = -waves["i(vvdd)"]
    leakage = supply_current[0] * (input_mid - time[0]) + leakage_after * (time[-1] - input_mid)
    supply_charge, = drawn(time, waves["v(q_vdd)"], [time[0], time[-1]])
    # The input's charge is what its integrator gained: its DC current before the edge, which the 1 Tohm
    # carries off, is no part of the pin's capacitance.
    input_charge = (waves[f"v(q_{input_node})"][-1] - waves[f"v(q_{input_node})"][0]) * FEMTO
    return Edge(output_mid - input_mid, slew, input_charge, vdd * (supply_charge - leakage),
                float(np.max(np.diff(around))), float(supply_current[-1]), leakage_after)
