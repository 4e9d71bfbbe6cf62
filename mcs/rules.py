"""SG13G2 rule values the generator needs, kept once under the deck's rule
names (values of libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json),
and the row template the kit's standard cells use (sg13g2_stdcell.lef/.gds)."""
import json
import os
from pathlib import Path

from . import spec

DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
NAMES = ["Gat_a", "Gat_b", "Gat_c", "Gat_d", "Act_a", "Act_b", "Act_c",
         "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "M1_a", "M1_b",
         "M1_c1", "NW_c", "NW_d", "pSD_c", "pSD_i", "pSD_j", "pSD_k",
         "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b", "Mn_c", "Mn_d"]


def _load():
    """Rule values read from the installed kit, so a kit update shows here."""
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2" / DECK_JSON
    if not root or not path.exists():
        raise SystemExit(f"error: IHP kit not found: {path} is missing "
                         "(set PDK_ROOT to the folder holding ihp-sg13g2)")
    table = {}

    def walk(d):
        for k, v in d.items():
            if isinstance(v, dict):
                walk(v)
            else:
                table[k] = v
    walk(json.loads(path.read_text()))
    missing = [n for n in NAMES if n not in table]
    if missing:
        raise SystemExit(f"error: {path} lacks rules {missing}")
    return {n: float(table[n]) for n in NAMES}


R = _load()
GRID = 0.005

# Layers (GDS layer, datatype), kit names.
Activ, GatPoly, Cont, Metal1 = (1, 0), (5, 0), (6, 0), (8, 0)
Metal1_pin, Metal1_text = (8, 2), (8, 25)
Via1, Metal2 = (19, 0), (10, 0)
pSD, NWell, prBoundary = (14, 0), (31, 0), (189, 4)

# Row template of the kit's cells: CoreSite 0.48 x 3.78, rails centred on
# the cell edges, ties under the rails, NWell and pSD where the kit puts them.
SITE_W, ROW_H = spec.LIBRARY["site_width_um"], spec.LIBRARY["row_height_um"]
RAIL_HW = 0.22          # half height of the 0.44 um Metal1 rails
TIE_HW = 0.15           # half height of the full-width tie Activ strips
NWELL_Y0, NWELL_Y1, NWELL_OVER = 1.75, 4.17, 0.24   # NWell y 1.75..4.17, 0.24 past the sides
PSD_Y0, PSD_Y1, PSD_OVER = 1.76, 3.60, 0.07   # pSD over the p devices
PSD_TIE_HW = 0.18       # pSD over the p+ tie under VSS
TIE_PITCH = SITE_W      # one tie contact per site, at 0.24 + 0.48 k

# Device rows derived from the rules: n gates keep pSD.j from the p+ tie's
# pSD, p gates keep pSD.i inside the pSD that stops short of the n+ tie.
N_Y0 = PSD_TIE_HW + R["pSD_j"]                     # 0.48
P_Y1 = PSD_Y1 - R["pSD_i"]                         # 3.30
N_YMAX = NWELL_Y0 - R["NW_d"]                      # n+ Activ stays NW.d from NWell
P_YMIN = NWELL_Y0 + R["NW_c"]                      # p+ Activ NW.c inside NWell

# Column grid: slots (diffusion contacts) and gates alternate at half pitch.
SLOT_W = R["Cnt_a"] + 2 * R["Cnt_f"]               # 0.38 between gate edges
HALF_PITCH = (SLOT_W + R["Gat_a"]) / 2             # 0.255
SLOT_HW = R["Cnt_a"] / 2 + R["Cnt_c"]              # Activ past an end contact
CNT_PITCH = R["Cnt_a"] + R["Cnt_b"]
PAD_HW = R["Cnt_a"] / 2 + R["Cnt_d"]               # poly pad around a gate contact
M1_HW = R["M1_a"] / 2
EDGE_X = R["Act_b"] / 2 + SLOT_HW                  # first slot centre from the cell edge

# Via1 jumpers: the Metal1 landing has V1.c1 endcaps along the track and
# V1.c at the sides; Metal2 runs vertically with M2.c1 endcaps.
V1_HW = R["V1_a"] / 2
V1_LAND = (V1_HW + R["V1_c1"], V1_HW + R["V1_c"])     # half width, half height on Metal1
M2_HW = R["Mn_a"] / 2
M2_c1 = 0.05          # M2.c1, written as a literal in sg13g2_maximal.drc (no json key)
M2_END = V1_HW + M2_c1
