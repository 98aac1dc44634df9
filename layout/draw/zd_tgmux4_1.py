from layout.draw.devices import (CONT, CONT_M1_END, GATE_ENDCAP, GATE_LENGTH, POLY_PAD, VIA, VIA_M1_END,
                                 VIA_M1_SIDE, Canvas, above, below, contact_ys, grid_up, tech)

SITES = 18

# STAGES
# Each two-input stage has straight select poly over both rows, so each of its two
# data nets has its nMOS at one outer column and its pMOS at the other. P (nMOS at
# the right) runs in Metal1 through a spare column beside the middle node and along
# the top of the pMOS row; Q (nMOS at the left) crosses the middle in Metal2. The
# left column's gap holds the poly contact of the gate beside it.
PITCH = 0.51  # contacted gate pitch, and outer columns of two diffusions
WIRE = tech.rule("M1.a")
SPARE = WIRE + tech.rule("M1.b")  # middle to spare column, a Metal1 line between two straps
SPARE_VIA = WIRE / 2 + tech.rule("M1.b") + VIA / 2 + VIA_M1_SIDE  # the same with a Via1 on the spare column
A01_GAP = 0.71  # n01's Via1 on the middle node keeps Mn.b from the S0 pin on track 1


def columns(c0, **steps):
    """Column centres from c0 on, each step the distance from the column before."""
    x, placed = c0, {"c0": round(c0, 4)}
    for name, step in steps.items():
        x += step
        placed[name] = round(x, 4)
    return placed


L1Y = columns(0.27, c1=A01_GAP, xv=SPARE, c2=SPARE)  # A0, A1 to n01
L1X = columns(L1Y["c2"] + PITCH, c1=PITCH, xv=SPARE, c2=SPARE)  # A2, A3 to n23
SEL = columns(L1X["c2"] + PITCH, sup=PITCH, c2=PITCH)  # select inverters
L2 = columns(SEL["c2"] + PITCH, xv=SPARE_VIA, c1=SPARE_VIA, c2=PITCH)  # n01, n23 to the tree node
OUT = columns(L2["c2"] + PITCH, sup=PITCH, c2=PITCH)  # inner and output inverters

# DEVICE ROWS (nMOS, pMOS)
N_ROW = (0.48, 1.22)
P_ROW_A01 = (2.32, 3.30)  # 0.98 um
P_ROW_A23 = (2.18, 3.30)  # 1.12 um
SEL_N0, SEL_N1 = (0.84, 1.16), (0.52, 1.14)  # S0 nMOS raised clear of the A3 stub
SEL_P0, SEL_P1 = (2.80, 3.30), (2.46, 3.30)
L2_N, L2_P = (0.48, 0.90), (2.42, 3.30)
OUT_P_INNER, OUT_P_X = (2.54, 3.30), (2.18, 3.30)
STEP = 0.04  # a wider device's diffusion past the shared column (Act.c beyond its gate)
EDGE = CONT / 2 + tech.rule("Cnt.c")
GATE_TOP = 3.30 + GATE_ENDCAP

# METAL1
CHANNEL = (3.10, 3.26)  # P along the top of the pMOS row
JOG = (0.95, 1.11)  # P from its nMOS column to the spare column
STUB = (0.455, 0.665)  # P of a level-one stage out to its pin
L2_JOG = (0.60, 0.76)

# METAL2 TRACKS
Q1 = 1.45  # level-one Q
Q1_RISE = 1.72  # the A01 stage's Q past the A1 pin, over the A0 pin
Q2 = 1.085  # level-two Q
S0B_Y = 1.95
S0_Y, S0_PAD_Y = 2.36, 2.20
MIDDLE_Y = 2.77  # n01 and n23 leave their stages
N23_Y = MIDDLE_Y
N01_Y = 3.19
S1_Y = 1.60  # a Via2 landing on the S1 pin's upper Metal3 track keeps Mn.b from this line
TREE_Y = 2.36
PIN_LOW = 0.56  # Via1 of a pin fed from the Metal1 stub
STUB_PIN = (0.46, 1.41)  # the stub's Via1 and Via2 landings on Metal3 tracks 2 and 3

# GAP PADS
L1Y_PAD, L1X_PAD, L2_PAD = 1.96, 1.95, 1.60
JOIN_S0, ARM_S1B = 1.60, 1.50
SEL_S1_PAD = 1.60
OUT_TREE_PAD, OUT_XB_PAD = 1.94, 1.46
PAD_OFFSET = 0.145  # a select or inverter pad's shift from the supply column, for M1.b to the output strap
ARM_OFFSET = 0.14  # an arm's contact beside an inverter output column, for Gat.b to that inverter's gate
X_VIA = 2.00
TAP_SHIFT = 0.045  # a middle node's Via1 toward the gate-pad side, clear of the spare column
VIA_SHIFT = 0.025  # Q's Via1 on its pMOS column, clear of the spare column
S0B_VIA = 1.80  # s0b's Via1 on its strap, below the S0 pad
S0B_SHIFT = 0.02  # s0b's Via1 on the A23 stage's pad, clear of the A01 stage's Q

HALF_M2 = tech.PIN_MIN_WIDTH / 2
M2_END = VIA / 2 + tech.rule("Vn.c1")


def m1(canvas, x1, y1, x2, y2):
    canvas.rect("Metal1", x1, y1, x2, y2)


def m2_line(canvas, x1, x2, y):
    """Horizontal Metal2 between two via centres, with an endcap past each."""
    canvas.rect("Metal2", min(x1, x2) - M2_END, y - HALF_M2, max(x1, x2) + M2_END, y + HALF_M2)


def m2_path(canvas, points, start_via=True, end_via=True):
    """Metal2 of minimum width through the points; an end with a Via1 gets an endcap along its segment."""
    for k, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
        ends = [HALF_M2, HALF_M2]
        if k == 0 and start_via:
            ends[0] = M2_END
        if k == len(points) - 2 and end_via:
            ends[1] = M2_END
        if y1 == y2:
            (xa, ea), (xb, eb) = sorted([(x1, ends[0]), (x2, ends[1])])
            canvas.rect("Metal2", xa - ea, y1 - HALF_M2, xb + eb, y1 + HALF_M2)
        else:
            (ya, ea), (yb, eb) = sorted([(y1, ends[0]), (y2, ends[1])])
            canvas.rect("Metal2", x1 - HALF_M2, ya - ea, x1 + HALF_M2, yb + eb)


def m2_landing(canvas, x, y):
    """Metal2 over a Via1 with its endcaps above and below, for a line that leaves sideways."""
    canvas.rect("Metal2", x - HALF_M2, y - M2_END, x + HALF_M2, y + M2_END)


def m2_drop(canvas, x, y1, y2):
    """Vertical Metal2 between two via centres."""
    canvas.rect("Metal2", x - HALF_M2, min(y1, y2) - M2_END, x + HALF_M2, max(y1, y2) + M2_END)


def via(canvas, x, y):
    """Via1 with an upright Metal1 landing (endcaps above and below)."""
    canvas.via1_upright(x, y)


def gate(canvas, x, bottom):
    canvas.gate(x, bottom - GATE_ENDCAP, GATE_TOP)


def poly_pad(canvas, x, y, gate_x):
    """Poly contact at (x, y) with a bar to the gate at gate_x."""
    canvas.poly_landing(x, y)
    half = POLY_PAD / 2
    canvas.rect("GatPoly", min(x, gate_x - GATE_LENGTH / 2), y - half, max(x, gate_x + GATE_LENGTH / 2), y + half)


def pad_with_via(canvas, x, y, gate_x, via_y=None, downwards=False, via_x=None):
    """Poly contact with a Via1 stacked on it (or just beside it), Metal1 stretched up (or down) to the M1.d area."""
    poly_pad(canvas, x, y, gate_x)
    via_y = y if via_y is None else via_y
    via_x = x if via_x is None else via_x
    canvas.square("Via1", via_x, via_y, VIA)
    width = VIA + 2 * VIA_M1_SIDE
    bottom = min(y - CONT / 2 - CONT_M1_END, via_y - VIA / 2 - VIA_M1_END)
    top = max(y + CONT / 2 + CONT_M1_END, via_y + VIA / 2 + VIA_M1_END)
    if downwards:
        bottom = min(bottom, top - grid_up(tech.rule("M1.d") / width))
    else:
        top = max(top, bottom + grid_up(tech.rule("M1.d") / width))
    m1(canvas, min(x, via_x) - width / 2, bottom, max(x, via_x) + width / 2, top)


def pad_metal1(canvas, x, y):
    """Metal1 of a bare poly contact: contact width, endcaps above and below."""
    m1(canvas, x - CONT / 2, y - CONT / 2 - CONT_M1_END, x + CONT / 2, y + CONT / 2 + CONT_M1_END)


def arm(canvas, gate_x, x, y):
    """Poly from a gate to a contact under a neighbour's output strap, with the Metal1 that joins them."""
    poly_pad(canvas, x, y, gate_x)
    pad_metal1(canvas, x, y)


# LEVEL-ONE STAGE

def level_one(canvas, c, p_row, pad_y, p_contacts_c0, q_rise=None, upright=False, pad_via_shift=0.0):
    """A level-one stage with its gate pad at the left and its middle node's Via1; returns the gate positions.

    With q_rise = (x, y), Q's Metal2 steps up to y at x and meets its pMOS column there, so that a pin
    can sit under it beside the stage."""
    g0, g1 = c["c1"] - PITCH / 2, c["c1"] + PITCH / 2
    canvas.diffusion(c["c0"] - EDGE, c["c2"] + EDGE, *N_ROW)
    canvas.diffusion(c["c0"] - EDGE, c["c2"] + EDGE, *p_row)
    for x in (g0, g1):
        gate(canvas, x, N_ROW[0])
    n_ys, p_ys = contact_ys(*N_ROW), contact_ys(*p_row)

    # Q: nMOS at c0, pMOS at c2, joined in Metal2
    canvas.contact_column(c["c0"], n_ys)
    canvas.strap(c["c0"], below(n_ys[0]), Q1)
    via(canvas, c["c0"], Q1)
    canvas.contact_column(c["c2"], p_ys)
    q_end = c["c2"] + VIA_SHIFT
    q_x, q_y = q_rise or (q_end, Q1)
    canvas.strap(c["c2"], q_y, above(p_ys[-1]))
    via(canvas, q_end, q_y)
    if upright:
        m2_landing(canvas, c["c0"], Q1)
    m2_path(canvas, [(c["c0"], Q1), (q_x, Q1), (q_x, q_y), (q_end, q_y)], start_via=not upright)

    # P: nMOS at c2, spare column, top of the pMOS row, pMOS at c0
    canvas.contact_column(c["c2"], n_ys)
    canvas.strap(c["c2"], STUB[0], above(n_ys[-1]))
    m1(canvas, c["xv"] - WIRE / 2, JOG[0], c["c2"] + WIRE / 2, JOG[1])
    canvas.strap(c["xv"], JOG[0], CHANNEL[1])
    m1(canvas, c["c0"] - WIRE / 2, CHANNEL[0], c["xv"] + WIRE / 2, CHANNEL[1])
    canvas.contact_column(c["c0"], p_contacts_c0)
    canvas.strap(c["c0"], below(p_contacts_c0[0]), max(CHANNEL[1], above(p_contacts_c0[-1])))

    # Middle node, kept under the Metal1 along the pMOS row, with its Via1 off the spare column
    middle_p = [y for y in p_ys if above(y) <= CHANNEL[0] - tech.rule("M1.b")]
    canvas.contact_column(c["c1"], n_ys + middle_p)
    canvas.strap(c["c1"], below(n_ys[0]), max(above(middle_p[-1]), MIDDLE_Y))
    via(canvas, c["c1"] - TAP_SHIFT, MIDDLE_Y)

    # Gate pad at c0
    pad_with_via(canvas, c["c0"], pad_y, g0, via_x=c["c0"] + pad_via_shift)
    return g0, g1


def stub_pin(canvas, c2, pin_x):
    """Metal1 from P's nMOS column to a pin Via1 low in the row."""
    end = VIA / 2 + VIA_M1_END
    m1(canvas, min(c2 - WIRE / 2, pin_x - end), STUB[0], max(c2 + WIRE / 2, pin_x + end), STUB[1])
    canvas.square("Via1", pin_x, PIN_LOW, VIA)
    m2_line(canvas, pin_x, pin_x, PIN_LOW)


def draw(layout):
    canvas = Canvas(layout, "zd_tgmux4_1")
    pins = []

    # LEVEL ONE
    # P's pMOS contacts at the left column stay clear of the gate pad's Metal1
    _, y1 = level_one(canvas, L1Y, P_ROW_A01, L1Y_PAD, [3.15], (2 * tech.SITE, Q1_RISE))
    x0, x1 = level_one(canvas, L1X, P_ROW_A23, L1X_PAD, [2.67, 3.01], upright=True, pad_via_shift=S0B_SHIFT)

    # S0b reaches the A23 stage's left pad and, through a poly bar, the A01 stage's right gate
    canvas.rect("GatPoly", y1 - GATE_LENGTH / 2, L1X_PAD - POLY_PAD / 2, x0, L1X_PAD + POLY_PAD / 2)

    # Data pins: Q on its Metal2, P from a low Metal1 stub
    stub_pin(canvas, L1Y["c2"], 3 * tech.SITE)
    stub_pin(canvas, L1X["c2"], 8 * tech.SITE)
    pins += [("A1", 1, *tech.pin_band(2)), ("A0", 3, *STUB_PIN),
             ("A2", 6, *tech.pin_band(2)), ("A3", 8, *STUB_PIN)]

    # SELECT INVERTERS
    c0, sup, c2 = SEL["c0"], SEL["sup"], SEL["c2"]
    canvas.diffusion(c0 - EDGE, sup + STEP, *SEL_N0)
    canvas.diffusion(sup - STEP, c2 + EDGE, *SEL_N1)
    canvas.diffusion(c0 - EDGE, sup + STEP, *SEL_P0)
    canvas.diffusion(sup - STEP, c2 + EDGE, *SEL_P1)
    g_s0, g_s1 = c0 + PITCH / 2, sup + PITCH / 2
    gate(canvas, g_s0, SEL_N0[0])
    gate(canvas, g_s1, SEL_N1[0])

    n0, p0 = contact_ys(*SEL_N0), contact_ys(*SEL_P0)
    canvas.contact_column(c0, n0 + p0)
    canvas.strap(c0, below(n0[0]), above(p0[-1]))
    common_n = contact_ys(SEL_N0[0], SEL_N1[1])
    canvas.contact_column(sup, common_n + [p0[-1]])
    canvas.strap(sup, 0, above(common_n[-1]))
    canvas.strap(sup, below(p0[-1]), tech.PITCH)
    n1, p1 = contact_ys(*SEL_N1), contact_ys(*SEL_P1)
    canvas.contact_column(c2, n1 + p1)
    canvas.strap(c2, below(n1[0]), above(p1[-1]))

    pad_with_via(canvas, sup - PAD_OFFSET, S0_PAD_Y, g_s0, S0_Y)
    pad_with_via(canvas, sup + PAD_OFFSET, SEL_S1_PAD, g_s1, downwards=True)
    via(canvas, c0, S0B_VIA)

    # S0 through a poly bar to the A23 stage's right gate, S1b to level two's left gate
    canvas.rect("GatPoly", x1 - GATE_LENGTH / 2, JOIN_S0 - GATE_LENGTH / 2, g_s0, JOIN_S0 + GATE_LENGTH / 2)
    arm(canvas, L2["c1"] - PITCH / 2, c2 + ARM_OFFSET, ARM_S1B)

    # LEVEL TWO
    c = L2
    canvas.diffusion(c["c0"] - EDGE, c["c2"] + EDGE, *L2_N)
    canvas.diffusion(c["c0"] - EDGE, c["c2"] + EDGE, *L2_P)
    l2g0, l2g1 = c["c1"] - PITCH / 2, c["c1"] + PITCH / 2
    for x in (l2g0, l2g1):
        gate(canvas, x, L2_N[0])
    n_ys, p_ys = contact_ys(*L2_N), contact_ys(*L2_P)

    # n01 (P): nMOS at c0, spare column, top of the pMOS row, pMOS at c2
    canvas.contact_column(c["c0"], n_ys)
    canvas.strap(c["c0"], below(n_ys[0]), L2_JOG[1])
    m1(canvas, c["c0"] - WIRE / 2, L2_JOG[0], c["xv"] + WIRE / 2, L2_JOG[1])
    canvas.strap(c["xv"], L2_JOG[0], CHANNEL[1])
    m1(canvas, c["xv"] - WIRE / 2, CHANNEL[0], c["c2"] + WIRE / 2, CHANNEL[1])
    canvas.contact_column(c["c2"], p_ys)
    canvas.strap(c["c2"], below(p_ys[0]), CHANNEL[1])
    via(canvas, c["xv"], N01_Y)

    # n23 (Q): nMOS at c2, pMOS at c0, joined in Metal2
    canvas.contact_column(c["c2"], n_ys)
    canvas.strap(c["c2"], below(n_ys[0]), Q2)
    via(canvas, c["c2"], Q2)
    canvas.contact_column(c["c0"], p_ys)
    canvas.strap(c["c0"], Q2, above(p_ys[-1]))
    via(canvas, c["c0"], Q2)
    via(canvas, c["c0"], N23_Y)
    m2_line(canvas, c["c0"], c["c2"], Q2)

    # Tree node
    tree_p = [y for y in p_ys if above(y) <= CHANNEL[0] - tech.rule("M1.b")]
    canvas.contact_column(c["c1"], n_ys + tree_p)
    canvas.strap(c["c1"], below(n_ys[0]), above(tree_p[-1]))
    via(canvas, c["c1"], TREE_Y)

    # S1 pad at c2
    pad_with_via(canvas, c["c2"], L2_PAD, l2g1)

    # OUTPUT STAGE
    c0, sup, c2 = OUT["c0"], OUT["sup"], OUT["c2"]
    canvas.diffusion(c0 - EDGE, c2 + EDGE, *N_ROW)
    canvas.diffusion(c0 - EDGE, sup + STEP, *OUT_P_INNER)
    canvas.diffusion(sup - STEP, c2 + EDGE, *OUT_P_X)
    g_tree, g_xb = c0 + PITCH / 2, sup + PITCH / 2
    for x in (g_tree, g_xb):
        gate(canvas, x, N_ROW[0])
    n_ys, pi_ys, px_ys = contact_ys(*N_ROW), contact_ys(*OUT_P_INNER), contact_ys(*OUT_P_X)
    canvas.contact_column(c0, n_ys + pi_ys)
    canvas.strap(c0, below(n_ys[0]), above(pi_ys[-1]))
    canvas.contact_column(sup, n_ys + pi_ys)
    canvas.strap(sup, 0, above(n_ys[-1]))
    canvas.strap(sup, below(pi_ys[0]), tech.PITCH)
    canvas.contact_column(c2, n_ys + px_ys)
    canvas.strap(c2, below(n_ys[0]), above(px_ys[-1]))

    pad_with_via(canvas, sup - PAD_OFFSET, OUT_TREE_PAD, g_tree)
    poly_pad(canvas, sup + PAD_OFFSET, OUT_XB_PAD, g_xb)
    pad_metal1(canvas, sup + PAD_OFFSET, OUT_XB_PAD)
    m1(canvas, c0 - WIRE / 2, OUT_XB_PAD - CONT / 2, sup + PAD_OFFSET + CONT / 2, OUT_XB_PAD + CONT / 2)

    x_pin = 17 * tech.SITE
    via(canvas, x_pin, X_VIA)
    m1(canvas, c2 - WIRE / 2, X_VIA - VIA / 2 - VIA_M1_END, x_pin, X_VIA + VIA / 2 + VIA_M1_END)

    # METAL2 NETS
    s0_pin = tech.SITE
    m2_path(canvas, [(L1Y["c0"], L1Y_PAD), (s0_pin, L1Y_PAD), (s0_pin, S0_Y), (SEL["sup"] - PAD_OFFSET, S0_Y)])
    m2_line(canvas, L1X["c0"] + S0B_SHIFT, SEL["c0"], S0B_Y)
    canvas.rect("Metal2", SEL["c0"] - HALF_M2, S0B_VIA - M2_END, SEL["c0"] + HALF_M2, S0B_Y)
    n01_jog = 4 * tech.SITE
    m2_line(canvas, L1Y["c1"] - TAP_SHIFT, n01_jog, MIDDLE_Y)
    canvas.rect("Metal2", n01_jog - HALF_M2, MIDDLE_Y - HALF_M2, n01_jog + HALF_M2, N01_Y + HALF_M2)
    m2_line(canvas, n01_jog, L2["xv"], N01_Y)
    m2_line(canvas, L1X["c1"] - TAP_SHIFT, L2["c0"], N23_Y)
    m2_line(canvas, SEL["sup"] + PAD_OFFSET, L2["c2"], S1_Y)
    m2_line(canvas, L2["c1"], OUT["sup"] - PAD_OFFSET, TREE_Y)
    m2_drop(canvas, OUT["sup"] - PAD_OFFSET, OUT_TREE_PAD, TREE_Y)

    pins += [("S0", 1, *tech.pin_band(6)), ("S1", 11, *tech.pin_band(4)), ("X", 17, *tech.pin_band(4))]
    return canvas, SITES, pins
