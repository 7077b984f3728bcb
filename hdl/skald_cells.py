"""Skald cell schematics as Hdl21 modules.

Each cell is a schematic, written independently of any layout, from the
ihp_hdl21 primitives LV_NMOS / LV_PMOS (sg13_lv_nmos / sg13_lv_pmos).
Sizes are in micrometres (``x * µ``); a plain number would be metres.

Run inside .venv-hdl (see hdl/README.md).
"""

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# ---------------------------------------------------------------------------
# Device sizes (um).  Change them here.
# ---------------------------------------------------------------------------
L_MIN = 0.13  # LV gate length, all devices

# skald_c2_1: static weak-keeper Muller C-element
C2_W_PSTACK = 1.5  # MPA, MPB   (series pull-up  A,B -> xn)
C2_W_NSTACK = 0.74  # MNA, MNB  (series pull-down A,B -> xn)
C2_W_PINV = 1.12  # MPI        (output inverter xn -> Q)
C2_W_NINV = 0.74  # MNI
C2_W_PKEEP = 0.15  # MPK       (weak keeper inverter Q -> xn)
C2_W_NKEEP = 0.15  # MNK

# skald_ac2_1: asymmetric C-element (Q rises on A and P, falls on A alone)
AC2_W_PUP = 1.0  # MPA        (single pull-up A -> xn)
AC2_W_NSTACK = 0.74  # MNA, MNP  (series pull-down A,P -> xn)
AC2_W_PINV = 1.12  # MPI        (output inverter xn -> Q)
AC2_W_NINV = 0.74  # MNI
AC2_W_PKEEP = 0.15  # MPK       (weak keeper inverter Q -> xn)
AC2_W_NKEEP = 0.15  # MNK

# skald_or4_1: four-input OR = NOR4 + inverter
OR4_W_PSTACK = 1.0  # MPA..MPD  (series pull-up of the NOR)
OR4_W_NPAR = 0.55  # MNA..MND   (parallel pull-down of the NOR)
OR4_W_PINV = 1.12  # MPI        (output inverter xn -> X)
OR4_W_NINV = 0.74  # MNI

# skald_inv_1 / skald_inv_2 / skald_inv_4: inverters, drawn as 1, 2 or 4 equal
# fingers in parallel (the kit's sg13g2_inv_1 is N 0.74 / P 1.12; inv_2 and inv_4
# are two and four times that).  Widths are per finger.
INV_W_N = 0.74  # MN1 ... MNk
INV_W_P = 1.12  # MP1 ... MPk

# skald_buf_2: two-stage buffer A -> n1 -> X (as the kit's sg13g2_buf_2)
BUF2_W_N1 = 0.64  # MN0   (first stage A -> n1)
BUF2_W_P1 = 1.0  # MP0
BUF2_W_N2 = 0.74  # MN1, MN2 (second stage n1 -> X, two fingers)
BUF2_W_P2 = 1.12  # MP1, MP2

# skald_tiehi_1 / skald_tielo_1: tie cells.  The output comes through the
# channel of the driver device, whose gate is held by a diode-connected device
# of the other type (a gate input is never tied to a rail directly).
TIEHI_W_NDIODE = 0.3  # MND  (d = g = n1, s = VSS: holds n1 low)
TIEHI_W_PDRV = 1.12  # MPD   (g = n1, s = VDD, d = HI)
TIELO_W_PDIODE = 0.3  # MPD  (d = g = n1, s = VDD: holds n1 high)
TIELO_W_NDRV = 0.74  # MND   (g = n1, s = VSS, d = LO)


# skald_san2_1: dual-rail QDI AND (SecLib SAN2), a mirrored half-gate.  Per half:
# two C-elements (as skald_c2_1), two programmed NOR2 and a NAND2 (the OR4 of one
# output rail, split as NAND2(NOR2, NOR2)).
SAN2_W_CPSTACK = 1.5  # C-element series pull-up (A rail at VDD, B rail at x)
SAN2_W_CNSTACK = 0.74  # C-element series pull-down (A rail at VSS, B rail at x)
SAN2_W_CPKEEP = 0.15  # C-element weak keeper C -> x
SAN2_W_CNKEEP = 0.15
SAN2_W_CPINV = 1.12  # C-element output inverter x -> C
SAN2_W_CNINV = 0.74
SAN2_W_NORP = 0.3  # NOR2 pull-up: two series stacks in parallel, in opposite order
SAN2_W_NORN = 0.3  # NOR2 pull-down: two parallel devices per input
SAN2_W_NANDP = 0.56  # NAND2 pull-up: two parallel fingers per input
SAN2_W_NANDN = 0.5  # NAND2 pull-down: two series stacks in parallel, in opposite order


def _nmos(w: float, l: float = L_MIN):
    return LV_NMOS(IhpMosParams(w=w * µ, l=l * µ, ng=1, m=1))


def _pmos(w: float, l: float = L_MIN):
    return LV_PMOS(IhpMosParams(w=w * µ, l=l * µ, ng=1, m=1))


@h.module
class skald_c2_1:
    """Two-input Muller C-element, static, with a weak keeper.

    xn = NOT C(A, B) through series stacks; Q = NOT xn; the weak inverter
    Q -> xn holds xn while A != B.
    """

    # Port order is the subckt pin order: A B Q VDD VSS
    A = h.Input()
    B = h.Input()
    Q = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    xn = h.Signal()
    p1 = h.Signal()
    n1 = h.Signal()

    # Series stacks (d g s b)
    MPA = _pmos(C2_W_PSTACK)(d=p1, g=A, s=VDD, b=VDD)
    MPB = _pmos(C2_W_PSTACK)(d=xn, g=B, s=p1, b=VDD)
    MNA = _nmos(C2_W_NSTACK)(d=n1, g=A, s=VSS, b=VSS)
    MNB = _nmos(C2_W_NSTACK)(d=xn, g=B, s=n1, b=VSS)
    # Output inverter xn -> Q
    MPI = _pmos(C2_W_PINV)(d=Q, g=xn, s=VDD, b=VDD)
    MNI = _nmos(C2_W_NINV)(d=Q, g=xn, s=VSS, b=VSS)
    # Weak keeper inverter Q -> xn
    MPK = _pmos(C2_W_PKEEP)(d=xn, g=Q, s=VDD, b=VDD)
    MNK = _nmos(C2_W_NKEEP)(d=xn, g=Q, s=VSS, b=VSS)


@h.module
class skald_ac2_1:
    """Asymmetric C-element, static, with a weak keeper.

    Q rises once A and P are both high and falls once A is low; P acts only on
    the rising side.  xn is pulled down by NMOS A and P in series and pulled up
    by PMOS A alone; Q = NOT xn; the weak inverter Q -> xn holds xn while A is
    high and P low.
    """

    # Port order is the subckt pin order: A P Q VDD VSS
    A = h.Input()
    P = h.Input()
    Q = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    xn = h.Signal()
    n1 = h.Signal()

    # Pull-up: A alone (d g s b)
    MPA = _pmos(AC2_W_PUP)(d=xn, g=A, s=VDD, b=VDD)
    # Pull-down: P and A in series, P at the xn end: while A is high and P low,
    # n1 sits at VSS through MNA, so P's rise discharges xn alone
    MNP = _nmos(AC2_W_NSTACK)(d=xn, g=P, s=n1, b=VSS)
    MNA = _nmos(AC2_W_NSTACK)(d=n1, g=A, s=VSS, b=VSS)
    # Output inverter xn -> Q
    MPI = _pmos(AC2_W_PINV)(d=Q, g=xn, s=VDD, b=VDD)
    MNI = _nmos(AC2_W_NINV)(d=Q, g=xn, s=VSS, b=VSS)
    # Weak keeper inverter Q -> xn
    MPK = _pmos(AC2_W_PKEEP)(d=xn, g=Q, s=VDD, b=VDD)
    MNK = _nmos(AC2_W_NKEEP)(d=xn, g=Q, s=VSS, b=VSS)


@h.module
class skald_or4_1:
    """Four-input OR: a NOR4 (four series PMOS, four parallel NMOS) into an
    inverter.  X = A + B + C + D."""

    # Port order is the subckt pin order: A B C D X VDD VSS
    A = h.Input()
    B = h.Input()
    C = h.Input()
    D = h.Input()
    X = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    xn = h.Signal()
    p1 = h.Signal()
    p2 = h.Signal()
    p3 = h.Signal()

    # NOR4 pull-up: VDD - D - C - B - A - xn
    MPD = _pmos(OR4_W_PSTACK)(d=p3, g=D, s=VDD, b=VDD)
    MPC = _pmos(OR4_W_PSTACK)(d=p2, g=C, s=p3, b=VDD)
    MPB = _pmos(OR4_W_PSTACK)(d=p1, g=B, s=p2, b=VDD)
    MPA = _pmos(OR4_W_PSTACK)(d=xn, g=A, s=p1, b=VDD)
    # NOR4 pull-down: four in parallel
    MNA = _nmos(OR4_W_NPAR)(d=xn, g=A, s=VSS, b=VSS)
    MNB = _nmos(OR4_W_NPAR)(d=xn, g=B, s=VSS, b=VSS)
    MNC = _nmos(OR4_W_NPAR)(d=xn, g=C, s=VSS, b=VSS)
    MND = _nmos(OR4_W_NPAR)(d=xn, g=D, s=VSS, b=VSS)
    # Output inverter xn -> X
    MPI = _pmos(OR4_W_PINV)(d=X, g=xn, s=VDD, b=VDD)
    MNI = _nmos(OR4_W_NINV)(d=X, g=xn, s=VSS, b=VSS)


@h.module
class skald_fill_1:
    """Filler: supply rails only, no devices."""

    VDD = h.Inout()
    VSS = h.Inout()








@h.module
class skald_inv_1:
    """Inverter, Y = !A."""

    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    MP1 = _pmos(INV_W_P)(d=Y, g=A, s=VDD, b=VDD)
    MN1 = _nmos(INV_W_N)(d=Y, g=A, s=VSS, b=VSS)


@h.module
class skald_inv_2:
    """Inverter, Y = !A, twice the drive of skald_inv_1 (two fingers)."""

    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    MP1 = _pmos(INV_W_P)(d=Y, g=A, s=VDD, b=VDD)
    MP2 = _pmos(INV_W_P)(d=Y, g=A, s=VDD, b=VDD)
    MN1 = _nmos(INV_W_N)(d=Y, g=A, s=VSS, b=VSS)
    MN2 = _nmos(INV_W_N)(d=Y, g=A, s=VSS, b=VSS)


@h.module
class skald_inv_4:
    """Inverter, Y = !A, four times the drive of skald_inv_1 (four fingers)."""

    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    MP1 = _pmos(INV_W_P)(d=Y, g=A, s=VDD, b=VDD)
    MP2 = _pmos(INV_W_P)(d=Y, g=A, s=VDD, b=VDD)
    MP3 = _pmos(INV_W_P)(d=Y, g=A, s=VDD, b=VDD)
    MP4 = _pmos(INV_W_P)(d=Y, g=A, s=VDD, b=VDD)
    MN1 = _nmos(INV_W_N)(d=Y, g=A, s=VSS, b=VSS)
    MN2 = _nmos(INV_W_N)(d=Y, g=A, s=VSS, b=VSS)
    MN3 = _nmos(INV_W_N)(d=Y, g=A, s=VSS, b=VSS)
    MN4 = _nmos(INV_W_N)(d=Y, g=A, s=VSS, b=VSS)


@h.module
class skald_buf_2:
    """Buffer, X = A: an inverter A -> n1, then a two-finger inverter n1 -> X."""

    A = h.Input()
    X = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    n1 = h.Signal()

    # First stage A -> n1
    MP0 = _pmos(BUF2_W_P1)(d=n1, g=A, s=VDD, b=VDD)
    MN0 = _nmos(BUF2_W_N1)(d=n1, g=A, s=VSS, b=VSS)
    # Second stage n1 -> X, two fingers
    MP1 = _pmos(BUF2_W_P2)(d=X, g=n1, s=VDD, b=VDD)
    MP2 = _pmos(BUF2_W_P2)(d=X, g=n1, s=VDD, b=VDD)
    MN1 = _nmos(BUF2_W_N2)(d=X, g=n1, s=VSS, b=VSS)
    MN2 = _nmos(BUF2_W_N2)(d=X, g=n1, s=VSS, b=VSS)


@h.module
class skald_tiehi_1:
    """Tie-high: HI = 1 through the channel of MPD; the diode MND holds its
    gate n1 near VSS."""

    HI = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    n1 = h.Signal()

    MND = _nmos(TIEHI_W_NDIODE)(d=n1, g=n1, s=VSS, b=VSS)
    MPD = _pmos(TIEHI_W_PDRV)(d=HI, g=n1, s=VDD, b=VDD)


@h.module
class skald_tielo_1:
    """Tie-low: LO = 0 through the channel of MND; the diode MPD holds its
    gate n1 near VDD."""

    LO = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    n1 = h.Signal()

    MPD = _pmos(TIELO_W_PDIODE)(d=n1, g=n1, s=VDD, b=VDD)
    MND = _nmos(TIELO_W_NDRV)(d=LO, g=n1, s=VSS, b=VSS)



@h.module
class skald_fill_2:
    """Filler, two sites: supply rails only, no devices."""

    VDD = h.Inout()
    VSS = h.Inout()


@h.module
class skald_fill_4:
    """Filler, four sites: supply rails only, no devices."""

    VDD = h.Inout()
    VSS = h.Inout()


@h.module
class skald_tap_1:
    """Tap: a substrate tie on VSS and a well tie on VDD, no devices."""

    VDD = h.Inout()
    VSS = h.Inout()


# skald_san2_1, left half (false-rail side): (device, type, width, d, g, s) with the
# NOR inputs G1..G4 still unprogrammed.  The right half is its mirror image with the
# nets (and device names) renamed by SAN2_MIRROR.
SAN2_HALF = (
    # C00 = C(A0, B0): x00 = NOT C through the series stacks, keeper C00 -> x00
    ("MP_C00_A", "p", SAN2_W_CPSTACK, "p00", "A0", "VDD"),
    ("MP_C00_B", "p", SAN2_W_CPSTACK, "x00", "B0", "p00"),
    ("MN_C00_A", "n", SAN2_W_CNSTACK, "n00", "A0", "VSS"),
    ("MN_C00_B", "n", SAN2_W_CNSTACK, "x00", "B0", "n00"),
    ("MP_C00_K", "p", SAN2_W_CPKEEP, "x00", "C00", "VDD"),
    ("MN_C00_K", "n", SAN2_W_CNKEEP, "x00", "C00", "VSS"),
    ("MP_C00_I", "p", SAN2_W_CPINV, "C00", "x00", "VDD"),
    ("MN_C00_I", "n", SAN2_W_CNINV, "C00", "x00", "VSS"),
    # C01 = C(A0, B1)
    ("MP_C01_A", "p", SAN2_W_CPSTACK, "p01", "A0", "VDD"),
    ("MP_C01_B", "p", SAN2_W_CPSTACK, "x01", "B1", "p01"),
    ("MN_C01_A", "n", SAN2_W_CNSTACK, "n01", "A0", "VSS"),
    ("MN_C01_B", "n", SAN2_W_CNSTACK, "x01", "B1", "n01"),
    ("MP_C01_K", "p", SAN2_W_CPKEEP, "x01", "C01", "VDD"),
    ("MN_C01_K", "n", SAN2_W_CNKEEP, "x01", "C01", "VSS"),
    ("MP_C01_I", "p", SAN2_W_CPINV, "C01", "x01", "VDD"),
    ("MN_C01_I", "n", SAN2_W_CNINV, "C01", "x01", "VSS"),
    # P0L = NOR(G1, G2): two series PMOS stacks in parallel, G1 at the VDD end of one
    # and at the P0L end of the other, so that both inputs switch P0L through the same
    # stack (an input's position would make a code's charge and edge differ)
    ("MP_P0L_G1_1", "p", SAN2_W_NORP, "m0a", "G1", "VDD"),
    ("MP_P0L_G2_1", "p", SAN2_W_NORP, "P0L", "G2", "m0a"),
    ("MP_P0L_G1_2", "p", SAN2_W_NORP, "P0L", "G1", "m0b"),
    ("MP_P0L_G2_2", "p", SAN2_W_NORP, "m0b", "G2", "VDD"),
    ("MN_P0L_G1_1", "n", SAN2_W_NORN, "P0L", "G1", "VSS"),
    ("MN_P0L_G2_1", "n", SAN2_W_NORN, "P0L", "G2", "VSS"),
    ("MN_P0L_G1_2", "n", SAN2_W_NORN, "P0L", "G1", "VSS"),
    ("MN_P0L_G2_2", "n", SAN2_W_NORN, "P0L", "G2", "VSS"),
    # P1L = NOR(G3, G4), drawn as P0L
    ("MP_P1L_G3_1", "p", SAN2_W_NORP, "m1a", "G3", "VDD"),
    ("MP_P1L_G4_1", "p", SAN2_W_NORP, "P1L", "G4", "m1a"),
    ("MP_P1L_G3_2", "p", SAN2_W_NORP, "P1L", "G3", "m1b"),
    ("MP_P1L_G4_2", "p", SAN2_W_NORP, "m1b", "G4", "VDD"),
    ("MN_P1L_G3_1", "n", SAN2_W_NORN, "P1L", "G3", "VSS"),
    ("MN_P1L_G4_1", "n", SAN2_W_NORN, "P1L", "G4", "VSS"),
    ("MN_P1L_G3_2", "n", SAN2_W_NORN, "P1L", "G3", "VSS"),
    ("MN_P1L_G4_2", "n", SAN2_W_NORN, "P1L", "G4", "VSS"),
    # Z0 = NAND(P0L, P0R): two PMOS fingers per input; two series stacks in parallel,
    # P0L at the Z0 end of one and at the VSS end of the other, so that both inputs
    # switch the output through the same stack (no data-dependent edge)
    ("MP_Z0_P0L_1", "p", SAN2_W_NANDP, "Z0", "P0L", "VDD"),
    ("MP_Z0_P0R_1", "p", SAN2_W_NANDP, "Z0", "P0R", "VDD"),
    ("MP_Z0_P0L_2", "p", SAN2_W_NANDP, "Z0", "P0L", "VDD"),
    ("MP_Z0_P0R_2", "p", SAN2_W_NANDP, "Z0", "P0R", "VDD"),
    ("MN_Z0_P0L_1", "n", SAN2_W_NANDN, "Z0", "P0L", "nz0a"),
    ("MN_Z0_P0R_1", "n", SAN2_W_NANDN, "nz0a", "P0R", "VSS"),
    ("MN_Z0_P0L_2", "n", SAN2_W_NANDN, "nz0b", "P0L", "VSS"),
    ("MN_Z0_P0R_2", "n", SAN2_W_NANDN, "Z0", "P0R", "nz0b"),
)
# the mirror: nets of the left half -> nets of the right half (names not listed stay)
SAN2_MIRROR = {
    "A0": "A1", "B0": "B1", "B1": "B0", "C00": "C11", "C01": "C10", "x00": "x11", "x01": "x10",
    "p00": "p11", "n00": "n11", "p01": "p10", "n01": "n10", "P0L": "P1R", "P1L": "P0R",
    "P0R": "P1L", "Z0": "Z1", "nz0a": "nz1a", "nz0b": "nz1b",
    # a NOR's two stack nodes: the image of stack 1 lies nearer the right edge than that
    # of stack 2, so its node takes the later name (kit LVS pairs the stack nodes, which
    # their neighbours cannot tell apart when an input is a dummy, in name order)
    "m0a": "m1rb", "m0b": "m1ra", "m1a": "m0rb", "m1b": "m0ra",
}
# The programming of the two-input template (SecLib, appendix A): every NOR input (both of
# its stack positions: one via each in the layout) goes onto one net, G1 and G3 onto C00 or
# VSS, G2 and G4 onto C01 or VSS in the left half, and in
# the right half their images, C11 or VSS, C10 or VSS.  Z0 = NAND(P0L, P0R) is the OR of
# the C outputs on left G1, G2 and right G3, G4; Z1 = NAND(P1R, P1L) the OR of those on
# right G1, G2 and left G3, G4.  A VSS input is a dummy, so both rails are built alike
# whatever the function.  Per member: (left program, right program).
DUAL2_PROGRAMS = {
    # Z = A.B (SecLib SAN2): Z1 = C11, Z0 = C00 + C01 + C10
    "skald_san2_1": ({"G1": "C00", "G2": "C01", "G3": "VSS", "G4": "VSS"},
                     {"G1": "C11", "G2": "VSS", "G3": "VSS", "G4": "C10"}),
    # Z = !A.!B (SecLib SNOR): Z1 = C00, Z0 = C01 + C11 + C10
    "skald_snor2_1": ({"G1": "VSS", "G2": "C01", "G3": "C00", "G4": "VSS"},
                      {"G1": "VSS", "G2": "VSS", "G3": "C11", "G4": "C10"}),
    # Z = !A.B: Z1 = C01, Z0 = C00 + C11 + C10
    "skald_san2na_1": ({"G1": "C00", "G2": "VSS", "G3": "VSS", "G4": "C01"},
                       {"G1": "VSS", "G2": "VSS", "G3": "C11", "G4": "C10"}),
    # Z = A.!B: Z1 = C10, Z0 = C00 + C01 + C11
    "skald_san2nb_1": ({"G1": "C00", "G2": "C01", "G3": "VSS", "G4": "VSS"},
                       {"G1": "VSS", "G2": "C10", "G3": "C11", "G4": "VSS"}),
}


def _san2_device_name(name: str) -> str:
    """The right half's name of a left-half device (MP_C00_A -> MP_C11_A, MP_Z0_P0L ->
    MP_Z1_P1R, ...)."""
    return "_".join(SAN2_MIRROR.get(x, x) for x in name.split("_"))


def _flat_module(name: str, inputs, outputs, devices):
    """A module of ``inputs``, ``outputs`` (in that port order), then VDD VSS, made of
    ``devices`` (device, "p" | "n", width, d, g, s); every other net is a signal, the
    bulk of a PMOS is VDD, of an NMOS VSS."""
    m = h.Module(name=name)
    for p in inputs:
        setattr(m, p, h.Input())
    for p in outputs:
        setattr(m, p, h.Output())
    m.VDD = h.Inout()
    m.VSS = h.Inout()
    ports = {*inputs, *outputs, "VDD", "VSS"}
    for dev, kind, w, d, g, s in devices:
        for n in (d, g, s):
            if n not in ports and not hasattr(m, n):
                setattr(m, n, h.Signal())
        mos = _pmos(w) if kind == "p" else _nmos(w)
        bulk = m.VDD if kind == "p" else m.VSS
        setattr(m, dev, mos(d=getattr(m, d), g=getattr(m, g), s=getattr(m, s), b=bulk))
    return m


def _dual2(name: str):
    """A member of the two-input dual-rail template (SecLib SAN2, Fig. 1 of the
    reference, and its family, section 3.3): Z = f(A, B), f by DUAL2_PROGRAMS[name].

    Ports A0 A1 B0 B1 Z0 Z1 (rails X0 = false, X1 = true, spacer = both low),
    then VDD VSS.  Four C-elements C<a><b> = C(A<a>, B<b>); per output rail an OR4
    split as NAND2(NOR2, NOR2), each NOR input programmed to a C output or to VSS
    (a dummy input, so both rails are built alike).  The left half (SAN2_HALF)
    drives Z0, its mirror image the right half Z1.
    """
    left, right = DUAL2_PROGRAMS[name]
    halves = []
    for mirror, program in ((False, left), (True, right)):
        for dev, kind, w, *nets in SAN2_HALF:
            if mirror:
                nets = [SAN2_MIRROR.get(n, n) for n in nets]
                dev = _san2_device_name(dev)
            halves.append((dev, kind, w, *(program.get(n, n) for n in nets)))
    return _flat_module(name, ("A0", "A1", "B0", "B1"), ("Z0", "Z1"), halves)


skald_san2_1 = _dual2("skald_san2_1")
skald_snor2_1 = _dual2("skald_snor2_1")
skald_san2na_1 = _dual2("skald_san2na_1")
skald_san2nb_1 = _dual2("skald_san2nb_1")



# skald_wchb_1 / skald_wchbt0_1 / skald_wchbt1_1: one dual-rail bit of a
# weak-conditioned half-buffer (WCHB), a mirrored half-gate.  Rail k: R<k> = C(L<k>, RE),
# a static C-element with a weak keeper; the left enable LE = NOR(R0, R1), its two
# series PMOS stacks in opposite order (each rail switches LE through the same stack
# position); RST = NOT RN by one half-size inverter in each half (in parallel).
# Reset: each rail's two reset gates are programmed.  E<k> drives a series NMOS at the
# VSS end of the pull-down stack and a PMOS that pulls x<k> high; T<k> drives an NMOS
# that pulls x<k> low.  A rail resets low (spacer) with E = RN, T = VSS: the pull-down
# stack is cut and x is pulled high whatever L and RE do.  A rail resets high (a token
# of value k) with E = VDD, T = RST: x is pulled low while the pull-up stack is off,
# which it is once RE is high (the next stage, reset empty, shows LE high); the
# pull-up keeps two series devices, L and RE, so the spacer edge is not slowed by a
# reset device.
WCHB_W_CPSTACK = 1.5  # C-element pull-up: L, RE in series (VDD - L - RE - x)
WCHB_W_CNSTACK = 1.0  # C-element pull-down: L, RE, E in series (x - L - RE - E - VSS)
WCHB_W_PRESET = 0.42  # E: pulls x high while reset (rail resets low)
WCHB_W_NRESET = 0.42  # T: pulls x low while reset (rail resets high)
WCHB_W_PKEEP = 0.15  # weak keeper R -> x
WCHB_W_NKEEP = 0.15
WCHB_W_PINV = 1.12  # output inverter x -> R
WCHB_W_NINV = 0.74
WCHB_W_NORP = 1.5  # LE = NOR(R0, R1): two series stacks, one per order
WCHB_W_NORN = 0.74  # one parallel pull-down per rail
WCHB_W_RSTP = 0.5  # RST = NOT RN, one such inverter per half
WCHB_W_RSTN = 0.3

# the half of rail 0: (device, type, width, d, g, s); the half of rail 1 is its mirror
# image with the nets (and device names) renamed by WCHB_MIRROR
WCHB_HALF = (
    # C-element x0 = NOT C(L0, RE), with the reset devices
    ("MP_L0", "p", WCHB_W_CPSTACK, "p0", "L0", "VDD"),
    ("MP_RE0", "p", WCHB_W_CPSTACK, "x0", "RE", "p0"),
    ("MP_E0", "p", WCHB_W_PRESET, "x0", "E0", "VDD"),
    ("MN_L0", "n", WCHB_W_CNSTACK, "x0", "L0", "n0b"),
    ("MN_RE0", "n", WCHB_W_CNSTACK, "n0b", "RE", "n0a"),
    ("MN_E0", "n", WCHB_W_CNSTACK, "n0a", "E0", "VSS"),
    ("MN_T0", "n", WCHB_W_NRESET, "x0", "T0", "VSS"),
    # weak keeper R0 -> x0 and output inverter x0 -> R0
    ("MP_K0", "p", WCHB_W_PKEEP, "x0", "R0", "VDD"),
    ("MN_K0", "n", WCHB_W_NKEEP, "x0", "R0", "VSS"),
    ("MP_I0", "p", WCHB_W_PINV, "R0", "x0", "VDD"),
    ("MN_I0", "n", WCHB_W_NINV, "R0", "x0", "VSS"),
    # LE = NOR(R0, R1): R0 at the VDD end of one stack (VDD - R0 - a0 - R1 - LE) and at
    # the LE end of the other (VDD - R1 - a1 - R0 - LE); a1 comes from the other half
    ("MP_N0A", "p", WCHB_W_NORP, "a0", "R0", "VDD"),
    ("MP_N0B", "p", WCHB_W_NORP, "LE", "R0", "a1"),
    ("MN_N0", "n", WCHB_W_NORN, "LE", "R0", "VSS"),
    # RST = NOT RN (half of it)
    ("MP_S0", "p", WCHB_W_RSTP, "RST", "RN", "VDD"),
    ("MN_S0", "n", WCHB_W_RSTN, "RST", "RN", "VSS"),
)
WCHB_MIRROR = {
    "L0": "L1", "R0": "R1", "x0": "x1", "p0": "p1", "n0a": "n1a", "n0b": "n1b",
    "a0": "a1", "a1": "a0", "T0": "T1", "E0": "E1",
    "MP_L0": "MP_L1", "MP_RE0": "MP_RE1", "MP_E0": "MP_E1", "MN_L0": "MN_L1",
    "MN_RE0": "MN_RE1", "MN_E0": "MN_E1", "MN_T0": "MN_T1", "MP_K0": "MP_K1",
    "MN_K0": "MN_K1", "MP_I0": "MP_I1", "MN_I0": "MN_I1", "MP_N0A": "MP_N1A",
    "MP_N0B": "MP_N1B", "MN_N0": "MN_N1", "MP_S0": "MP_S1", "MN_S0": "MN_S1",
}
# the reset value of each rail, as its two programmed gates
WCHB_RESET_LOW = {"T": "VSS", "E": "RN"}
WCHB_RESET_HIGH = {"T": "RST", "E": "VDD"}
# per member: (rail 0's program, rail 1's program)
WCHB_PROGRAMS = {
    "skald_wchb_1": (WCHB_RESET_LOW, WCHB_RESET_LOW),      # resets empty (spacer)
    "skald_wchbt0_1": (WCHB_RESET_HIGH, WCHB_RESET_LOW),   # resets holding a 0 (R0 high)
    "skald_wchbt1_1": (WCHB_RESET_LOW, WCHB_RESET_HIGH),   # resets holding a 1 (R1 high)
}


def _wchb(name: str):
    """A weak-conditioned half-buffer stage, one dual-rail bit (see WCHB_HALF).

    Ports L0 L1 (left input pair, false and true rail), RE (right enable: the next
    stage's LE), RN (reset, active low), R0 R1 (right output pair), LE (left enable,
    high while R0 and R1 are both low), then VDD VSS.  R<k> = C(L<k>, RE); while RN is
    low each rail is forced to its reset value, WCHB_PROGRAMS[name] (a rail that resets
    high needs RE high meanwhile).
    """
    devices = []
    for k, prog in enumerate(WCHB_PROGRAMS[name]):
        gates = {f"T{k}": prog["T"], f"E{k}": prog["E"]}
        for dev, kind, w, *nets in WCHB_HALF:
            if k:
                nets = [WCHB_MIRROR.get(n, n) for n in nets]
                dev = WCHB_MIRROR[dev]
            devices.append((dev, kind, w, *(gates.get(n, n) for n in nets)))
    return _flat_module(name, ("L0", "L1", "RE", "RN"), ("R0", "R1", "LE"), devices)


skald_wchb_1 = _wchb("skald_wchb_1")
skald_wchbt0_1 = _wchb("skald_wchbt0_1")
skald_wchbt1_1 = _wchb("skald_wchbt1_1")


# All cells, in the order they are written to cells.json / netlists.
CELLS = {m.name: m for m in (
    skald_c2_1, skald_ac2_1, skald_or4_1, skald_inv_1, skald_inv_2, skald_inv_4, skald_buf_2,
    skald_san2_1, skald_snor2_1, skald_san2na_1, skald_san2nb_1,
    skald_wchb_1, skald_wchbt0_1, skald_wchbt1_1, skald_tiehi_1, skald_tielo_1, skald_tap_1, skald_fill_1, skald_fill_2, skald_fill_4)}
