* skald_c2_1: static Muller C-element (schematic test fixture, ngspice X-lines for the PSP models)
* Q goes high when A and B are high, low when both are low, and holds otherwise.
.subckt skald_c2_1 A B Q VDD VSS
XMPA p1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMPB xn B p1 VDD sg13_lv_pmos w=1.5u l=0.13u
XMNA n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMNB xn B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMPI Q xn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNI Q xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPK xn Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMNK xn Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends skald_c2_1
