skbiquad power: quiescent supply power after power-up
.include spice/skbiquad.sp
.param tramp=1u vt=0.4
.include benches/fixture.sp
.csparam supply={vdd}
vginp ginp vmid dc 0
vginn ginn vmid dc 0

.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
save i(vdd) v(outp) v(outn) v(agnd) v(xdut.b1) v(xdut.b2)
tran 5n 10u 0 20n
let iddv = -i(vdd)
let acmv = (v(outp)+v(outn))/2-v(agnd)
let bcmv = (v(xdut.b1)+v(xdut.b2))/2-v(agnd)
meas tran idd avg iddv from=8u to=10u
meas tran acm avg acmv from=8u to=10u
meas tran bcm avg bcmv from=8u to=10u

* a dead or stuck circuit prints nothing, so the row fails: the line is half of the 2.4 mA
* that this revision draws at tt, as in the startup bench, because the common-mode holds,
* fed from iref, still draw about 1.07 mA with the bias core dead
let power = 1000*idd*supply
if idd >= 1.2m & abs(acm) < 15m & abs(bcm) < 15m
  echo "power_mw = $&power"
else
  echo "no power figure: supply current $&idd A, common mode $&acm and $&bcm V"
end
.endc
.end
