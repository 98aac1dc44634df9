from layout.draw.devices import (CONT, GATE_ENDCAP, GATE_LENGTH, METAL1_WIDTH, POLY_PAD, VIA, VIA_M1_END,
                                 VIA_M1_SIDE, Canvas, above, below, column_x, gate_x, tech)

SITES = 6

# DEVICE ROWS
# nMOS columns VSS n1 Y n2 VSS, pMOS columns p1 VDD p1 Y p1, gates A2 A1 B1 B2
N_LOW, N_HIGH = 0.48, 1.22
P_LOW, P_HIGH = 2.18, 3.30
LEFT = 0.33
POLY_SPACE = tech.rule("Gat.b")
METAL1_SPACE = tech.rule("M1.b")
METAL1_SPACE_LONG = tech.rule("M1.e")

# GATE PADS
PAD_LOW = 1.44  # lowest pad clear of the nMOS diffusion (Gat.d, Cnt.e)
PAD_HIGH = 1.805  # M1.b above the A1 pad
B2_PAD = 1.50
A1_VIA = 1.265  # highest Via1 that the A1 pin band holds

# PMOS WIRING
P_BAR_LOW, P_BAR_HIGH = 2.125, 2.285  # p1, first to third column
TOP_BAR_HIGH = tech.PITCH - tech.RAIL_WIDTH / 2 - METAL1_SPACE_LONG  # runs over 1 um beside VDD
TOP_BAR_LOW = TOP_BAR_HIGH - METAL1_WIDTH  # p1, third to fifth column
VDD_CONTACTS = (2.60, 2.94)  # kept clear of the lower p1 bar
Y_VIA = 2.60

def tucked_x(gate_left):
    """Poly contact as close to the gate on its left as Gat.b allows."""
    return gate_left + GATE_LENGTH / 2 + POLY_SPACE + POLY_PAD / 2


def upright_contact(canvas, x, y):
    """Poly contact whose Metal1 endcaps lie above and below, to save width."""
    canvas.poly_landing(x, y)
    canvas.rect("Metal1", x - CONT / 2, below(y), x + CONT / 2, above(y))


def draw(layout):
    canvas = Canvas(layout, "zd_aoi22_1")
    n_ys, p_ys = canvas.device_rows(LEFT, 4, (N_LOW, N_HIGH), (P_LOW, P_HIGH))
    columns = [column_x(LEFT, i) for i in range(5)]
    gates = [gate_x(LEFT, i) for i in range(4)]
    half = METAL1_WIDTH / 2
    landing = VIA / 2 + VIA_M1_END

    for x in gates:
        canvas.gate(x, N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)

    # A2 PAD ON TRACK 1
    x = tech.pin_x(1, SITES)
    canvas.square("GatPoly", x, PAD_HIGH, POLY_PAD)
    canvas.rect("GatPoly", x, PAD_HIGH - POLY_PAD / 2, gates[0], PAD_HIGH + POLY_PAD / 2)
    canvas.contact(x, PAD_HIGH)
    canvas.pad_bar(x, x, PAD_HIGH)
    canvas.via1(x, PAD_HIGH)

    # A1 PAD, VIA ON TRACK 2 BELOW IT
    x = tucked_x(gates[0])
    track = tech.pin_x(2, SITES)
    canvas.poly_contact(x, PAD_LOW)
    canvas.rect("Metal1", track - landing, PAD_LOW - CONT / 2, x, PAD_LOW + CONT / 2)
    canvas.via1(track, A1_VIA)

    # B1 PAD, VIA ON TRACK 3
    # The pad is tucked left and its Metal1 kept narrow to leave M1.b to the output.
    x = tucked_x(gates[1])
    track = tech.pin_x(3, SITES)
    upright_contact(canvas, x, PAD_HIGH)
    canvas.via1(track, PAD_HIGH)
    canvas.rect("Metal1", track - landing, PAD_HIGH - VIA / 2 - VIA_M1_SIDE, x + CONT / 2,
                PAD_HIGH + VIA / 2 + VIA_M1_SIDE)

    # B2 PAD ON TRACK 5
    x = tech.pin_x(5, SITES)
    upright_contact(canvas, x, B2_PAD)
    canvas.via1_upright(x, B2_PAD, area=True)

    # NMOS SOURCES
    for i in (0, 4):
        canvas.contact_column(columns[i], n_ys)
        canvas.strap(columns[i], 0, above(n_ys[-1]))

    # OUTPUT
    # The nMOS drain is in the third column and the pMOS drain in the fourth, so
    # the output jogs over the uncontacted n2 diffusion and rises between B1 and B2.
    jog_high = above(n_ys[-1])
    jog_low = jog_high - METAL1_WIDTH
    canvas.contact_column(columns[2], n_ys)
    canvas.strap(columns[2], below(n_ys[0]), jog_high)
    canvas.rect("Metal1", columns[2] - half, jog_low, columns[3] + half, jog_high)
    y_contacts = [y for y in p_ys if above(y) + METAL1_SPACE <= TOP_BAR_LOW + 1e-9]
    canvas.contact_column(columns[3], y_contacts)
    canvas.strap(columns[3], jog_low, above(y_contacts[-1]))
    canvas.via1(tech.pin_x(4, SITES), Y_VIA)

    # PMOS MIDDLE NODE
    for i in (0, 2, 4):
        canvas.contact_column(columns[i], p_ys)
    canvas.strap(columns[0], P_BAR_LOW, above(p_ys[-1]))
    canvas.strap(columns[2], P_BAR_LOW, TOP_BAR_HIGH)
    canvas.strap(columns[4], below(p_ys[0]), TOP_BAR_HIGH)
    canvas.rect("Metal1", columns[0] - half, P_BAR_LOW, columns[2] + half, P_BAR_HIGH)
    canvas.rect("Metal1", columns[2] - half, TOP_BAR_LOW, columns[4] + half, TOP_BAR_HIGH)

    # PMOS SOURCE
    canvas.contact_column(columns[1], VDD_CONTACTS)
    canvas.strap(columns[1], below(VDD_CONTACTS[0]), tech.PITCH)

    pins = [("A2", 1, *tech.pin_band(4)), ("A1", 2, *tech.pin_band(2)), ("B1", 3, *tech.pin_band(4)),
            ("Y", 4, *tech.pin_band(6)), ("B2", 5, *tech.pin_band(3))]
    return canvas, SITES, pins
