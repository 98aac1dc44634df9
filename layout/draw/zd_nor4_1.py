from layout.draw.devices import (CONT, CONT_M1_END, GATE_ENDCAP, VIA, VIA_M1_END, VIA_M1_SIDE, Canvas, above,
                                 below, column_x, gate_x, tech)

SITES = 6

# DEVICE ROWS
N_LOW, N_HIGH = 0.48, 1.22
P_LOW, P_HIGH = 2.18, 3.30
LEFT = 0.21  # puts the pMOS output column on track 5

# OUTPUT
# The bar joining the nMOS drains runs over their upper contacts, so the VSS
# columns it crosses keep only their lower contact. That leaves the whole gap
# between the rows to the gate pads.
BAR_LOW, BAR_HIGH = 0.89, 1.05
OUTPUT_TRACK = 5
OUTPUT_VIA_Y = 1.10
OUTPUT_BAND = 2

# INPUTS
# port, pad x, pad y, pin track, Via1 y, pin band. The pads sit in two rows,
# so A and C reach their pins in the gap and B and D climb over the
# uncontacted pMOS stack to a band that neither neighbour uses.
INPUTS = (
    ("A", 0.68, 1.45, 1, 1.45, 3),
    ("B", 1.02, 1.95, 2, 2.20, 5),
    ("C", 1.65, 1.45, 3, 1.45, 3),
    ("D", 2.04, 1.95, 4, 2.20, 5),
)


def input_metal(canvas, pad_x, pad_y, via_x, via_y):
    """One Metal1 rectangle over a gate contact (endcaps above and below) and its Via1 landing."""
    canvas.rect("Metal1",
                min(pad_x - CONT / 2, via_x - VIA / 2 - VIA_M1_END),
                min(pad_y - CONT / 2 - CONT_M1_END, via_y - VIA / 2 - VIA_M1_SIDE),
                max(pad_x + CONT / 2, via_x + VIA / 2 + VIA_M1_END),
                max(pad_y + CONT / 2 + CONT_M1_END, via_y + VIA / 2 + VIA_M1_SIDE))


def draw(layout):
    canvas = Canvas(layout, "zd_nor4_1")
    n_ys, p_ys = canvas.device_rows(LEFT, 4, (N_LOW, N_HIGH), (P_LOW, P_HIGH))

    # GATES AND PADS
    pins = []
    for i, (port, pad_x, pad_y, track, via_y, band) in enumerate(INPUTS):
        canvas.gate(gate_x(LEFT, i), N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)
        canvas.poly_landing(pad_x, pad_y)
        via_x = tech.pin_x(track, SITES)
        input_metal(canvas, pad_x, pad_y, via_x, via_y)
        canvas.via1(via_x, via_y)
        pins.append((port, track, *tech.pin_band(band)))

    # NMOS SOURCES
    x = column_x(LEFT, 0)
    canvas.contact_column(x, n_ys)
    canvas.strap(x, 0, above(n_ys[-1]))
    for i in (2, 4):
        x = column_x(LEFT, i)
        canvas.contact(x, n_ys[0])
        canvas.rect("Metal1", x - CONT / 2 - CONT_M1_END, 0,
                    x + CONT / 2 + CONT_M1_END, n_ys[0] + CONT / 2)

    # NMOS DRAINS
    for i in (1, 3):
        x = column_x(LEFT, i)
        canvas.contact_column(x, n_ys)
        canvas.strap(x, below(n_ys[0]), BAR_HIGH)
    output_x = column_x(LEFT, 4)
    canvas.rect("Metal1", column_x(LEFT, 1) - CONT / 2 - CONT_M1_END, BAR_LOW,
                output_x + CONT / 2 + CONT_M1_END, BAR_HIGH)

    # PMOS STACK ENDS
    canvas.contact_column(output_x, p_ys)
    canvas.strap(output_x, BAR_LOW, above(p_ys[-1]))
    canvas.via1(tech.pin_x(OUTPUT_TRACK, SITES), OUTPUT_VIA_Y)
    x = column_x(LEFT, 0)
    canvas.contact_column(x, p_ys)
    canvas.strap(x, below(p_ys[0]), tech.PITCH)

    pins.append(("Y", OUTPUT_TRACK, *tech.pin_band(OUTPUT_BAND)))
    return canvas, SITES, pins
