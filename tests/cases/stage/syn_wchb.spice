* Two pipeline stages written for the tests (tests/test_stage_char.py,
* tests/test_libcheck_stage.py; not Skald cells): weak-conditioned half-buffers of one
* dual-rail bit, R<k> = C(L<k>, RE), LE = !(R0 + R1), reset RN active low.
* syn_wchb resets empty (both rails low): each rail's node x<k> pulled high by a PMOS
* on RN, its pull-down stack opened by an NMOS on RN.
* syn_wchbt0 resets holding a token of value 0: rail 1 as above; rail 0's node x0
* pulled low by an NMOS on RST = !RN (R0 high; with RE low the pull-up stack fights it:
* undefined), its stack's third NMOS always on.
* Each rail: C-element stack (2 PMOS, 3 NMOS), one reset device, keeper (2, weak),
* output inverter (2); LE a NOR of two series stacks in opposite order (balanced).

.subckt syn_wchb L0 L1 RE RN R0 R1 LE VDD VSS
XP_L0 p0 L0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP_RE0 x0 RE p0 VDD sg13_lv_pmos w=1.5u l=0.13u
XP_E0 x0 RN VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN_L0 x0 L0 n0b VSS sg13_lv_nmos w=1u l=0.13u
XN_RE0 n0b RE n0a VSS sg13_lv_nmos w=1u l=0.13u
XN_E0 n0a RN VSS VSS sg13_lv_nmos w=1u l=0.13u
XP_K0 x0 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN_K0 x0 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP_I0 R0 x0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_I0 R0 x0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_L1 p1 L1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP_RE1 x1 RE p1 VDD sg13_lv_pmos w=1.5u l=0.13u
XP_E1 x1 RN VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN_L1 x1 L1 n1b VSS sg13_lv_nmos w=1u l=0.13u
XN_RE1 n1b RE n1a VSS sg13_lv_nmos w=1u l=0.13u
XN_E1 n1a RN VSS VSS sg13_lv_nmos w=1u l=0.13u
XP_K1 x1 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN_K1 x1 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP_I1 R1 x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_I1 R1 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_N0A a0 R0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP_N0B LE R0 a1 VDD sg13_lv_pmos w=1.5u l=0.13u
XN_N0 LE R0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_N1A a1 R1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP_N1B LE R1 a0 VDD sg13_lv_pmos w=1.5u l=0.13u
XN_N1 LE R1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt syn_wchbt0 L0 L1 RE RN R0 R1 LE VDD VSS
XP_L0 p0 L0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP_RE0 x0 RE p0 VDD sg13_lv_pmos w=1.5u l=0.13u
XN_T0 x0 RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN_L0 x0 L0 n0b VSS sg13_lv_nmos w=1u l=0.13u
XN_RE0 n0b RE n0a VSS sg13_lv_nmos w=1u l=0.13u
XN_E0 n0a VDD VSS VSS sg13_lv_nmos w=1u l=0.13u
XP_K0 x0 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN_K0 x0 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP_I0 R0 x0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_I0 R0 x0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_S RST RN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN_S RST RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP_L1 p1 L1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP_RE1 x1 RE p1 VDD sg13_lv_pmos w=1.5u l=0.13u
XP_E1 x1 RN VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN_L1 x1 L1 n1b VSS sg13_lv_nmos w=1u l=0.13u
XN_RE1 n1b RE n1a VSS sg13_lv_nmos w=1u l=0.13u
XN_E1 n1a RN VSS VSS sg13_lv_nmos w=1u l=0.13u
XP_K1 x1 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN_K1 x1 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP_I1 R1 x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN_I1 R1 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_N0A a0 R0 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP_N0B LE R0 a1 VDD sg13_lv_pmos w=1.5u l=0.13u
XN_N0 LE R0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP_N1A a1 R1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP_N1B LE R1 a0 VDD sg13_lv_pmos w=1.5u l=0.13u
XN_N1 LE R1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
