import pytest

from zonedeck import calc

VDD = 2.5
VT0 = 0.4
GAMMA = 0.4
TWO_PHI_F = 0.6

RC = 10.0
T_BUF = 50.0
STAGES = 16


# WORKED EXAMPLES
# Formulas only, against the figures printed in "Pass-transistor logic and transmission gates".

# Levels passed by nMOS and pMOS

def test_pass_voh_of_the_example():
    voh = calc.pass_voh(VDD, VT0, GAMMA, TWO_PHI_F)

    assert round(voh, 2) == 1.79
    assert round(calc.threshold(voh, VT0, GAMMA, TWO_PHI_F), 2) == 0.71


def test_pass_voh_is_a_fixed_point():
    voh = calc.pass_voh(VDD, VT0, GAMMA, TWO_PHI_F)

    assert voh == pytest.approx(VDD - calc.threshold(voh, VT0, GAMMA, TWO_PHI_F), abs=1e-12)


def test_threshold_without_body_bias_is_vt0():
    assert calc.threshold(0.0, VT0, GAMMA, TWO_PHI_F) == pytest.approx(VT0)


# Transmission gate

def test_output_cap_of_the_pass_and():
    assert calc.pass_and_output_cap(1.0, 5.0) == pytest.approx(7.0)


def test_output_cap_of_the_transmission_gate_and():
    assert calc.pass_and_output_cap(1.0, 5.0, transmission_gate=True) == pytest.approx(9.0)


# Delay of a pass-transistor chain

def test_unbuffered_chain():
    assert round(calc.elmore_chain(STAGES, RC)) == 938


@pytest.mark.parametrize("m, delay_ps", [(2, 516), (3, 437), (4, 426), (6, 470)])
def test_buffered_chain(m, delay_ps):
    assert round(calc.buffered_chain(STAGES, m, RC, T_BUF)) == delay_ps


def test_one_section_has_no_buffer():
    unbuffered = calc.elmore_chain(STAGES, RC)

    assert calc.buffered_chain(STAGES, STAGES, RC, T_BUF) == pytest.approx(unbuffered)


def test_m_opt_of_the_example():
    assert round(calc.m_opt(RC, T_BUF), 1) == 3.8


# ELMORE SUM

def test_equal_stages_match_the_chain_formula():
    resistances = [5.0] * STAGES
    capacitances = [2.0] * STAGES

    assert calc.elmore(resistances, capacitances) == pytest.approx(calc.elmore_chain(STAGES, RC))


@pytest.mark.parametrize("capacitances, by_hand", [
    ([1.0, 3.0], 0.69 * (1.0 * 1.0 + 3.0 * (1.0 + 2.0))),
    ([3.0, 1.0], 0.69 * (3.0 * 1.0 + 1.0 * (1.0 + 2.0))),
])
def test_each_node_sees_the_resistance_upstream(capacitances, by_hand):
    assert calc.elmore([1.0, 2.0], capacitances) == pytest.approx(by_hand)


# CHAIN-LENGTH LIMIT

@pytest.mark.parametrize("m_opt, limit", [
    (2.666, 3),
    (2.667, 4),
    (3.333, 4),
    (3.334, 5),
])
def test_n_max_either_side_of_an_integer(m_opt, limit):
    assert calc.n_max(m_opt) == limit


# BAD ARGUMENTS

BODY = dict(gamma=GAMMA, two_phi_f=TWO_PHI_F)

BAD = [
    pytest.param(calc.elmore_chain, dict(n=0, rc=RC), "n", id="chain n=0"),
    pytest.param(calc.elmore_chain, dict(n=2.5, rc=RC), "n", id="chain n not integer"),
    pytest.param(calc.elmore_chain, dict(n=STAGES, rc=-1.0), "rc", id="chain rc<0"),
    pytest.param(calc.buffered_chain, dict(n=0, m=1, rc=RC, t_buf=T_BUF), "n", id="buffered n=0"),
    pytest.param(calc.buffered_chain, dict(n=STAGES, m=0, rc=RC, t_buf=T_BUF), "m", id="m=0"),
    pytest.param(calc.buffered_chain, dict(n=STAGES, m=STAGES + 1, rc=RC, t_buf=T_BUF), "m",
                 id="m=n+1"),
    pytest.param(calc.buffered_chain, dict(n=STAGES, m=4, rc=-1.0, t_buf=T_BUF), "rc",
                 id="buffered rc<0"),
    pytest.param(calc.buffered_chain, dict(n=STAGES, m=4, rc=RC, t_buf=-1.0), "t_buf",
                 id="buffered t_buf<0"),
    pytest.param(calc.m_opt, dict(rc=-1.0, t_buf=T_BUF), "rc", id="m_opt rc<0"),
    pytest.param(calc.m_opt, dict(rc=0.0, t_buf=T_BUF), "rc", id="m_opt rc=0"),
    pytest.param(calc.m_opt, dict(rc=RC, t_buf=-1.0), "t_buf", id="m_opt t_buf<0"),
    pytest.param(calc.n_max, dict(m_opt=-1.0), "m_opt", id="n_max m_opt<0"),
    pytest.param(calc.pass_voh, dict(vdd=VDD, vt0=VDD, **BODY), "vt0", id="vt0=vdd"),
    pytest.param(calc.pass_voh, dict(vdd=VDD, vt0=3.0, **BODY), "vt0", id="vt0>vdd"),
    pytest.param(calc.pass_voh, dict(vdd=0.0, vt0=VT0, **BODY), "vdd", id="vdd=0"),
    pytest.param(calc.pass_voh, dict(vdd=VDD, vt0=VT0, gamma=-0.1, two_phi_f=TWO_PHI_F), "gamma",
                 id="gamma<0"),
    pytest.param(calc.threshold, dict(vsb=0.0, vt0=VT0, gamma=GAMMA, two_phi_f=0.0), "two_phi_f",
                 id="two_phi_f=0"),
    pytest.param(calc.threshold, dict(vsb=-1.0, vt0=VT0, **BODY), "vsb", id="vsb<-two_phi_f"),
    pytest.param(calc.pass_and_output_cap, dict(c_diffusion=-1.0, c_load=5.0), "c_diffusion",
                 id="c_diffusion<0"),
    pytest.param(calc.pass_and_output_cap, dict(c_diffusion=1.0, c_load=-5.0), "c_load",
                 id="c_load<0"),
]


@pytest.mark.parametrize("function, arguments, name", BAD)
def test_bad_argument_is_named_with_its_value(function, arguments, name):
    with pytest.raises(ValueError) as error:
        function(**arguments)

    message = str(error.value)
    assert message.startswith(f"{name} ")
    assert repr(arguments[name]) in message


def test_negative_node_capacitance():
    with pytest.raises(ValueError, match=r"^capacitances\[1\] .*-1\.0"):
        calc.elmore([1.0, 2.0], [1.0, -1.0])


def test_empty_ladder():
    with pytest.raises(ValueError, match="^resistances must not be empty"):
        calc.elmore([], [])


def test_unequal_ladder_lengths():
    with pytest.raises(ValueError, match="equal length, got 2 and 1"):
        calc.elmore([1.0, 2.0], [1.0])
