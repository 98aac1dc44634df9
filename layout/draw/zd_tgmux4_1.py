from layout.draw.devices import (CONT, CONT_M1_END, CONTACTED_PITCH, GATE_ENDCAP, GATE_LENGTH, VIA,
                                 VIA_M1_END, VIA_M1_SIDE, Canvas, above, below, contact_ys, tech)

SITES = 22

# DEVICE ROWS
# Pass gates and select inverters are 0.60 um / 0.98 um, so that the gap between
# the rows holds a low poly pad, the select poly line and a high poly pad.
N_LOW, N_HIGH = 0.48, 1.08
P_LOW, P_HIGH = 2.32, 3.30
X_N_HIGH, X_P_LOW = 1.22, 2.18  # output inverter, 0.74 um / 1.12 um
XB_N_HIGH, XB_P_LOW = 0.90, 2.66  # inner inverter, 0.42 um / 0.64 um
EDGE = CONT / 2 + tech.rule("Cnt.c")  # diffusion past an outer contact column
SUPPLY_CONTACTS_P = (2.81, 3.15)  # kept clear of the select pads' vias

# GAP BETWEEN THE ROWS
LOW_PAD_Y = 1.30  # poly contact of a select's nMOS half-gate
HIGH_PAD_Y = 2.09  # poly contact of a select's pMOS half-gate
LINE_LOW, LINE_HIGH = 1.63, 1.76  # poly line of the inverted select
LINE_Y = (LINE_LOW + LINE_HIGH) / 2
BUS_VIA_Y = 2.25  # Via1 of a high pad, on the select's Metal2 bus

# METAL2 BANDS
# Select buses in the middle, inner nets above them and the tree net below, so
# that every pin keeps a band of its own.
BUS = (2.15, 2.35)
N23_LINE = (2.62, 2.82)
N01_LINE = (3.03, 3.23)
TREE_LINE = (0.60, 0.80)
DATA_PIN = (0.67, 1.41)
MIDDLE_PIN = tech.pin_band(4)
DATA_VIA_Y = 0.82
OUTPUT_VIA_Y = 1.89
WIRE = tech.PIN_MIN_WIDTH

# COLUMNS
# A pass-gate pair is data | gate | middle node | gate | data at 0.74 um, so a
# Via1 landing fits between two straps; the select inverters and the output
# stage use the contacted pitch.
PAIR_PITCH = 0.74
PITCH = CONTACTED_PITCH
BREAK = 0.51  # outer contact columns of two diffusions
SELECT_BREAK = 0.78  # the same, with the inverted-select poly contact between them
SELECT_CONTACT = 0.37  # inverted-select poly contact, off the inverter's outer column
L1A = 0.33  # first column of each group
INV0 = L1A + 2 * PAIR_PITCH + SELECT_BREAK
L1B = INV0 + PITCH + SELECT_BREAK
OUT = L1B + 2 * PAIR_PITCH + BREAK
OUT_STEP = OUT + PITCH / 2 + GATE_LENGTH / 2 + tech.rule("Act.c")
OUT_GATES = (OUT + PITCH / 2, OUT_STEP + tech.rule("Act.c") + GATE_LENGTH / 2)
OUT_XB = OUT_GATES[1] + PITCH / 2
L2 = OUT_XB + BREAK
INV1 = L2 + 2 * PAIR_PITCH + SELECT_BREAK


def metal2_line(canvas, x1, x2, band):
    """Horizontal Metal2 from one via centre to another, with an endcap past each."""
    end = VIA / 2 + tech.rule("Vn.c1")
    canvas.rect("Metal2", min(x1, x2) - end, band[0], max(x1, x2) + end, band[1])


def metal2_drop(canvas, x, y_from, y_to):
    end = VIA / 2 + tech.rule("Vn.c1")
    canvas.rect("Metal2", x - WIRE / 2, min(y_from, y_to) - end, x + WIRE / 2, max(y_from, y_to) + end)


def column(canvas, x, n_high, p_low, n_contacts=None, p_contacts=None):
    """Contacts on both rows of one column; returns (n contacts, p contacts)."""
    n_ys = list(n_contacts or contact_ys(N_LOW, n_high))
    p_ys = list(p_contacts or contact_ys(p_low, P_HIGH))
    canvas.contact_column(x, n_ys)
    canvas.contact_column(x, p_ys)
    return n_ys, p_ys


def through_strap(canvas, x, n_ys, p_ys):
    canvas.strap(x, below(n_ys[0]), above(p_ys[-1]))


def supply_straps(canvas, x, n_ys, p_ys):
    canvas.strap(x, 0, above(n_ys[-1]))
    canvas.strap(x, below(p_ys[0]), tech.PITCH)


# PASS-GATE PAIR

def pair(canvas, left, select_low_at_right, line_from, line_to):
    """Two transmission gates sharing the middle column, their halves on split gates.

    The select reaches its nMOS half at one gate and its pMOS half at the other
    through a low pad with a Via1 drop and a high pad on the bus; the inverted
    select runs as one poly line that enters the other two halves. Returns the
    column centres, the drop's x and the high pad's x.
    """
    columns = [left + k * PAIR_PITCH for k in range(3)]
    gates = [left + (k + 0.5) * PAIR_PITCH for k in range(2)]
    canvas.diffusion(columns[0] - EDGE, columns[2] + EDGE, N_LOW, N_HIGH)
    canvas.diffusion(columns[0] - EDGE, columns[2] + EDGE, P_LOW, P_HIGH)
    for x in columns:
        through_strap(canvas, x, *column(canvas, x, N_HIGH, P_LOW))

    drop, high = (gates[1], gates[0]) if select_low_at_right else (gates[0], gates[1])
    bottom, top = N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP
    half = GATE_LENGTH / 2

    # Select: nMOS half to a low pad and Via1, pMOS half from a high pad
    canvas.rect("GatPoly", drop - half, bottom, drop + half, LOW_PAD_Y)
    canvas.poly_landing(drop, LOW_PAD_Y)
    canvas.via1_upright(drop, LOW_PAD_Y, area=True, downwards=True)
    canvas.rect("GatPoly", high - half, HIGH_PAD_Y, high + half, top)
    canvas.poly_landing(high, HIGH_PAD_Y)
    canvas.via1_upright(high, BUS_VIA_Y)
    canvas.rect("Metal1", high - VIA / 2 - VIA_M1_SIDE, HIGH_PAD_Y - CONT / 2 - CONT_M1_END,
                high + VIA / 2 + VIA_M1_SIDE, BUS_VIA_Y)

    # Inverted select: nMOS half under the high pad, pMOS half over the drop, joined by the line
    canvas.rect("GatPoly", high - half, bottom, high + half, LINE_HIGH)
    canvas.rect("GatPoly", drop - half, LINE_LOW, drop + half, top)
    canvas.rect("GatPoly", min(line_from, *gates) - half, LINE_LOW, max(line_to, *gates) + half, LINE_HIGH)
    return columns, drop, high


# SELECT INVERTER

def select_inverter(canvas, left, output_at_right, pad_offset):
    """Supply column and output column around one gate; the gate's pad is high, beside the supply."""
    supply, output = (left, left + PITCH) if output_at_right else (left + PITCH, left)
    gate = left + PITCH / 2
    canvas.diffusion(left - EDGE, left + PITCH + EDGE, N_LOW, N_HIGH)
    canvas.diffusion(left - EDGE, left + PITCH + EDGE, P_LOW, P_HIGH)
    canvas.gate(gate, N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)
    supply_straps(canvas, supply, *column(canvas, supply, N_HIGH, P_LOW, p_contacts=SUPPLY_CONTACTS_P))
    through_strap(canvas, output, *column(canvas, output, N_HIGH, P_LOW))

    pad = gate + pad_offset
    canvas.poly_landing(pad, HIGH_PAD_Y)
    canvas.via1_upright(pad, BUS_VIA_Y)
    canvas.rect("Metal1", pad - VIA / 2 - VIA_M1_SIDE, HIGH_PAD_Y - CONT / 2 - CONT_M1_END,
                pad + VIA / 2 + VIA_M1_SIDE, BUS_VIA_Y)
    return output, pad


def select_line_contact(canvas, x, strap_x):
    """Poly contact on the inverted-select line, tied by Metal1 to the inverter's output strap."""
    canvas.poly_landing(x, LINE_Y)
    canvas.rect("Metal1", min(x, strap_x) - CONT / 2 - CONT_M1_END, LINE_Y - CONT / 2,
                max(x, strap_x) + CONT / 2 + CONT_M1_END, LINE_Y + CONT / 2)


def draw(layout):
    canvas = Canvas(layout, "zd_tgmux4_1")

    # LEVEL ONE AND THE S0 INVERTER
    s0b, s0_pad = select_inverter(canvas, INV0, True, -0.11)
    left_contact, right_contact = INV0 - SELECT_CONTACT, s0b + SELECT_CONTACT
    select_line_contact(canvas, left_contact, s0b)
    select_line_contact(canvas, right_contact, s0b)
    a01, a01_drop, a01_high = pair(canvas, L1A, True, L1A + PAIR_PITCH / 2, left_contact)
    a23, a23_drop, a23_high = pair(canvas, L1B, False, right_contact, L1B + 1.5 * PAIR_PITCH)

    # LEVEL TWO AND THE S1 INVERTER
    s1b, s1_pad = select_inverter(canvas, INV1, False, 0.11)
    level2_contact = s1b - SELECT_CONTACT
    select_line_contact(canvas, level2_contact, s1b)
    tree, tree_drop, tree_high = pair(canvas, L2, False, L2 + PAIR_PITCH / 2, level2_contact)

    # OUTPUT STAGE
    # X inverter and inner inverter share the supply column, where the diffusion steps down.
    canvas.diffusion(OUT - EDGE, OUT_STEP, N_LOW, X_N_HIGH)
    canvas.diffusion(OUT - EDGE, OUT_STEP, X_P_LOW, P_HIGH)
    canvas.diffusion(OUT_STEP, OUT_XB + EDGE, N_LOW, XB_N_HIGH)
    canvas.diffusion(OUT_STEP, OUT_XB + EDGE, XB_P_LOW, P_HIGH)
    for x in OUT_GATES:
        canvas.gate(x, N_LOW - GATE_ENDCAP, P_HIGH + GATE_ENDCAP)
    through_strap(canvas, OUT, *column(canvas, OUT, X_N_HIGH, X_P_LOW))
    supply_straps(canvas, OUT_STEP, *column(canvas, OUT_STEP, XB_N_HIGH, XB_P_LOW))
    through_strap(canvas, OUT_XB, *column(canvas, OUT_XB, XB_N_HIGH, XB_P_LOW))

    # Inner node to the output gate, pad high and left-aligned on its contact
    xb_pad = OUT + 0.08 + tech.rule("M1.b") + CONT / 2
    xb_y = 1.94
    canvas.poly_landing(xb_pad, xb_y)
    canvas.rect("Metal1", xb_pad - CONT / 2, xb_y - CONT / 2 - CONT_M1_END, xb_pad + CONT / 2,
                xb_y + CONT / 2 + CONT_M1_END)
    canvas.rect("Metal1", xb_pad - CONT / 2, xb_y - CONT / 2, OUT_XB, xb_y + CONT / 2)

    # Tree node to the inner inverter's gate, pad low and clear of the inner node's strap
    tree_pad = OUT_XB - 0.08 - tech.rule("M1.b") - VIA / 2 - VIA_M1_SIDE
    tree_y = 1.44
    canvas.poly_landing(tree_pad, tree_y)
    canvas.via1_upright(tree_pad, tree_y, area=True, downwards=True)

    # METAL2 NETS
    metal2_line(canvas, a01_high, a23_high, BUS)
    metal2_drop(canvas, a01_drop, LOW_PAD_Y, BUS_VIA_Y)
    metal2_drop(canvas, a23_drop, LOW_PAD_Y, BUS_VIA_Y)
    metal2_line(canvas, tree_drop, s1_pad, BUS)
    metal2_drop(canvas, tree_drop, LOW_PAD_Y, BUS_VIA_Y)

    n01, n23 = a01[1], a23[1]
    for x, y in ((n01, sum(N01_LINE) / 2), (tree[2], sum(N01_LINE) / 2),
                 (n23, sum(N23_LINE) / 2), (tree[0], sum(N23_LINE) / 2),
                 (tree[1], sum(TREE_LINE) / 2)):
        canvas.via1_upright(x, y)
    metal2_line(canvas, n01, tree[2], N01_LINE)
    metal2_line(canvas, n23, tree[0], N23_LINE)
    metal2_line(canvas, tree[1], tree_pad, TREE_LINE)
    metal2_drop(canvas, tree_pad, sum(TREE_LINE) / 2, tree_y)

    # PINS
    pins = []
    for port, strap_x, track in (("A0", a01[0], 1), ("A1", a01[2], 4), ("A3", a23[0], 8), ("A2", a23[2], 11)):
        pin_x = tech.pin_x(track, SITES)
        canvas.square("Via1", pin_x, DATA_VIA_Y, VIA)
        canvas.rect("Metal1", min(pin_x - VIA / 2 - VIA_M1_SIDE, strap_x - 0.08), DATA_VIA_Y - VIA / 2 - VIA_M1_END,
                    max(pin_x + VIA / 2 + VIA_M1_SIDE, strap_x + 0.08), DATA_VIA_Y + VIA / 2 + VIA_M1_END)
        pins.append((port, track, *DATA_PIN))

    x_pin = tech.pin_x(12, SITES)
    canvas.square("Via1", x_pin, OUTPUT_VIA_Y, VIA)
    canvas.rect("Metal1", x_pin - VIA / 2 - VIA_M1_SIDE, OUTPUT_VIA_Y - VIA / 2 - VIA_M1_END,
                OUT + 0.08, OUTPUT_VIA_Y + VIA / 2 + VIA_M1_END)
    pins += [("S0", 6, *MIDDLE_PIN), ("X", 12, *MIDDLE_PIN), ("S1", 21, *MIDDLE_PIN)]
    return canvas, SITES, pins
