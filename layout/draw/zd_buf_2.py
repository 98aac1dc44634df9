from layout.draw.devices import (CONT, CONT_M1_END, CONTACTED_PITCH, GATE_ENDCAP, GATE_LENGTH,
                                 METAL1_WIDTH, POLY_PAD, VIA, VIA_M1_END, VIA_M1_SIDE, Canvas,
                                 above, below, contact_ys, tech)

SITES = 5

# DEVICE ROWS
N_LOW, N_HIGH = 0.48, 1.22
P_LOW, P_HIGH = 2.18, 3.30
N_FIRST_HIGH = N_LOW + 0.64  # first stage, narrower than the output fingers
P_FIRST_LOW = P_HIGH - 1.00
SOURCE_EXTENSION = tech.rule("Act.c")

# COLUMNS
# The diffusion steps down to the first-stage widths halfway between the A gate
# and the first output gate. Act.c wants 0.23 um of diffusion past every gate
# edge, step included, so that shared source column is wider than the others.
OUTPUT_X = tech.pin_x(3, SITES)
OUTPUT_GATES = (OUTPUT_X - CONTACTED_PITCH / 2, OUTPUT_X + CONTACTED_PITCH / 2)
STEP_X = OUTPUT_GATES[0] - GATE_LENGTH / 2 - SOURCE_EXTENSION
INPUT_GATE = STEP_X - SOURCE_EXTENSION - GATE_LENGTH / 2
INNER_X = INPUT_GATE - CONTACTED_PITCH / 2
SOURCE_XS = (STEP_X, OUTPUT_X + CONTACTED_PITCH)
EDGE = CONT / 2 + tech.rule("Cnt.c")

# GATE PADS
# Both pads sit over the shared source column, the only place in the gap that
# no strap crosses, so A takes the upper band and the inner node the lower one.
A_CONTACT = (0.72, 1.94)
A_VIA_X = tech.pin_x(2, SITES)
XB_CONTACT = (1.00, 1.45)
OUTPUT_VIA_Y = 0.90


def draw(layout):
    canvas = Canvas(layout, "zd_buf_2")
    left, right = INNER_X - EDGE, SOURCE_XS[1] + EDGE
    canvas.diffusion(left, STEP_X, N_LOW, N_FIRST_HIGH)
    canvas.diffusion(STEP_X, right, N_LOW, N_HIGH)
    canvas.diffusion(left, STEP_X, P_FIRST_LOW, P_HIGH)
    canvas.diffusion(STEP_X, right, P_LOW, P_HIGH)
    n_first = contact_ys(N_LOW, N_FIRST_HIGH)
    p_first = contact_ys(P_FIRST_LOW, P_HIGH)
    n_ys = contact_ys(N_LOW, N_HIGH)
    p_ys = contact_ys(P_LOW, P_HIGH)

    # GATES
    for x in (INPUT_GATE, *OUTPUT_GATES):
        canvas.gate(x, N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)

    # INPUT PAD
    x, y = A_CONTACT
    canvas.poly_landing(x, y)
    canvas.rect("Metal1", x - CONT / 2, y - VIA / 2 - VIA_M1_END,
                A_VIA_X + VIA / 2 + VIA_M1_SIDE, y + VIA / 2 + VIA_M1_END)
    canvas.square("Via1", A_VIA_X, y, VIA)

    # INNER NODE
    canvas.contact_column(INNER_X, n_first)
    canvas.contact_column(INNER_X, p_first)
    canvas.strap(INNER_X, below(n_first[0]), above(p_first[-1]))
    x, y = XB_CONTACT
    canvas.rect("GatPoly", x - POLY_PAD / 2, y - POLY_PAD / 2,
                OUTPUT_GATES[1] + GATE_LENGTH / 2, y + POLY_PAD / 2)
    canvas.contact(x, y)
    canvas.rect("Metal1", INNER_X - METAL1_WIDTH / 2, y - CONT / 2 - CONT_M1_END,
                x + CONT / 2 + CONT_M1_END, y + CONT / 2 + CONT_M1_END)

    # SOURCES TO RAILS
    for x, n_contacts, p_contacts in ((SOURCE_XS[0], n_first, p_first),
                                      (SOURCE_XS[1], n_ys, p_ys)):
        canvas.contact_column(x, n_contacts)
        canvas.contact_column(x, p_contacts)
        canvas.strap(x, 0, above(n_contacts[-1]))
        canvas.strap(x, below(p_contacts[0]), tech.PITCH)

    # OUTPUT
    canvas.contact_column(OUTPUT_X, n_ys)
    canvas.contact_column(OUTPUT_X, p_ys)
    canvas.strap(OUTPUT_X, below(n_ys[0]), above(p_ys[-1]))
    canvas.via1(OUTPUT_X, OUTPUT_VIA_Y)

    pins = [("A", 2, *tech.pin_band(4)), ("X", 3, *tech.pin_band(2))]
    return canvas, SITES, pins
