"""Slice template for IHP SG13G2 and the lclayout technology description.

The template values below are the row template of sg13g2_stdcell. Rule values
(widths, spaces, enclosures) come from the kit's rule table at import.
"""

import json
import os
from pathlib import Path

# KIT RULE TABLE

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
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


def pin_x(k, sites):
    """Centre of Metal2 pin track k in a slice of `sites` sites."""
    if not 1 <= k <= sites - 1:
        raise ValueError(f"pin track {k} is outside 1..{sites - 1} for {sites} sites")
    return k * SITE
