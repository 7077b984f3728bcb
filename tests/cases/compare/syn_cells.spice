* Cells written for tests/test_compare.py (not Skald cells, not kit cells): an inverter
* (the FO4 chains) and a NAND2 under two names, one standing for our cell and one for
* its kit neighbour in a small report of skald.compare's form.  Ports in an order of
* their own (as Magic writes them), connected by name.

.subckt syn_inv VSS Y A VDD
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt syn_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNA Y A m VSS sg13_lv_nmos w=0.74u l=0.13u
XNB m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt syn_nand2k VSS VDD Y B A
XPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNA Y A m VSS sg13_lv_nmos w=0.74u l=0.13u
XNB m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
