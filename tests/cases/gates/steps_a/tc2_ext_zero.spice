* tc2_ext_zero: tests/cases/pex/tc2_ext.spice with every parasitic cap 0 (the extraction gate,
* tests/cases/gates/steps_a.tsv)
.subckt tc2 A B Q VDD VSS
X0 a_10_20# A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
X1 a_30_20# B a_10_20# VDD sg13_lv_pmos w=1.5u l=0.13u
X2 a_10_60# A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 a_30_20# B a_10_60# VSS sg13_lv_nmos w=0.74u l=0.13u
X4 a_30_20# Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X5 a_30_20# Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X6 Q a_30_20# VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X7 Q a_30_20# VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 a_30_20# VSS 0
C1 Q VSS 0
C2 A VSS 0
C3 B VSS 0
C4 a_10_20# VSS 0
C5 a_10_60# VSS 0
C6 a_40_20# VSS 0
.ends
