* Reference CDL written for tests/test_damage.py (the damages' CDL edits): cell t has
* two parallel fingers (MP1, MP2: LVS combines them and compares their summed W) and a
* device alone (MN1); cell f has fingers only.

.SUBCKT t A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

.SUBCKT f A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

.SUBCKT u A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
.ENDS
