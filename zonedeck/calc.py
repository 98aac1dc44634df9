import math
from itertools import accumulate
from numbers import Integral

# Keep 0.69 rather than ln 2: the hand estimates and rule d use the two-digit value, and
# math.log(2) would move the 16-stage chain from 938 ps to 943 ps.
ELMORE_FACTOR = 0.69


# ARGUMENT CHECKS

def _stage_count(name, value):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
        raise ValueError(f"{name} must be an integer of at least 1, got {value!r}")
    return int(value)


def _not_negative(name, value):
    if not value >= 0:
        raise ValueError(f"{name} must be zero or more, got {value!r}")


def _positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be above zero, got {value!r}")


def _body_parameters(gamma, two_phi_f):
    _not_negative("gamma", gamma)
    _positive("two_phi_f", two_phi_f)


# THRESHOLD AND PASSED LEVEL
# Voltages in V, gamma in V^0.5.

def threshold(vsb, vt0, gamma, two_phi_f):
    _body_parameters(gamma, two_phi_f)
    if vsb < -two_phi_f:
        raise ValueError(f"vsb must be at least -two_phi_f ({-two_phi_f!r}), got {vsb!r}")

    return vt0 + gamma * (math.sqrt(two_phi_f + vsb) - math.sqrt(two_phi_f))


def pass_voh(vdd, vt0, gamma, two_phi_f):
    _positive("vdd", vdd)
    _body_parameters(gamma, two_phi_f)
    if vt0 >= vdd:
        raise ValueError(f"vt0 must be below vdd ({vdd!r}) for a positive output level, "
                         f"got {vt0!r}")

    # With s = sqrt(two_phi_f + vout), vout = vdd - VT(vout) is a quadratic in s. The threshold
    # rises with vout, so the positive root is the only fixed point.
    constant = vdd - vt0 + two_phi_f + gamma * math.sqrt(two_phi_f)
    root = (-gamma + math.sqrt(gamma * gamma + 4 * constant)) / 2
    return root * root - two_phi_f


# CHAIN DELAY
# R in kohm and C in fF give ps; rc and t_buf share one time unit.

def elmore(resistances, capacitances):
    resistances = list(resistances)
    capacitances = list(capacitances)
    if not resistances:
        raise ValueError("resistances must not be empty")
    if len(resistances) != len(capacitances):
        raise ValueError(f"resistances and capacitances must be of equal length, "
                         f"got {len(resistances)} and {len(capacitances)}")
    for k, (resistance, capacitance) in enumerate(zip(resistances, capacitances)):
        _not_negative(f"resistances[{k}]", resistance)
        _not_negative(f"capacitances[{k}]", capacitance)

    upstream = accumulate(resistances)
    return ELMORE_FACTOR * sum(c * r for c, r in zip(capacitances, upstream))


def elmore_chain(n, rc):
    n = _stage_count("n", n)
    _not_negative("rc", rc)

    return ELMORE_FACTOR * rc * n * (n + 1) / 2


def buffered_chain(n, m, rc, t_buf):
    n = _stage_count("n", n)
    if isinstance(m, bool) or not isinstance(m, Integral) or not 1 <= m <= n:
        raise ValueError(f"m must be an integer from 1 to n ({n}), got {m!r}")
    _not_negative("rc", rc)
    _not_negative("t_buf", t_buf)

    # n/m stays real, as in the hand estimate, so an m that does not divide n is charged a
    # fraction of a section rather than a whole one.
    sections = n / m
    return sections * elmore_chain(int(m), rc) + (sections - 1) * t_buf


def m_opt(rc, t_buf):
    _positive("rc", rc)
    _not_negative("t_buf", t_buf)

    return math.sqrt(t_buf / (ELMORE_FACTOR / 2 * rc))


def n_max(m_opt):
    _not_negative("m_opt", m_opt)

    return math.floor(1.5 * m_opt)


# OUTPUT-NODE CAPACITANCE
# fF; each pMOS of a transmission gate is taken equal to its nMOS.

def pass_and_output_cap(c_diffusion, c_load, transmission_gate=False):
    _not_negative("c_diffusion", c_diffusion)
    _not_negative("c_load", c_load)

    devices = 4 if transmission_gate else 2
    return devices * c_diffusion + c_load
