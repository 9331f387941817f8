* cmfb block testbench: both common-mode loops closed around stand-ins for the network and the CCCS

xdut vdd vss agnd a a b b vcm ar ibias cmfb

* supply ramp, analog ground, reference current into the pin
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vgnd vss 0 0
vagnd agnd 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
ibias vdd ibias 20u

* node B: the two CCCS output sinks on vcm against their 50 uA pull-ups, R2 towards A
iupb1 vdd b 50u
iupb2 vdd b 50u
xsinkb1 b vcm vss vss sg13_hv_nmos w=10u l=2u ng=2 m=1
xsinkb2 b vcm vss vss sg13_hv_nmos w=10u l=2u ng=2 m=1
rb b agnd 1k
cb b vss 15p

* node A: fed from the return driver through R1, with C1 and C3 to ground
ra ar a 430
ca a vss 46p

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 40u
let b_error_mv = -999
meas tran b_mean avg v(b) from=36u to=40u
meas tran agnd_mean avg v(agnd) from=36u to=40u
let b_error_mv = (b_mean - agnd_mean) * 1e3
print b_error_mv
.endc

.end
