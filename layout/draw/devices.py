import klayout.db as db

from tech import sg13g2_slice as tech

# KIT RULES USED BY THE HELPERS

CONT = tech.rule("Cnt.a")  # 0.16
CONT_SPACE = tech.rule("Cnt.b")
CONT_IN_ACTIV = tech.rule("Cnt.c")
CONT_IN_POLY = tech.rule("Cnt.d")
CONT_TO_GATE = tech.rule("Cnt.f")
GATE_LENGTH = tech.rule("Gat.a")
GATE_ENDCAP = tech.rule("Gat.c")
VIA = tech.rule("V1.a")  # 0.19
VIA_M1_SIDE = tech.rule("V1.c")
VIA_M1_END = tech.rule("V1.c1")
CONT_M1_END = tech.rule("M1.c1")
METAL1_WIDTH = tech.rule("M1.a")
METAL1_AREA = tech.rule("M1.d")

CONTACTED_PITCH = GATE_LENGTH + 2 * CONT_TO_GATE + CONT  # 0.51
POLY_PAD = CONT + 2 * CONT_IN_POLY  # poly landing of one contact


class Canvas:
    """A cell with rectangles drawn in um on the kit's layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in tech.LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(tech.dbu(min(x1, x2)), tech.dbu(min(y1, y2)),
                     tech.dbu(max(x1, x2)), tech.dbu(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, tech.dbu(x), tech.dbu(y)))

    def device_rows(self, left, last_column, n_row, p_row):
        """N and P strips from `left` to past contact column `last_column`; returns both rows' contact centres."""
        right = diffusion_right(left, last_column)
        self.diffusion(left, right, *n_row)
        self.diffusion(left, right, *p_row)
        return contact_ys(*n_row), contact_ys(*p_row)

    # CONTACTS AND VIAS

    def contact(self, x, y):
        self.square("Cont", x, y, CONT)

    def contact_column(self, x, ys):
        for y in ys:
            self.contact(x, y)

    def via1(self, x, y):
        """Via1 with a Metal1 landing: endcap enclosure left and right."""
        self.square("Via1", x, y, VIA)
        self.rect("Metal1", x - VIA / 2 - VIA_M1_END, y - VIA / 2 - VIA_M1_SIDE,
                  x + VIA / 2 + VIA_M1_END, y + VIA / 2 + VIA_M1_SIDE)

    def via1_upright(self, x, y, area=False, downwards=False):
        """Via1 whose Metal1 endcaps lie above and below. With `area` the landing stretches to the Metal1
        minimum area, about the via or, with `downwards`, below it only."""
        width = VIA + 2 * VIA_M1_SIDE
        top, bottom = y + VIA / 2 + VIA_M1_END, y - VIA / 2 - VIA_M1_END
        height = max(top - bottom, grid_up(METAL1_AREA / width)) if area else top - bottom
        if not downwards:
            top = y + height / 2
        self.square("Via1", x, y, VIA)
        self.rect("Metal1", x - width / 2, top - height, x + width / 2, top)

    # DEVICES

    def diffusion(self, x1, x2, y1, y2):
        self.rect("Activ", x1, y1, x2, y2)

    def gate(self, x, y1, y2):
        """Vertical poly stripe centred on x, y1 and y2 already past the diffusion."""
        self.rect("GatPoly", x - GATE_LENGTH / 2, y1, x + GATE_LENGTH / 2, y2)

    def poly_landing(self, x, y):
        """Poly landing with one contact; its Metal1 is the caller's."""
        self.square("GatPoly", x, y, POLY_PAD)
        self.contact(x, y)

    def poly_contact(self, x, y):
        """Poly landing with one contact and a Metal1 pad of endcap enclosure."""
        self.poly_landing(x, y)
        self.rect("Metal1", x - CONT / 2 - CONT_M1_END, y - CONT / 2,
                  x + CONT / 2 + CONT_M1_END, y + CONT / 2)

    def strap(self, x, y1, y2, width=METAL1_WIDTH):
        """Vertical Metal1 strap over a contact column."""
        self.rect("Metal1", x - width / 2, y1, x + width / 2, y2)

    def pad_bar(self, contact_x, via_x, y):
        """Horizontal Metal1 from a poly contact to a Via1 landing, long enough for M1.d."""
        height = VIA + 2 * VIA_M1_SIDE
        start = contact_x - CONT / 2 - CONT_M1_END
        end = via_x + VIA / 2 + VIA_M1_END
        end = max(end, start + grid_up(METAL1_AREA / height))
        self.rect("Metal1", start, y - height / 2, end, y + height / 2)

    def pad_square(self, x, y):
        """Square Metal1 pad of at least the M1.d area."""
        half = grid_up(METAL1_AREA ** 0.5) / 2
        self.rect("Metal1", x - half, y - half, x + half, y + half)


def grid_up(um):
    """um rounded up to an even number of manufacturing grid steps."""
    step = 2 * tech.rule("grid")
    return round(-(-round(um / step, 6) // 1) * step, 4)


def below(y):
    """Lower end of Metal1 that covers a contact centred on y with endcap enclosure."""
    return y - CONT / 2 - CONT_M1_END


def above(y):
    """Upper end of Metal1 that covers a contact centred on y with endcap enclosure."""
    return y + CONT / 2 + CONT_M1_END


def diffusion_right(left, last_column):
    """Right edge of a strip whose last contact column is `last_column`."""
    return column_x(left, last_column) + CONT / 2 + CONT_IN_ACTIV


def contact_ys(low, high):
    """Contact centres filling a diffusion strip from low to high, packed from the bottom."""
    first = low + CONT_IN_ACTIV + CONT / 2
    ys = []
    y = first
    while y + CONT / 2 + CONT_IN_ACTIV <= high + 1e-9:
        ys.append(round(y, 4))
        y += CONT + CONT_SPACE
    return ys


def column_x(left, index):
    """Centre of diffusion contact column `index` of a strip whose left edge is `left`."""
    return left + CONT_IN_ACTIV + CONT / 2 + index * CONTACTED_PITCH


def gate_x(left, index):
    """Centre of gate `index` of a contacted strip whose left edge is `left`."""
    return column_x(left, index) + CONTACTED_PITCH / 2
