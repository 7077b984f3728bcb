* Density case for skald.compare (tests/test_density.py): the schematic of
* inv_pex.spice, two transistors.
.SUBCKT skald_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
