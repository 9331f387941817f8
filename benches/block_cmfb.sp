* cmfb block testbench: gain of each hold at 4 MHz for a common-mode step at its sense inputs

xdut vdd vss agnd a1 a2 b1 b2 vcm ar ibias cmfb

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 20u
vagnd agnd 0 {vdd/2}

* sense inputs at agnd, common mode only
va1 a1 0 dc {vdd/2} ac 1
va2 a2 0 dc {vdd/2} ac 1
vb1 b1 0 dc {vdd/2} ac 1
vb2 b2 0 dc {vdd/2} ac 1

* ar held at agnd, whose source takes the return current; vcm loaded only by Rzb and Ccb
var ar 0 {vdd/2}

.control
set num_threads=1

op
let vcm_v = v(vcm)
let ar_ua = i(var) * 1e6
print vcm_v ar_ua

ac lin 1 4meg 4meg
let gain_b_db = db(v(vcm))
let gm_a_ms = mag(i(var)) * 1e3
print gain_b_db gm_a_ms
.endc

.end
