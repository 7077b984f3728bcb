* skald tests: an operating point whose .control block prints two node voltages and a current
Vdd0 s0_vdd 0 1.2
R1 s0_vdd s0_o_y 1k
R2 s0_o_y 0 3k
Vi0 s0_a 0 0
R3 s0_a 0 1k
.control
op
print v(s0_o_y)
print v(s0_a)
print i(vdd0)
.endc
.end
