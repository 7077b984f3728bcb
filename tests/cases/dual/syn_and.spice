* A dual-rail AND written for tests/test_dual_char.py (not a Skald cell): Z = A AND B,
* rails [false, true], four-phase with both rails low as the spacer, each output rail a
* generalized Muller C-element that holds its value until every input is back at spacer.
* Z0 (false) sets when A0.(B0+B1) + A1.B0 (codes 00, 01, 10: A0 -> Z0 and B0 -> Z0 each
* switch it through two codes), Z1 (true) when A1.B1 (code 11); each resets when its
* pull-up stack of every input rail it reads is on (all of them low).  The inverted node
* x<k> is held by a weak keeper (long channel) from Z<k>.  21 transistors.

.subckt syn_and A0 A1 B0 B1 Z0 Z1 VDD VSS
* Z0: set network (x0 low)
XN01 x0 A0 m1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN02 m1 B0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN03 m1 B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN04 x0 A1 m2 VSS sg13_lv_nmos w=0.74u l=0.13u
XN05 m2 B0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* Z0: reset network (x0 high): every input rail low
XP01 p1 A0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XP02 p2 A1 p1 VDD sg13_lv_pmos w=2.0u l=0.13u
XP03 p3 B0 p2 VDD sg13_lv_pmos w=2.0u l=0.13u
XP04 x0 B1 p3 VDD sg13_lv_pmos w=2.0u l=0.13u
XPK0 x0 Z0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XNK0 x0 Z0 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XPI0 Z0 x0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNI0 Z0 x0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* Z1: C(A1, B1)
XN11 x1 A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN12 n1 B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP11 q1 A1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP12 x1 B1 q1 VDD sg13_lv_pmos w=1.5u l=0.13u
XPK1 x1 Z1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XNK1 x1 Z1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XPI1 Z1 x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNI1 Z1 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
