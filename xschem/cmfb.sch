v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {common-mode loops: node B through the CCCS sink (vcm), node A through the R1 return ar} -100 -460 0 0 0.4 0.4 {}
T {each loop is one pMOS-pair OTA with a proportional-integral output network: the integral part sets the DC, the proportional part holds the node up to 4 MHz, so there is no handover between a slow and a fast path} -100 -420 0 0 0.25 0.25 {}
T {the OTAs sense the mean of each pair through equal R and C, so the sense pair sees only the common mode and stays linear over the full swing of B} -100 -390 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=agnd}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=a1}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=a2}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=b1}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=b2}
C {opin.sym} -300 -90 0 0 {name=p8 lab=vcm}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=ar}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=ibias}

T {bias from ibias (20 uA)} -300 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 150 0 0 {name=Mnd l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 150 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -180 120 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -180 180 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 150 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=Mn1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} -180 270 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} -180 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 450 0 0 {name=Mpd l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 450 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -180 420 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -180 480 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} -180 450 0 1 {name=l12 lab=vdd}
T {pMOS diode for the tails and the return source, 25 uA per 10 um} -150 460 0 0 0.2 0.2 {}

T {B loop} 100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 200 -150 0 0 {name=Rsb1 w=1e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -180 0 1 {name=l13 lab=b1}
C {lab_pin.sym} 200 -120 0 1 {name=l14 lab=bs}
C {sg13g2_pr/rhigh.sym} 400 -150 0 0 {name=Rsb2 w=1e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -180 0 1 {name=l15 lab=b2}
C {lab_pin.sym} 400 -120 0 1 {name=l16 lab=bs}
T {about 57 kohm each: the differential load on B is 0.1 % of the network's} 430 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Csb1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l17 lab=b1}
C {lab_pin.sym} 200 30 0 1 {name=l18 lab=bs}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Csb2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l19 lab=b2}
C {lab_pin.sym} 400 30 0 1 {name=l20 lab=bs}
T {0.5 pF each (two units), twice the sense gate and its Miller part, so bs follows the mean of B1 and B2 to well above the crossover} 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=Mtb l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 820 -180 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 820 -120 0 1 {name=l23 lab=tb}
C {lab_pin.sym} 820 -150 0 1 {name=l24 lab=vdd}
T {tail, 600 uA: more gm lets Rzb be small, which moves the vcm pole (Rzb against the sink gate) well above the 30 MHz crossover} 850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mb1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=bs}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=tb}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
T {sense device, 300 uA} 850 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=Mb2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l29 lab=agnd}
C {lab_pin.sym} 1120 -30 0 1 {name=l30 lab=tb}
C {lab_pin.sym} 1120 30 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=vdd}
T {reference device on agnd; output on its side, so vcm rises with B} 1150 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=Mlb l=1u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 820 170 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=Mlo l=1u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 1120 170 0 1 {name=l38 lab=vcm}
C {lab_pin.sym} 1120 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l40 lab=vss}
T {mirror load, L 1u keeps its pole far above the loop} 1150 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=Rzb w=1e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 1 {name=l41 lab=vcm}
C {lab_pin.sym} 1400 130 0 1 {name=l42 lab=vcmz}
T {about 6.9 kohm: sets the gain above the zero, near the crossover; at 4 MHz Ccb carries most of the gain, so a longer Rzb buys little suppression (34u: 0.2 dB at ss_hot for 2 deg)} 1430 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=Ccb model=cap_cmim w=16e-6 l=16e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1400 220 0 1 {name=l43 lab=vcmz}
C {lab_pin.sym} 1400 280 0 1 {name=l44 lab=vss}
T {integral part, about 1.5 pF (four units), zero near 15 MHz: it carries most of the gain at 4 MHz, so four units give 2 dB more suppression at ss_hot than six, for about 4 deg of margin at ss_cold} 1430 250 0 0 0.2 0.2 {}

T {A loop} 100 500 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 200 650 0 0 {name=Rsa1 w=1e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 620 0 1 {name=l45 lab=a1}
C {lab_pin.sym} 200 680 0 1 {name=l46 lab=as}
C {sg13g2_pr/rhigh.sym} 400 650 0 0 {name=Rsa2 w=1e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 620 0 1 {name=l47 lab=a2}
C {lab_pin.sym} 400 680 0 1 {name=l48 lab=as}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=Csa1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l49 lab=a1}
C {lab_pin.sym} 200 830 0 1 {name=l50 lab=as}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=Csa2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l51 lab=a2}
C {lab_pin.sym} 400 830 0 1 {name=l52 lab=as}
T {as the B sense} 430 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 650 0 0 {name=Mta l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 650 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 820 620 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 820 680 0 1 {name=l55 lab=ta}
C {lab_pin.sym} 820 650 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=Ma1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l57 lab=as}
C {lab_pin.sym} 820 770 0 1 {name=l58 lab=ta}
C {lab_pin.sym} 820 830 0 1 {name=l59 lab=na}
C {lab_pin.sym} 820 800 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 800 0 0 {name=Ma2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l61 lab=agnd}
C {lab_pin.sym} 1120 770 0 1 {name=l62 lab=ta}
C {lab_pin.sym} 1120 830 0 1 {name=l63 lab=vca}
C {lab_pin.sym} 1120 800 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=Mla l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l65 lab=na}
C {lab_pin.sym} 820 970 0 1 {name=l66 lab=na}
C {lab_pin.sym} 820 1030 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1000 0 0 {name=Mlao l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 0 {name=l69 lab=na}
C {lab_pin.sym} 1120 970 0 1 {name=l70 lab=vca}
C {lab_pin.sym} 1120 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1120 1000 0 1 {name=l72 lab=vss}
T {OTA with a 200 uA tail, 100 uA per side; A needs less gain than B at 4 MHz} 1150 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=Rza w=1e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 1 {name=l73 lab=vca}
C {lab_pin.sym} 1400 930 0 1 {name=l74 lab=vcaz}
T {about 15 kohm} 1430 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1050 0 0 {name=Cca model=cap_cmim w=15e-6 l=15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1400 1020 0 1 {name=l75 lab=vcaz}
C {lab_pin.sym} 1400 1080 0 1 {name=l76 lab=vss}
T {about 1.35 pF: the zero near 8 MHz sits on the A-node pole (R2 against C1, with C3 returned to ar)} 1430 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=Mdn l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l77 lab=vca}
C {lab_pin.sym} 1820 770 0 1 {name=l78 lab=ar}
C {lab_pin.sym} 1820 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l80 lab=vss}
T {return driver sink, 200 uA, gm about 2 mS; one driver for both halves, so no matching enters the offset} 1850 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 650 0 0 {name=Mdp l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 650 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 1820 620 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1820 680 0 1 {name=l83 lab=ar}
C {lab_pin.sym} 1820 650 0 1 {name=l84 lab=vdd}
T {fixed 200 uA source into ar} 1850 660 0 0 0.2 0.2 {}
