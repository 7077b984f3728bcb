"""The Skald row template: every fixed dimension, in database units (1 dbu = 1 nm).

One place for the numbers; docs/template.md explains them.  Rule values quoted in
comments are the IHP SG13G2 values (sg13g2_tech_mod.json / the kit DRC deck).
"""

DBU_UM = 0.001            # um per database unit
GRID = 5                  # manufacturing grid, nm

# --- row and site -----------------------------------------------------------
SITE_NAME = "SkaldSite"
SITE_W = 480              # site width (= Metal2 vertical pitch)
TRACK = 420               # Metal1/Metal3 horizontal pitch
N_TRACKS = 12
ROW_H = N_TRACKS * TRACK  # 5040

# --- supply rails (Metal1), centred on the bottom (VSS) and top (VDD) edges --
RAIL_W = 440
# --- Metal2 cage ---------------------------------------------------------------
CAGE_BAR_W = 400          # horizontal Metal2 bar over each rail, centred on the edge
CAGE_POST_W = 200         # vertical Metal2 post, centred on the left/right cell edge
CAGE_GAP = 420            # gap between the VSS post and the VDD post, centred at ROW_H/2
CAGE_VIA_PITCH = SITE_W   # rail-to-cage Via1 every site, at x = SITE_W/2 + k*SITE_W
# --- taps: Activ strips under the rails --------------------------------------
TAP_W = 300               # tap Activ height, centred on the edge
PSD_TAP_W = 440           # pSD over the substrate tap, centred on the VSS edge (pSD.k area on a 1-site fill)
PSD_EXT_X = 70            # pSD / tap implant overhang past the left/right cell edge

# --- diffusion strips --------------------------------------------------------
N_BASE = 520              # NMOS Activ bottom edge (devices grow upward; pSD.j 0.30 from the tap pSD)
P_BASE = ROW_H - 520      # PMOS Activ top edge (devices grow downward)
NWELL_Y = ROW_H // 2      # the fixed NWell edge: NWell covers y >= 2520 (documented)
NWELL_TOP = ROW_H + 390   # NWell top: encloses the N+ tap by 0.24 (abuts the flipped row's)
NWELL_EXT_X = 310         # NWell overhang past the left/right cell edges
PSD_P_TOP = ROW_H - 180   # pSD over the PMOS strip: y in [NWELL_Y, PSD_P_TOP]
EDGE_MARGIN = 120         # min distance from a device Activ edge to the cell edge

# --- rule values used to compact the columns (IHP SG13G2) --------------------
L_MIN = 130               # Gat.a
CONT = 160                # Cnt.a (exact)
CONT_SPACE = 180          # Cnt.b
CONT_ACT_ENC = 70         # Cnt.c
CONT_POLY_ENC = 70        # Cnt.d
CONT_POLY_TO_ACT = 140    # Cnt.e
CONT_TO_GATE = 110        # Cnt.f
POLY_SPACE = 180          # Gat.b
POLY_ENDCAP = 180         # Gat.c
POLY_TO_ACT = 70          # Gat.d
ACT_W = 150               # Act.a
ACT_SPACE = 210           # Act.b
M1_W = 160                # M1.a
M1_SPACE = 180            # M1.b
M1_AREA = 90000           # M1.d, nm^2
M2_W = 200                # M2.a
M2_SPACE = 210            # M2.b
M2_AREA = 144000          # M2.d, nm^2
VIA1 = 190                # V1.a
VIA1_SPACE = 220          # V1.b

# --- drawn widths used by the generator ---------------------------------------
M1_WIRE = 200             # channel Metal1 wire
M1_PAD = 260              # Metal1 pad over a contact or Via1 (0.05 each side)
POLY_PAD = CONT + 2 * CONT_POLY_ENC   # 300
M2_WIRE = 200
M2_PAD = 290              # Metal2 pad over a Via1 (0.05 each side)

# --- GDS layers (layer, datatype) -------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "NWell": (31, 0), "prBoundary": (189, 4),
}


def um(v_dbu: int) -> float:
    return v_dbu * DBU_UM


def snap(v: float) -> int:
    """Round a dbu value up to the manufacturing grid."""
    return int(-(-round(v) // GRID) * GRID)
