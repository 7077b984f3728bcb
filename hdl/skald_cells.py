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

# skald_c2: static weak-keeper Muller C-element
C2_W_PSTACK = 1.5  # MPA, MPB   (series pull-up  A,B -> xn)
C2_W_NSTACK = 0.74  # MNA, MNB  (series pull-down A,B -> xn)
C2_W_PINV = 1.12  # MPI        (output inverter xn -> Q)
C2_W_NINV = 0.74  # MNI
C2_W_PKEEP = 0.15  # MPK       (weak keeper inverter Q -> xn)
C2_W_NKEEP = 0.15  # MNK


def _nmos(w: float, l: float = L_MIN):
    return LV_NMOS(IhpMosParams(w=w * µ, l=l * µ, ng=1, m=1))


def _pmos(w: float, l: float = L_MIN):
    return LV_PMOS(IhpMosParams(w=w * µ, l=l * µ, ng=1, m=1))


@h.module
class skald_c2:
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
class skald_fill_1:
    """Filler: supply rails only, no devices."""

    VDD = h.Inout()
    VSS = h.Inout()


# All cells, in the order they are written to cells.json / netlists.
CELLS = {m.name: m for m in (skald_c2, skald_fill_1)}
