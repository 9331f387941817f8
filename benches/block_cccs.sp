* cccs block testbench: harmonics of the output current for the filter's input current

* defaults: X currents, B swing and vcm level of the filter at ff_cold, full scale, 2 MHz
* (probed thd run of hd3_budget.py); phb is the phase of B's sine against that of the X current
.param ixq=99.28u ixac=49.35u vcmb=0.8219 vb=185.57m phb=164.24
.csparam ixac={ixac}

xdut vdd vss x1 x2 b1 b2 vcm vcp vcn icccs cccs
xbias vdd vss iref agnd ivtoi icccs icmfb vcp vcn vwell bias

* supply, analog ground and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
vagnd agnd 0 {vdd/2}
iref 0 iref 20u

* the other bias outputs: nMOS diodes, and the well line's decoupling
xmlivtoi ivtoi ivtoi 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xmlicmfb icmfb icmfb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
cwell vwell 0 2p

* the vtoi's quiescent drain current plus the signal current, antiphase, from 1 us
ix1 x1 0 dc {ixq} sin({ixq} {ixac} 2meg 1u)
ix2 x2 0 dc {ixq} sin({ixq} {-ixac} 2meg 1u)

* outputs swing as B does in the filter, the sources sense the output currents; common-mode
* control held
vb1 b1 0 sin({vdd/2} {vb} 2meg 1u 0 {phb})
vb2 b2 0 sin({vdd/2} {-vb} 2meg 1u 0 {phb})
vvcm vcm 0 {vcmb}

.option method=gear reltol=1e-4

.control
set num_threads=1

* quiescent point: the common-mode current at B should be near zero
op
let icm_ua = -(i(vb1) + i(vb2)) / 2 * 1e6
let vx_v = v(x1)
print icm_ua
print vx_v

* harmonics of the differential output current over eight periods, 1 us after the tone starts
tran 0.5n 6u 2u 0.5n
linearize i(vb1) i(vb2)
let npoints = length(time)
let t = time[0, npoints - 2]
let idiff = i(vb2)[0, npoints - 2] - i(vb1)[0, npoints - 2]
let w = 2 * pi * 2e6
let h1 = 2 * sqrt(mean(idiff * cos(w * t))^2 + mean(idiff * sin(w * t))^2)
let h2 = 2 * sqrt(mean(idiff * cos(2 * w * t))^2 + mean(idiff * sin(2 * w * t))^2)
let h3 = 2 * sqrt(mean(idiff * cos(3 * w * t))^2 + mean(idiff * sin(3 * w * t))^2)
let k = h1 / (2 * ixac)
let hd2_db = db(h2 / h1)
let hd3_db = db(h3 / h1)
print k
print hd2_db
print hd3_db
let conj1 = mean(idiff * cos(w * t)) + j(mean(idiff * sin(w * t)))
let x3 = mean(idiff * cos(3 * w * t)) - j(mean(idiff * sin(3 * w * t)))
let hd3_deg = ph(x3 * conj1 * conj1 * conj1) * 180 / pi
print hd3_deg
.endc

.end
