* cccs block testbench: differential current gain K from X to B at 1 and 10 MHz

xdut vdd vss x1 x2 b1 b2 vcm vcp vcn ibias cccs

* supply, and the bias block's outputs as ideal sources near their typical levels; the bias block
* moves vcp down and vcn up by the drop of a mirror unit's 25 uA across its source resistor
.param rs_unit = 10k
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 20u
vvcp vcp 0 {vdd - 1.65 - 25u * rs_unit}
vvcn vcn 0 {1.51 + 25u * rs_unit}

* the vtoi's quiescent drain current at X, with a differential test current
ix1 x1 0 dc 100u ac 1
ix2 x2 0 dc 100u ac 1 180

* outputs held at agnd, where the sources sense the output currents; common-mode control held
vb1 b1 0 {vdd/2}
vb2 b2 0 {vdd/2}
vvcm vcm 0 0.82

.control
set num_threads=1

op
let vx_v = v(x1)
let icm_ua = -(i(vb1) + i(vb2)) / 2 * 1e6
print vx_v icm_ua

ac lin 1 1meg 1meg
let k = mag(i(vb2) - i(vb1)) / 2
let k_deg = ph(i(vb2) - i(vb1)) * 180 / pi
print k k_deg

ac lin 1 10meg 10meg
let k_10m = mag(i(vb2) - i(vb1)) / 2
let k_10m_deg = ph(i(vb2) - i(vb1)) * 180 / pi
print k_10m k_10m_deg
.endc

.end
