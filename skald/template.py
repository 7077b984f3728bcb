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
PSD_EXT_X = 70            # substrate-tap pSD overhang past the left/right cell edge

# --- diffusion strips --------------------------------------------------------
N_BASE = 520              # NMOS Activ bottom edge (devices grow upward; pSD.j 0.30 from the tap pSD)
P_BASE = ROW_H - 520      # PMOS Activ top edge (devices grow downward)
NWELL_Y = ROW_H // 2      # the fixed NWell edge: NWell covers y >= 2520 (documented)
NWELL_TOP = ROW_H + 390   # NWell top: encloses the N+ tap by 0.24 (abuts the flipped row's)
NWELL_EXT_X = 310         # NWell overhang past the left/right cell edges
PSD_P_TOP = ROW_H - 180   # pSD over the PMOS strip: y in [NWELL_Y, PSD_P_TOP]
EDGE_MARGIN = 120         # min distance from a device Activ edge to the cell edge

# --- implant and well rules (IHP SG13G2, rule deck sg13g2_maximal.drc) -------
PSD_W = 310               # pSD.a  min pSD width
PSD_SPACE = 310           # pSD.b  min pSD space or notch
PSD_ENC_NW = 180          # pSD.c  min pSD enclosure of P+Activ in NWell
PSD_ENC_PW = 30           # pSD.c1 min pSD enclosure of P+Activ in PWell
PSD_TO_NACT_PW = 180      # pSD.d  min pSD space to unrelated N+Activ in PWell
PSD_TO_NACT_NW = 30       # pSD.d1 min pSD space to N+Activ in NWell
NW_ENC_NTIE = 240         # NW.e   min NWell enclosure of an N+Activ NWell tie
NW_TO_PTIE = 240          # NW.f   min NWell space to a P+Activ substrate tie

# pSD over the PMOS half overhangs the side edges just enough for a device Activ
# EDGE_MARGIN in (pSD.c), and no more: a tap cell's well tie sits pSD.d1 further in
PSD_P_EXT_X = PSD_ENC_NW - EDGE_MARGIN                    # 60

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
VIA2 = 190                # V2.a (Vn.a)
VIA2_ENC = 50             # Vn.c1: Metal2/Metal3 past Via2 on two opposite sides
VIA2_ENC_MIN = 5          # Vn.c: Metal2/Metal3 past Via2 on the other two sides

# --- drawn widths used by the generator ---------------------------------------
M1_WIRE = 200             # channel Metal1 wire
M1_PAD = 260              # Metal1 pad over a contact or Via1 (0.05 each side)
POLY_PAD = CONT + 2 * CONT_POLY_ENC   # 300
M2_WIRE = 200
M2_PAD = 290              # Metal2 pad over a Via1 (0.05 each side)

# --- tap cell (stick keyword 'tap'): a substrate tie and a well tie ------------
# Two sites wide, so that it abuts any cell, itself included (a one-site tap cannot:
# its pSD column would have to keep pSD.d from a device neighbour and half of pSD.b
# from another tap's column at once, and then hold no contact).
# Substrate tie: P+ Activ from the VSS tap up to TIE_P_TOP, under a pSD column.
# The column keeps pSD.d from a neighbour's N+ device Activ (EDGE_MARGIN past the
# edge) and half of pSD.b from the column of a tap beside it, and encloses the tie
# by pSD.c1; its top keeps pSD.b from the neighbours' pSD over the PMOS half, which
# starts at NWELL_Y (tighter than NW.f).
TAP_SITES = 2
TIE_PSD_INSET = max(PSD_TO_NACT_PW - EDGE_MARGIN,         # pSD.d: 60
                    PSD_SPACE // 2)                       # pSD.b / 2: 155
TIE_P_INSET = TIE_PSD_INSET + PSD_ENC_PW                  # 185
TIE_P_TOP = min(NWELL_Y - NW_TO_PTIE,                     # NW.f: 2280
                NWELL_Y - PSD_SPACE - PSD_ENC_PW)          # pSD.b + pSD.c1: 2180
TIE_PSD_TOP = TIE_P_TOP + PSD_ENC_PW                      # 2210
# Well tie: N+ Activ (no pSD) from TIE_N_BOT up to the VDD tap, pSD.d1 clear of the
# neighbours' pSD overhang (PSD_P_EXT_X), half of Act.b from a tap beside it, and
# enclosed by the NWell by NW.e.
TIE_N_INSET = max(PSD_P_EXT_X + PSD_TO_NACT_NW,           # pSD.d1: 90
                  ACT_SPACE // 2)                         # Act.b / 2: 105
TIE_N_BOT = NWELL_Y + NW_ENC_NTIE                         # 2760

# --- half-gate crossbar (docs/stick_format.md, "Half-gates") --------------------
# Two crossing nets meet the axis on adjacent Metal1 tracks; each ends on a poly pad
# (contact, 0.30 pad) at XBAR_C1 or XBAR_C2 from the axis, on the pad track; two poly
# bars (Gat.a wide) run across the axis above and below the pads.  A jumper closes the
# gap between a pad and a bar: Gat.a wide and exactly Gat.b long, the least gap that a
# pad and a bar may leave open, so an unjumpered site is legal and a jumpered one is the
# smallest poly that joins them.
XBAR_C1 = SITE_W // 2                     # inner pads, 0.24 from the axis: Gat.b between them
XBAR_C2 = XBAR_C1 + SITE_W                # outer pads: one pad pitch (0.30 + Gat.b) further out
JUMPER_W = L_MIN                          # Gat.a
JUMPER_L = POLY_SPACE                     # Gat.b
XBAR_BAR_OFF = POLY_PAD // 2 + JUMPER_L + L_MIN // 2     # pad centre to bar centre: 0.395

# --- GDS layers (layer, datatype) -------------------------------------------
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "prBoundary": (189, 4),
}


def um(v_dbu: int) -> float:
    return v_dbu * DBU_UM


def snap(v: float) -> int:
    """Round a dbu value up to the manufacturing grid."""
    return int(-(-round(v) // GRID) * GRID)
