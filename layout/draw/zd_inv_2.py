from devices import (CONT, GATE_ENDCAP, GATE_LENGTH, Canvas, column_x, contact_ys,
                     gate_x, tech)

SITES = 4

# DEVICE ROWS
N_LOW, N_HIGH = 0.48, 1.22
P_LOW, P_HIGH = 2.18, 3.30
LEFT = 0.30  # puts the output column on track 2
GATE_PAD_Y = 1.44


def draw(layout):
    canvas = Canvas(layout, "zd_inv_2")
    right = column_x(LEFT, 2) + CONT / 2 + 0.07
    canvas.diffusion(LEFT, right, N_LOW, N_HIGH)
    canvas.diffusion(LEFT, right, P_LOW, P_HIGH)

    # GATES
    for i in range(2):
        canvas.gate(gate_x(LEFT, i), N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)
    pad_x = tech.pin_x(1, SITES)
    canvas.poly_contact(pad_x, GATE_PAD_Y)
    canvas.rect("GatPoly", pad_x, GATE_PAD_Y - 0.15, gate_x(LEFT, 1) + GATE_LENGTH / 2,
                GATE_PAD_Y + 0.15)
    canvas.via1(pad_x, GATE_PAD_Y)
    canvas.rect("Metal1", pad_x - 0.155, GATE_PAD_Y - 0.155, pad_x + 0.155, GATE_PAD_Y + 0.155)

    # SOURCES TO RAILS
    n_ys = contact_ys(N_LOW, N_HIGH)
    p_ys = contact_ys(P_LOW, P_HIGH)
    for i in (0, 2):
        x = column_x(LEFT, i)
        canvas.contact_column(x, n_ys)
        canvas.contact_column(x, p_ys)
        canvas.strap(x, 0, n_ys[-1] + CONT / 2 + 0.05)
        canvas.strap(x, p_ys[0] - CONT / 2 - 0.05, tech.PITCH)

    # OUTPUT
    x = column_x(LEFT, 1)
    canvas.contact_column(x, n_ys)
    canvas.contact_column(x, p_ys)
    canvas.strap(x, n_ys[0] - CONT / 2 - 0.05, p_ys[-1] + CONT / 2 + 0.05)
    canvas.via1(x, 1.90)

    pins = [("A", 1, 0.90, 2.60), ("Y", 2, 0.60, 3.20)]
    return canvas, SITES, pins
