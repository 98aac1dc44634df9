from layout.draw.devices import (GATE_ENDCAP, GATE_LENGTH, POLY_PAD, Canvas, above, below, column_x, gate_x,
                                 tech)

SITES = 4

# DEVICE ROWS
N_LOW, N_HIGH = 0.48, 1.22
P_LOW, P_HIGH = 2.18, 3.30
LEFT = 0.30  # puts the output column on track 2
GATE_PAD_Y = 1.44


def draw(layout):
    canvas = Canvas(layout, "zd_inv_2")
    n_ys, p_ys = canvas.device_rows(LEFT, 2, (N_LOW, N_HIGH), (P_LOW, P_HIGH))

    # GATES
    for i in range(2):
        canvas.gate(gate_x(LEFT, i), N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)
    pad_x = tech.pin_x(1, SITES)
    canvas.poly_contact(pad_x, GATE_PAD_Y)
    canvas.rect("GatPoly", pad_x, GATE_PAD_Y - POLY_PAD / 2, gate_x(LEFT, 1) + GATE_LENGTH / 2,
                GATE_PAD_Y + POLY_PAD / 2)
    canvas.via1(pad_x, GATE_PAD_Y)
    canvas.pad_square(pad_x, GATE_PAD_Y)

    # SOURCES TO RAILS
    for i in (0, 2):
        x = column_x(LEFT, i)
        canvas.contact_column(x, n_ys)
        canvas.contact_column(x, p_ys)
        canvas.strap(x, 0, above(n_ys[-1]))
        canvas.strap(x, below(p_ys[0]), tech.PITCH)

    # OUTPUT
    x = column_x(LEFT, 1)
    canvas.contact_column(x, n_ys)
    canvas.contact_column(x, p_ys)
    canvas.strap(x, below(n_ys[0]), above(p_ys[-1]))
    canvas.via1(x, 2.31)

    pins = [("A", 1, *tech.pin_band(3)), ("Y", 2, *tech.pin_band(5))]
    return canvas, SITES, pins
