* rcnet resistor units along the filter's trajectory: harmonics of the differential currents of R1 and R2

* defaults: fundamentals of A and B about agnd, well and tuned gate levels of the filter at
* ff_cold, full scale, 2 MHz (probed thd run of hd3_budget.py); the phases are those of a sine
.param va=61.77m pha=-5.10 vb=185.57m phb=2.46 vtuned=0.7317 vwl=2.094
.param vmid={vdd/2}

* terminals: A and B in antiphase about agnd, the R1 returns at agnd; each source senses one end
.subckt halves a1 a2 b1 b2 ar1 ar2
va1 a1 0 sin({vmid} {va} 2meg 0 0 {pha})
va2 a2 0 sin({vmid} {-va} 2meg 0 0 {pha})
vb1 b1 0 sin({vmid} {vb} 2meg 0 0 {phb})
vb2 b2 0 sin({vmid} {-vb} 2meg 0 0 {phb})
var1 ar1 0 {vmid}
var2 ar2 0 {vmid}
.ends

* gates on the common tuning line
xfixed a1f a2f b1f b2f ar1f ar2f halves
xr11f ar1f tune a1f well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr12f ar2f tune a2f well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr21f m1f tune a1f well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr22f b1f tune m1f well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr23f m2f tune a2f well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr24f b2f tune m2f well sg13_hv_pmos w=168u l=1u ng=14 m=1

* one gate line per unit, each fed from the tuning line through rhigh as in rcnet
xboot a1t a2t b1t b2t ar1t ar2t halves
xr11t ar1t g11 a1t well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr12t ar2t g12 a2t well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr21t m1t g21 a1t well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr22t b1t g22 m1t well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr23t m2t g23 a2t well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr24t b2t g24 m2t well sg13_hv_pmos w=168u l=1u ng=14 m=1
xrg11 tune g11 0 rhigh w=0.5e-6 l=338e-6 m=1 b=0
xrg12 tune g12 0 rhigh w=0.5e-6 l=338e-6 m=1 b=0
xrg21 tune g21 0 rhigh w=0.5e-6 l=338e-6 m=1 b=0
xrg22 tune g22 0 rhigh w=0.5e-6 l=338e-6 m=1 b=0
xrg23 tune g23 0 rhigh w=0.5e-6 l=338e-6 m=1 b=0
xrg24 tune g24 0 rhigh w=0.5e-6 l=338e-6 m=1 b=0

* each gate driven to the mean of its unit's ends, an ideal form of the bootstrap
xmid a1m a2m b1m b2m ar1m ar2m halves
xr11m ar1m h11 a1m well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr12m ar2m h12 a2m well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr21m m1m h21 a1m well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr22m b1m h22 m1m well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr23m m2m h23 a2m well sg13_hv_pmos w=168u l=1u ng=14 m=1
xr24m b2m h24 m2m well sg13_hv_pmos w=168u l=1u ng=14 m=1
bh11 h11 0 v = vtuned + (v(ar1m) + v(a1m)) / 2 - vmid
bh12 h12 0 v = vtuned + (v(ar2m) + v(a2m)) / 2 - vmid
bh21 h21 0 v = vtuned + (v(a1m) + v(m1m)) / 2 - vmid
bh22 h22 0 v = vtuned + (v(m1m) + v(b1m)) / 2 - vmid
bh23 h23 0 v = vtuned + (v(a2m) + v(m2m)) / 2 - vmid
bh24 h24 0 v = vtuned + (v(m2m) + v(b2m)) / 2 - vmid

vtune tune 0 {vtuned}
vwell well 0 {vwl}

.option method=gear reltol=1e-4

.control
set num_threads=1

* eight periods from 3 us, once the gate lines (about 0.5 us) have settled
tran 0.5n 7u 3u 0.5n
linearize v(g11) v(g12) v(g21) v(g22) v(g23) v(g24) v(ar1t) v(ar2t) v(a1t) v(a2t) v(m1t) v(m2t) v(b1t) v(b2t) i(v.xfixed.var1) i(v.xfixed.var2) i(v.xfixed.vb1) i(v.xfixed.vb2) i(v.xboot.var1) i(v.xboot.var2) i(v.xboot.vb1) i(v.xboot.vb2) i(v.xmid.var1) i(v.xmid.var2) i(v.xmid.vb1) i(v.xmid.vb2)
let npoints = length(time)
let t = time[0, npoints - 2]
let w = 2 * pi * 2e6
define harmonic(y, order) 2 * sqrt(mean(y * cos(order * w * t))^2 + mean(y * sin(order * w * t))^2)
* phase of X3 conj(X1)^3: 0 deg for an expanding and 180 deg for a compressing third-order term
define cosine(y, order) mean(y * cos(order * w * t))
define sine(y, order) mean(y * sin(order * w * t))
define conjugate(y) cosine(y, 1) + j(sine(y, 1))
define hd3phase(y) ph((cosine(y, 3) - j(sine(y, 3))) * conjugate(y) * conjugate(y) * conjugate(y)) * 180 / pi

* differential currents: common gate line, bootstrapped, gates at the mean of their ends
let r1 = i(v.xfixed.var1)[0, npoints - 2] - i(v.xfixed.var2)[0, npoints - 2]
let r2 = i(v.xfixed.vb1)[0, npoints - 2] - i(v.xfixed.vb2)[0, npoints - 2]
let r1_boot = i(v.xboot.var1)[0, npoints - 2] - i(v.xboot.var2)[0, npoints - 2]
let r2_boot = i(v.xboot.vb1)[0, npoints - 2] - i(v.xboot.vb2)[0, npoints - 2]
let r1_mid = i(v.xmid.var1)[0, npoints - 2] - i(v.xmid.var2)[0, npoints - 2]
let r2_mid = i(v.xmid.vb1)[0, npoints - 2] - i(v.xmid.vb2)[0, npoints - 2]
let hd2_r1_db = db(harmonic(r1, 2) / harmonic(r1, 1))
let hd3_r1_db = db(harmonic(r1, 3) / harmonic(r1, 1))
let hd2_r2_db = db(harmonic(r2, 2) / harmonic(r2, 1))
let hd3_r2_db = db(harmonic(r2, 3) / harmonic(r2, 1))
let hd2_r1_boot_db = db(harmonic(r1_boot, 2) / harmonic(r1_boot, 1))
let hd3_r1_boot_db = db(harmonic(r1_boot, 3) / harmonic(r1_boot, 1))
let hd2_r2_boot_db = db(harmonic(r2_boot, 2) / harmonic(r2_boot, 1))
let hd3_r2_boot_db = db(harmonic(r2_boot, 3) / harmonic(r2_boot, 1))
let hd3_r1_mid_db = db(harmonic(r1_mid, 3) / harmonic(r1_mid, 1))
let hd3_r2_mid_db = db(harmonic(r2_mid, 3) / harmonic(r2_mid, 1))
print hd2_r1_db
print hd3_r1_db
print hd2_r2_db
print hd3_r2_db
print hd2_r1_boot_db
print hd3_r1_boot_db
print hd2_r2_boot_db
print hd3_r2_boot_db
print hd3_r1_mid_db
print hd3_r2_mid_db
let hd3_r1_deg = hd3phase(r1)
let hd3_r2_deg = hd3phase(r2)
let hd3_r1_boot_deg = hd3phase(r1_boot)
let hd3_r2_boot_deg = hd3phase(r2_boot)
let hd3_r1_mid_deg = hd3phase(r1_mid)
let hd3_r2_mid_deg = hd3phase(r2_mid)
print hd3_r1_deg
print hd3_r2_deg
print hd3_r1_boot_deg
print hd3_r2_boot_deg
print hd3_r1_mid_deg
print hd3_r2_mid_deg

* 4 MHz ripple of the bootstrapped gates against the mean of their own unit's ends, averaged
* over the units, as a peak phasor in mV with the tone's start as the time origin
let gate_sum = v(g11) - (v(ar1t) + v(a1t)) / 2 + v(g12) - (v(ar2t) + v(a2t)) / 2
let gate_sum = gate_sum + v(g21) - (v(a1t) + v(m1t)) / 2 + v(g22) - (v(m1t) + v(b1t)) / 2
let gate_sum = gate_sum + v(g23) - (v(a2t) + v(m2t)) / 2 + v(g24) - (v(m2t) + v(b2t)) / 2
let gates = gate_sum[0, npoints - 2] / 6
let gate_ripple_re = 2e3 * cosine(gates, 2)
let gate_ripple_im = -2e3 * sine(gates, 2)
let gate_ripple_mv = 1e3 * harmonic(gates, 2)
print gate_ripple_re
print gate_ripple_im
print gate_ripple_mv

* even-order common-mode current at 4 MHz per side, common gate line
let cm1 = (i(v.xfixed.var1)[0, npoints - 2] + i(v.xfixed.var2)[0, npoints - 2]) / 2
let cm2 = (i(v.xfixed.vb1)[0, npoints - 2] + i(v.xfixed.vb2)[0, npoints - 2]) / 2
let icm_r1_ua = harmonic(cm1, 2) * 1e6
let icm_r2_ua = harmonic(cm2, 2) * 1e6
print icm_r1_ua
print icm_r2_ua
.endc

.end
