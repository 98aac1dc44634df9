from layout.draw.devices import (CONT, GATE_ENDCAP, Canvas, above, below, column_x,
                                 contact_ys, diffusion_right, gate_x, tech)

SITES = 6

# DEVICE ROWS
N_LOW, N_HIGH = 0.48, 1.22
P_LOW, P_HIGH = 2.18, 3.30
LEFT = 0.33  # puts the output column on track 1

# GATE PADS AND OUTPUT BAR
# Neighbouring gate pads sit in two staggered bands, so each can run its
# Metal1 sideways to its own pin track without meeting the next one.
BANDS = (1.45, 1.84)
BAR_LOW, BAR_HIGH = 2.125, 2.285
VDD_CONTACTS = (2.60, 2.94)  # kept clear of the output bar

GATES = ("A", "B", "C", "D")  # left to right, A next to the output


def draw(layout):
    canvas = Canvas(layout, "zd_nand4_1")
    right = diffusion_right(LEFT, 4)
    canvas.diffusion(LEFT, right, N_LOW, N_HIGH)
    canvas.diffusion(LEFT, right, P_LOW, P_HIGH)
    n_ys = contact_ys(N_LOW, N_HIGH)
    p_ys = contact_ys(P_LOW, P_HIGH)

    # GATES AND PADS
    pins = []
    for i, port in enumerate(GATES):
        x = gate_x(LEFT, i)
        y = BANDS[i % 2]
        track = i + 2
        canvas.gate(x, N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)
        canvas.poly_contact(x, y)
        via_x = tech.pin_x(track, SITES)
        canvas.pad_bar(x, via_x, y)
        canvas.via1(via_x, y)
        pins.append((port, track, 0.60, 3.20))

    # NMOS STACK ENDS
    x = column_x(LEFT, 4)
    canvas.contact_column(x, n_ys)
    canvas.strap(x, 0, above(n_ys[-1]))
    x = column_x(LEFT, 0)
    canvas.contact_column(x, n_ys)
    canvas.strap(x, below(n_ys[0]), above(n_ys[-1]))
    canvas.via1(x, 0.80)

    # PMOS DRAINS
    for i in (0, 2, 4):
        x = column_x(LEFT, i)
        canvas.contact_column(x, p_ys)
        canvas.strap(x, BAR_LOW, above(p_ys[-1]))
    canvas.rect("Metal1", column_x(LEFT, 0) - CONT / 2, BAR_LOW,
                column_x(LEFT, 4) + CONT / 2, BAR_HIGH)
    canvas.via1(column_x(LEFT, 0), 2.84)

    # PMOS SOURCES
    for i in (1, 3):
        x = column_x(LEFT, i)
        canvas.contact_column(x, VDD_CONTACTS)
        canvas.strap(x, below(VDD_CONTACTS[0]), tech.PITCH)

    pins.append(("Y", 1, 0.60, 3.20))
    return canvas, SITES, pins
