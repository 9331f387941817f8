skbiquad startup: supply current and network common mode after a supply ramp
.include spice/skbiquad.sp
.param tramp={tramp_us*1u} vt=0.4
.csparam ramp={tramp_us*1u}
.include benches/fixture.sp
vginp ginp vmid dc 0
vginn ginn vmid dc 0

.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(outp) v(outn) v(agnd) v(xdut.b1) v(xdut.b2)
let stop = ramp + 25u
tran 5n $&stop 0 20n
let supply = -i(vdd)
let acm = (v(outp)+v(outn))/2-v(agnd)
let bcm = (v(xdut.b1)+v(xdut.b2))/2-v(agnd)
wrdata startup.txt supply acm bcm
.endc
.end
