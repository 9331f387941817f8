skbiquad dc: input-referred offset and network common mode
.include spice/skbiquad.sp
.param tramp=1u vt=0.4
.include benches/fixture.sp

* zero input until 8 us, then a 20 mV differential step for the gain
vginp ginp vmid dc 0 pwl(0 0 8u 0 8.01u 0.01)
vginn ginn vmid dc 0 pwl(0 0 8u 0 8.01u -0.01)

.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
save v(outp) v(outn) v(agnd) v(xdut.b1) v(xdut.b2)
* The truncation error sets the step after power-up, so the limit is 100 ns. A 20 ns limit
* gave the same vos and cm within 1 uV over 30 samples at ss_cold.
tran 5n 10u 0 100n
let vdiff = v(outp)-v(outn)
let acmv = (v(outp)+v(outn))/2-v(agnd)
let bcmv = (v(xdut.b1)+v(xdut.b2))/2-v(agnd)
meas tran vzero avg vdiff from=7.5u to=8u
meas tran vstep avg vdiff from=9.5u to=10u
meas tran acm avg acmv from=7.5u to=8u
meas tran bcm avg bcmv from=7.5u to=8u

* worst network node, signed
let gain = (vstep - vzero)/0.02
let vos = 1000*vzero/gain
let cm = 1000*acm
if abs(bcm) > abs(acm)
  let cm = 1000*bcm
end
echo "vos_mv = $&vos"
echo "cm_mv = $&cm"
echo "gain_v = $&gain"
.endc
.end
