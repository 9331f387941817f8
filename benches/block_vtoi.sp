* vtoi block testbench: transconductance, offset, distortion, tail current, phase

xdut vdd vss inp inn outp outn ibias vtoi

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 20u

* antiphase inputs around agnd, 0.15 V peak each at 2 MHz
vagnd agnd 0 {vdd/2}
vsigp sigp agnd dc 0 ac 0.5 sin(0 0.15 2meg)
vsign sign agnd dc 0 ac 0.5 180 sin(0 -0.15 2meg)
rsrcp sigp inp 50
rsrcn sign inn 50

* outputs held at vx, agnd - 0.1 V unless set, the sources sense the drain currents
.param vx={vdd/2-0.1}
voutp outp 0 {vx}
voutn outn 0 {vx}

.option method=gear reltol=1e-4

.control
set num_threads=1

* quiescent point
op
let tail_ua = -(i(voutp) + i(voutn)) * 1e6
let idiff_ua = (i(voutp) - i(voutn)) * 1e6
print tail_ua
set idiff0 = $&idiff_ua

* small-signal transconductance, i_sink(outn) - i_sink(outp) over v(inp) - v(inn)
ac dec 40 100k 100meg
let gmac = (i(voutp) - i(voutn)) / (v(inp) - v(inn))
let gm_us = mag(gmac[0]) * 1e6
print gm_us
let offset_mv = $idiff0 / gm_us * 1e3
print offset_mv
meas ac ph10 find vp(gmac) at=10meg
meas ac gm60 find vm(gmac) at=60meg
let phase10_deg = (ph(gmac[0]) - ph10) * 180 / pi
print phase10_deg
let flat60_db = db(gm60 / mag(gmac[0]))
print flat60_db

* input capacitance per input, differential drive
let bin = imag(-i(vsigp) / v(inp))
meas ac bin10 find bin at=10meg
let cin_ff = bin10 / (2 * pi * 10e6) * 1e15
print cin_ff

* harmonics of the differential output current over four periods
tran 0.5n 2.5u 0.5u 0.5n
linearize i(voutp) i(voutn)
let npoints = length(time)
let t = time[0, npoints - 2]
let idiff = i(voutp)[0, npoints - 2] - i(voutn)[0, npoints - 2]
let w = 2 * pi * 2e6
let h1 = 2 * sqrt(mean(idiff * cos(w * t))^2 + mean(idiff * sin(w * t))^2)
let h2 = 2 * sqrt(mean(idiff * cos(2 * w * t))^2 + mean(idiff * sin(2 * w * t))^2)
let h3 = 2 * sqrt(mean(idiff * cos(3 * w * t))^2 + mean(idiff * sin(3 * w * t))^2)
let hd2_db = db(h2 / h1)
let hd3_db = db(h3 / h1)
let ipeak_ua = h1 * 1e6
print ipeak_ua
print hd2_db
print hd3_db
let conj1 = mean(idiff * cos(w * t)) + j(mean(idiff * sin(w * t)))
let x3 = mean(idiff * cos(3 * w * t)) - j(mean(idiff * sin(3 * w * t)))
let hd3_deg = ph(x3 * conj1 * conj1 * conj1) * 180 / pi
print hd3_deg
.endc

.end
