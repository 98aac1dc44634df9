from layout.draw.devices import (CONT, CONT_M1_END, GATE_ENDCAP, METAL1_AREA, VIA, VIA_M1_END, VIA_M1_SIDE,
                                 Canvas, above, below, column_x, gate_x, grid_up, tech)

SITES = 6

# DEVICE ROWS
N_LOW, N_HIGH = 0.48, 1.22
P_LOW, P_HIGH = 2.18, 3.30
LEFT = 0.33  # puts the output column on track 1

# OUTPUT BAR AND SUPPLY CONTACTS
BAR_LOW, BAR_HIGH = 2.25, 2.41
VDD_CONTACTS = (2.76, 3.10)  # kept clear of the output bar

# GATE PADS AND PINS
# Pins alternate between two bands of two Metal3 tracks each, so no pin runs beside
# its neighbour. A and C take the low band, B and D the high band, and Y sits above
# them all on the pMOS strap. The poly contacts sit right of their gates, far enough
# that A's Metal1 keeps clear of the output strap and each poly pad of the next one.
LOW_PIN, HIGH_PIN = tech.pin_band(2), tech.pin_band(4)
OUTPUT_PIN = tech.pin_band(6)
LOW_PAD_Y, HIGH_PAD_Y = 1.44, 1.80  # poly contact centres
LOW_VIA_Y = 1.20
GATES = (  # port, poly contact x, band
    ("A", 0.82, "low"),
    ("B", 1.36, "high"),
    ("C", 1.83, "low"),
    ("D", 2.30, "high"),
)
OUTPUT_VIA_Y = 2.73


def draw(layout):
    canvas = Canvas(layout, "zd_nand4_1")
    n_ys, p_ys = canvas.device_rows(LEFT, 4, (N_LOW, N_HIGH), (P_LOW, P_HIGH))

    # GATES, PADS AND VIAS
    pins = []
    for i, (port, pad_x, band) in enumerate(GATES):
        canvas.gate(gate_x(LEFT, i), N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)
        track = i + 2
        via_x = tech.pin_x(track, SITES)
        via_half = VIA / 2 + VIA_M1_SIDE
        if band == "low":
            canvas.poly_landing(pad_x, LOW_PAD_Y)
            canvas.square("Via1", via_x, LOW_VIA_Y, VIA)
            canvas.rect("Metal1", pad_x - CONT / 2, LOW_VIA_Y - VIA / 2 - VIA_M1_END,
                        via_x + via_half, LOW_PAD_Y + CONT / 2 + VIA_M1_END)
            pins.append((port, track, *LOW_PIN))
        else:
            canvas.poly_landing(pad_x, HIGH_PAD_Y)
            canvas.square("Via1", via_x, HIGH_PAD_Y, VIA)
            height = VIA + 2 * VIA_M1_END
            end = via_x + via_half
            left = min(pad_x - CONT / 2, end - grid_up(METAL1_AREA / height))
            canvas.rect("Metal1", left, HIGH_PAD_Y - height / 2, end, HIGH_PAD_Y + height / 2)
            pins.append((port, track, *HIGH_PIN))

    # NMOS STACK ENDS
    x = column_x(LEFT, 4)
    canvas.contact_column(x, n_ys)
    canvas.strap(x, 0, above(n_ys[-1]))
    x = column_x(LEFT, 0)
    canvas.contact_column(x, n_ys)

    # PMOS DRAINS AND OUTPUT
    # The output strap runs from the nMOS drain up to the bar, so Y needs no Metal2 beside A.
    canvas.strap(x, below(n_ys[0]), BAR_HIGH)
    for i in (0, 2, 4):
        x = column_x(LEFT, i)
        canvas.contact_column(x, p_ys)
        canvas.strap(x, BAR_LOW, above(p_ys[-1]))
    canvas.rect("Metal1", column_x(LEFT, 0) - CONT / 2, BAR_LOW,
                column_x(LEFT, 4) + CONT / 2 + CONT_M1_END, BAR_HIGH)  # an endcap past the corner contact
    canvas.via1(column_x(LEFT, 0), OUTPUT_VIA_Y)
    pins.append(("Y", 1, *OUTPUT_PIN))

    # PMOS SOURCES
    for i in (1, 3):
        x = column_x(LEFT, i)
        canvas.contact_column(x, VDD_CONTACTS)
        canvas.strap(x, below(VDD_CONTACTS[0]), tech.PITCH)

    return canvas, SITES, pins
