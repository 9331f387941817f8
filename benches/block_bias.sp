* bias block testbench: supply ramp, start-up and output levels

.param tramp=1u tstop=20u
.csparam tramp={tramp}
.csparam tstop={tstop}
.option method=gear reltol=1e-4

* supply ramp
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vss vss 0 0

* analog ground, vdd/2 through 200 ohm
Vdiv div 0 PWL(0 0 {tramp} {vdd})
Rdivtop div agnd 400
Rdivbot agnd 0 400

* reference current into the pin
Iref 0 iref DC 20u
Rref iref 0 10meg
Cref iref 0 1p

xdut vdd vss iref agnd ivtoi icccs icmfb vcp vcn vwell bias

* output loads: nMOS diodes near 0.9 V at 20 uA
Vmivtoi ivtoi divtoi 0
XMLIVTOI divtoi divtoi 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Vmicccs icccs dicccs 0
XMLICCCS dicccs dicccs 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
Vmicmfb icmfb dicmfb 0
XMLICMFB dicmfb dicmfb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1

* cascode gates and well line
Cvcp vcp 0 0.2p
Cvcn vcn 0 0.2p
Cwell vwell 0 1p

.control
set num_threads=1
let tfinal = tstop - 0.5u
tran 10n $&tstop

let m_ivtoi = -999
let m_icccs = -999
let m_icmfb = -999
let m_vcp = -999
let m_vcn = -999
let m_well = -999
let m_agnd = -999
let m_idd = -999
meas tran m_ivtoi avg i(Vmivtoi) from=$&tfinal to=$&tstop
meas tran m_icccs avg i(Vmicccs) from=$&tfinal to=$&tstop
meas tran m_icmfb avg i(Vmicmfb) from=$&tfinal to=$&tstop
meas tran m_vcp avg v(vcp) from=$&tfinal to=$&tstop
meas tran m_vcn avg v(vcn) from=$&tfinal to=$&tstop
meas tran m_well avg v(vwell) from=$&tfinal to=$&tstop
meas tran m_agnd avg v(agnd) from=$&tfinal to=$&tstop
meas tran m_idd avg i(Vdd) from=$&tfinal to=$&tstop

* settling: last time any output current is more than 2 % off its final value
let e1 = abs(i(Vmivtoi) / m_ivtoi - 1)
let e2 = abs(i(Vmicccs) / m_icccs - 1)
let e3 = abs(i(Vmicmfb) / m_icmfb - 1)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let emax = (e12 + e3 + abs(e12 - e3)) / 2
let late = time * (emax gt 0.02)
let settle_us = (vecmax(late) - tramp) * 1e6
if settle_us lt 0
  let settle_us = 0
end

let ivtoi_ua = m_ivtoi * 1e6
let icccs_ua = m_icccs * 1e6
let icmfb_ua = m_icmfb * 1e6
let vcp_v = m_vcp
let vcn_v = m_vcn
let vwell_mv = (m_well - m_agnd) * 1e3
let idd_ua = -m_idd * 1e6
print ivtoi_ua
print icccs_ua
print icmfb_ua
print vcp_v
print vcn_v
print vwell_mv
print idd_ua
print settle_us
.endc
