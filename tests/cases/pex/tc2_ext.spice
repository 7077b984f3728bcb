* tc2_ext: an extracted netlist of the tests' C-element (tests/cases/pex/tc2.stick) as
* Magic's ext2spice writes one (C mode, subcircuit top), written for the driver-node cases
* (tests/cases/gates/driver.tsv): Q = C(A, B), the C-element's node a_30_20# (its output
* stage's input), the keeper gated by Q.  a_40_20# carries a cap and no device: the node
* a case moves the output inverter's NMOS gate onto.
.subckt tc2 A B Q VDD VSS
X0 a_10_20# A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
X1 a_30_20# B a_10_20# VDD sg13_lv_pmos w=1.5u l=0.13u
X2 a_10_60# A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 a_30_20# B a_10_60# VSS sg13_lv_nmos w=0.74u l=0.13u
X4 a_30_20# Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X5 a_30_20# Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X6 Q a_30_20# VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X7 Q a_30_20# VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 a_30_20# VSS 1.2f
C1 Q VSS 0.9f
C2 A VSS 0.5f
C3 B VSS 0.5f
C4 a_10_20# VSS 0.2f
C5 a_10_60# VSS 0.2f
C6 a_40_20# VSS 1.0f
.ends
