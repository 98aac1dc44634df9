import json
import os
from pathlib import Path

# KIT RULE TABLE

if not os.environ.get("PDK_ROOT"):
    raise OSError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / "ihp-sg13g2"
RULE_TABLE = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def _load_rules(path):
    if not path.is_file():
        raise FileNotFoundError(f"kit rule table not found: {path} (is PDK_ROOT set?)")
    with open(path) as handle:
        table = json.load(handle)
    try:
        return table["drc_rules"]
    except KeyError:
        raise ValueError(f"kit rule table has no drc_rules section: {path}") from None


RULES = _load_rules(RULE_TABLE)


def rule(name):
    """A rule value in um, by the kit's name with '.' or '_' (Gat.a, Cnt_f)."""
    key = name.replace(".", "_")
    value = RULES.get(key)
    if not isinstance(value, (int, float)):
        raise KeyError(f"rule {name} is not a number in the kit's rule table")
    return float(value)


# DATABASE UNIT

DBU = 0.001  # um per database unit, as the kit's GDS


def dbu(um):
    """um to integer database units, refusing values off the 5 nm grid."""
    value = round(um / DBU)
    grid = round(rule("grid") / DBU)
    if value % grid:
        raise ValueError(f"{um} um is off the {rule('grid')} um manufacturing grid")
    return value


# LAYERS (GDS layer, datatype)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# SLICE TEMPLATE

TRACK_Y = 0.42  # Metal1 and Metal3 pitch of the tech LEF
TRACKS = 9
PITCH = TRACKS * TRACK_Y  # cell height, 3.78 um
SITE = 0.48  # CoreSite width and Metal2 pitch of the tech LEF, offset 0

RAIL_WIDTH = 0.44  # Metal1, centred on y = 0 and y = PITCH

# The block's power grid leaves 2.2 um x 0.44 um Metal2 pads on the rails, and
# Mn.e asks its wide-metal space from them, so Metal2 keeps off the rail bands.
M2_KEEPOUT = RAIL_WIDTH / 2 + rule("Mn.e")  # 0.46 um from each rail centre line
M2_LOW = M2_KEEPOUT
M2_HIGH = PITCH - M2_KEEPOUT

PIN_MIN_WIDTH = rule("Mn.a")  # 0.20 um

NWELL_LOW = 1.75
NWELL_HIGH = 4.17
NWELL_OVERHANG = 0.24  # past each side edge

PSD_PMOS_LOW = 1.76
PSD_PMOS_HIGH = 3.60
PSD_TAP_LOW = -0.18
PSD_TAP_HIGH = 0.18
PSD_OVERHANG = 0.07  # past each side edge

TAP_MIN_WIDTH = rule("NBL.a")  # 1.0 um, for ntap1 and ptap1
TAP_ACTIV_HALF = 0.15  # tap Activ from 0.15 um below to 0.15 um above each rail centre


def pin_band(j):
    """Shortest pin (y_low, y_high) that holds a Via2 landing on Metal3 tracks j and j + 1: Metal2 of
    minimum area at the minimum width, centred on the two tracks."""
    reach = (rule("Mn.d") / PIN_MIN_WIDTH - TRACK_Y) / 2
    low, high = round(j * TRACK_Y - reach, 3), round((j + 1) * TRACK_Y + reach, 3)
    if low < M2_LOW - 1e-9 or high > M2_HIGH + 1e-9:
        raise ValueError(f"a pin on Metal3 tracks {j} and {j + 1} reaches into the Metal2 keep-out")
    return low, high


def pin_x(k, sites):
    """Centre of Metal2 pin track k in a slice of `sites` sites."""
    if not 1 <= k <= sites - 1:
        raise ValueError(f"pin track {k} is outside 1..{sites - 1} for {sites} sites")
    return k * SITE


# LCLAYOUT TECHNOLOGY

# lclayout loads this file as its tech module. Its sizes are integers in
# database units, its layers are lclayout's own layer names, and the objects
# that need lclayout itself are made on first access by __getattr__ below, so
# a plain import of this module never imports lclayout.

l_nwell = "nwell"
l_pwell = "pwell"
l_ndiffusion = "ndiffusion"
l_pdiffusion = "pdiffusion"
l_nplus = "nplus"
l_pplus = "pplus"
l_poly = "poly"
l_ndiff_contact = "ndiff_contact"
l_pdiff_contact = "pdiff_contact"
l_poly_contact = "poly_contact"
l_metal1 = "metal1"
l_metal1_label = "metal1_label"
l_metal1_pin = "metal1_pin"
l_via1 = "via1"
l_metal2 = "metal2"
l_metal2_label = "metal2_label"
l_metal2_pin = "metal2_pin"
l_abutment_box = "abutment_box"

db_unit = DBU * 1e-6  # metres


def _area(um2):
    return round(um2 / DBU ** 2)


# Unit cell
# lclayout puts one gate in each unit column and makes a cell one unit wider
# than its columns, so the unit is the contacted gate pitch (0.51 um) rounded
# up to whole 0.48 um sites, 0.96 um, which keeps every width on the site grid.
GATE_PITCH = rule("Gat.a") + 2 * rule("Cnt.f") + rule("Cnt.a")
UNIT_SITES = -(-dbu(GATE_PITCH) // dbu(SITE))
unit_cell_width = dbu(UNIT_SITES * SITE)
unit_cell_height = dbu(PITCH)

# Routing grid
routing_grid_pitch_x = dbu(SITE)
routing_grid_pitch_y = dbu(TRACK_Y)
grid_offset_x = routing_grid_pitch_x
grid_offset_y = routing_grid_pitch_y
grid_ys = [dbu(track * TRACK_Y) for track in range(1, TRACKS)]

# Rails and pins
power_layer = [l_metal1]
power_rail_width = dbu(RAIL_WIDTH)
pin_layer = l_metal2
minimum_pin_width = dbu(PIN_MIN_WIDTH)

# Transistors
transistor_channel_width_sizing = 1.0
gate_length = dbu(rule("Gat.a"))
gate_extension = dbu(rule("Gat.c"))
minimum_gate_width_nfet = dbu(rule("Act.a"))
minimum_gate_width_pfet = dbu(rule("Act.a"))

# Active to the cell edge, the least that lclayout accepts
transistor_offset_y = max(
    (dbu(rule("Act.b")) + 1) // 2,
    dbu(rule("Gat.c")) + (dbu(rule("Gat.b")) + 1) // 2,
)

# Routing layers and directions
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_nplus: "",
    l_pplus: "",
    l_poly: "v",
    l_metal1: "hv",
    l_metal2: "hv",
}

# Wire and via sizes
wire_width = {
    l_ndiffusion: dbu(rule("Act.a")),
    l_pdiffusion: dbu(rule("Act.a")),
    l_nplus: dbu(rule("Act.a")),
    l_pplus: dbu(rule("Act.a")),
    l_poly: dbu(rule("Gat.a")),
    l_metal1: dbu(rule("M1.a")),
    l_metal2: dbu(rule("Mn.a")),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: dbu(rule("Cnt.a")),
    l_pdiff_contact: dbu(rule("Cnt.a")),
    l_poly_contact: dbu(rule("Cnt.a")),
    l_via1: dbu(rule("V1.a")),
}

minimum_width = {
    l_ndiffusion: dbu(rule("Act.a")),
    l_pdiffusion: dbu(rule("Act.a")),
    l_poly: dbu(rule("Gat.a")),
    l_metal1: dbu(rule("M1.a")),
    l_metal2: dbu(rule("Mn.a")),
}

# Spacing
min_spacing = {
    (l_ndiffusion, l_ndiffusion): dbu(rule("Act.b")),
    (l_pdiffusion, l_ndiffusion): dbu(rule("Act.b")),
    (l_pdiffusion, l_pdiffusion): dbu(rule("Act.b")),
    (l_nplus, l_nplus): dbu(rule("Act.b")),
    (l_pplus, l_pplus): dbu(rule("Act.b")),
    (l_nplus, l_ndiffusion): dbu(rule("Act.b")),
    (l_nplus, l_pdiffusion): dbu(rule("Act.b")),
    (l_pplus, l_ndiffusion): dbu(rule("Act.b")),
    (l_pplus, l_pdiffusion): dbu(rule("Act.b")),
    (l_nwell, l_nwell): dbu(rule("NW.b")),
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): dbu(rule("NW.b")),
    (l_poly, l_poly): dbu(rule("Gat.b")),
    (l_poly, l_ndiffusion): dbu(rule("Gat.d")),
    (l_poly, l_pdiffusion): dbu(rule("Gat.d")),
    (l_poly, l_nplus): dbu(rule("Gat.d")),
    (l_poly, l_pplus): dbu(rule("Gat.d")),
    (l_poly, l_ndiff_contact): dbu(rule("Cnt.f")),
    (l_poly, l_pdiff_contact): dbu(rule("Cnt.f")),
    (l_ndiffusion, l_poly_contact): dbu(rule("Cnt.e")),
    (l_pdiffusion, l_poly_contact): dbu(rule("Cnt.e")),
    (l_ndiff_contact, l_ndiff_contact): dbu(rule("Cnt.b")),
    (l_pdiff_contact, l_pdiff_contact): dbu(rule("Cnt.b")),
    (l_pdiff_contact, l_ndiff_contact): dbu(rule("Cnt.b")),
    (l_poly_contact, l_poly_contact): dbu(rule("Cnt.b")),
    (l_ndiff_contact, l_poly_contact): dbu(rule("Cnt.b")),
    (l_pdiff_contact, l_poly_contact): dbu(rule("Cnt.b")),
    (l_metal1, l_metal1): dbu(rule("M1.b")),
    (l_via1, l_via1): dbu(rule("V1.b")),
    (l_metal2, l_metal2): dbu(rule("Mn.b")),
}

# Enclosure
# lclayout draws square landing pads, so metal takes the end-of-line value
# on all four sides. Its pwell stops where the NWell starts, so the p-tap
# keeps the NWell space to P+ Activ from the pwell edge.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): dbu(rule("Cnt.c")),
    (l_pdiffusion, l_pdiff_contact): dbu(rule("Cnt.c")),
    (l_nplus, l_ndiff_contact): dbu(rule("Cnt.c")),
    (l_pplus, l_pdiff_contact): dbu(rule("Cnt.c")),
    (l_poly, l_poly_contact): dbu(rule("Cnt.d")),
    (l_metal1, l_ndiff_contact): dbu(rule("M1.c1")),
    (l_metal1, l_pdiff_contact): dbu(rule("M1.c1")),
    (l_metal1, l_poly_contact): dbu(rule("M1.c1")),
    (l_metal1, l_via1): dbu(rule("V1.c1")),
    (l_metal2, l_via1): dbu(rule("V1.c1")),
    (l_nwell, l_pdiffusion): dbu(rule("NW.c")),
    (l_nwell, l_nplus): dbu(rule("NW.e")),
    (l_pwell, l_pplus): dbu(rule("NW.f")),
}

# Notch and area
# Notch rules are given for the wells only. lclayout 0.0.18 fills notches on
# other layers polygon by polygon, and that step stops with a Region
# conversion error under KLayout 0.30; the wells it fills as whole regions.
minimum_notch = {
    l_nwell: dbu(rule("NW.b")),
    l_pwell: dbu(rule("NW.b")),
}
connectable_layers = {l_nwell, l_pwell}

min_area = {
    l_metal1: _area(rule("M1.d")),
    l_metal2: _area(rule("Mn.d")),
}

# Router costs
orientation_change_penalty = 100

weights_horizontal = {
    l_ndiffusion: 1,
    l_pdiffusion: 1,
    l_nplus: 1,
    l_pplus: 1,
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 2,
}
weights_vertical = dict(weights_horizontal)

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}

# Pairs in alphabetical order, as lclayout checks
multi_via = {
    (l_metal1, l_metal2): 1,
    (l_metal1, l_poly): 1,
}

# Output layers
# There is no drawn N+ layer in the kit: N+ Activ is Activ outside pSD.
output_map = {
    l_nwell: LAYERS["NWell"],
    l_ndiffusion: LAYERS["Activ"],
    l_pdiffusion: [LAYERS["Activ"], LAYERS["pSD"]],
    l_nplus: LAYERS["Activ"],
    l_pplus: [LAYERS["Activ"], LAYERS["pSD"]],
    l_poly: LAYERS["GatPoly"],
    l_ndiff_contact: LAYERS["Cont"],
    l_pdiff_contact: LAYERS["Cont"],
    l_poly_contact: LAYERS["Cont"],
    l_metal1: LAYERS["Metal1"],
    l_metal1_label: LAYERS["Metal1.text"],
    l_metal1_pin: LAYERS["Metal1.pin"],
    l_via1: LAYERS["Via1"],
    l_metal2: LAYERS["Metal2"],
    l_metal2_label: LAYERS["Metal2.text"],
    l_metal2_pin: LAYERS["Metal2.pin"],
    l_abutment_box: LAYERS["prBoundary"],
}


def _lclayout_objects():
    from lclayout.layout import layers
    from lclayout.writer.gds_writer import GdsWriter

    names = {value for key, value in globals().items() if key.startswith("l_")}
    unknown = sorted(names - set(layers.layermap))
    if unknown:
        raise ValueError(f"lclayout has no layers named {', '.join(unknown)}")

    return {
        "output_writers": [GdsWriter(db_unit=db_unit, output_map=output_map)],
        "via_layers": layers.via_layers,
        "layermap": layers.layermap,
    }


def __getattr__(name):
    if name in ("output_writers", "via_layers", "layermap"):
        objects = _lclayout_objects()
        globals().update(objects)
        return objects[name]
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
