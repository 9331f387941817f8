* rcnet block testbench: capacitances of one half at its pins at 10 MHz, resistor units off

xdut a1 a2 b1 b2 x1 x2 ar vtune vwell vss agnd rcnet

* gates and wells at the supply turn every resistor unit off; the other pins sit at mid-supply
vgnd vss 0 0
vwl vwell 0 {vdd}
vtn vtune 0 {vdd}
vag agnd 0 {vdd/2}
va1 a1 0 dc {vdd/2} ac 1
va2 a2 0 dc {vdd/2}
vb1 b1 0 dc {vdd/2} ac 0
vb2 b2 0 dc {vdd/2} ac 0
vx1 x1 0 dc {vdd/2}
vx2 x2 0 dc {vdd/2}
var ar 0 dc {vdd/2}

.control
set num_threads=1
let w = 2 * pi * 10e6

* a1 driven: C1 returns through x1, C3 through ar
ac lin 1 10e6 10e6
let c1_pf = imag(i(vx1)) / w * 1e12
let c3_pf = imag(i(var)) / w * 1e12

* b1 and b2 driven in antiphase: C2 meets C2 of the other half at bcm, which stays still
alter @va1[acmag] = 0
alter @vb1[acmag] = 1
alter @vb2[acmag] = -1
ac lin 1 10e6 10e6
let c2_pf = -imag(i(vb1)) / w * 1e12

* the first run's vectors stay in its own plot
let c1_pf = ac1.c1_pf
let c3_pf = ac1.c3_pf
let cap_ratio = (c1_pf + c3_pf) / c2_pf
let k_ratio = c1_pf / (c1_pf + c3_pf)
print c1_pf c2_pf c3_pf
print cap_ratio k_ratio
.endc

.end
