v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {common-mode feedback: two pMOS differential-difference error amplifiers against agnd, one for nodes B (drives vcm of the CCCS) and one for nodes A (drives the R1 return ar)} -100 -420 0 0 0.4 0.4 {}
T {the sense gates load B and A with capacitance only; each loop is compensated by a shunt capacitor at its high-impedance output} -100 -380 0 0 0.25 0.25 {}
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
T {diode at the load density, 25 uA per W 5u L 2u} -150 160 0 0 0.2 0.2 {}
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
T {pMOS diode for the tails, 25 uA per 10 um} -150 460 0 0 0.2 0.2 {}

T {B loop} 100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=Mtb l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 220 -180 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l15 lab=tb}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=vdd}
T {tail, 100 uA} 250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mb1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 220 -30 0 1 {name=l18 lab=tb}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=vdd}
T {sense pair, 25 uA each; 40 um2 each for about 8 mV of 3-sigma offset over the pair} 250 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=Mb2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 520 -30 0 1 {name=l22 lab=tb}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=nb}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mrb1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=agnd}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=tb}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=Mrb2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l29 lab=agnd}
C {lab_pin.sym} 1120 -30 0 1 {name=l30 lab=tb}
C {lab_pin.sym} 1120 30 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=vdd}
T {reference pair on agnd} 1150 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=Mlb l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 220 170 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=vss}
T {mirror load, 50 uA; the CCCS vcm sinks are 1:1 copies of it} 250 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=Mlo l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 820 170 0 1 {name=l38 lab=vcm}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=Rzb w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 1100 130 0 1 {name=l82 lab=vcmz}
T {about 2.1 kohm: a zero near 3.4 MHz, which holds the margin when the resistors are near cut-off and the B pole drops} 1130 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=Ccb model=cap_cmim w=24.4e-6 l=24.4e-6 m=25 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l41 lab=vcmz}
C {lab_pin.sym} 1100 230 0 1 {name=l42 lab=vss}
T {22 pF dominant pole: unity gain near 1 MHz, below the B-node pole at every tuning voltage; 25 units, since one MIM may cover at most 5625 um2 (MIM.g)} 1130 200 0 0 0.2 0.2 {}

T {A loop} 100 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 650 0 0 {name=Mta l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 650 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 220 620 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 220 680 0 1 {name=l45 lab=ta}
C {lab_pin.sym} 220 650 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=Ma1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l47 lab=a1}
C {lab_pin.sym} 220 770 0 1 {name=l48 lab=ta}
C {lab_pin.sym} 220 830 0 1 {name=l49 lab=na}
C {lab_pin.sym} 220 800 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=Ma2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l51 lab=a2}
C {lab_pin.sym} 520 770 0 1 {name=l52 lab=ta}
C {lab_pin.sym} 520 830 0 1 {name=l53 lab=na}
C {lab_pin.sym} 520 800 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=Mra1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l55 lab=agnd}
C {lab_pin.sym} 820 770 0 1 {name=l56 lab=ta}
C {lab_pin.sym} 820 830 0 1 {name=l57 lab=vca}
C {lab_pin.sym} 820 800 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 800 0 0 {name=Mra2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l59 lab=agnd}
C {lab_pin.sym} 1120 770 0 1 {name=l60 lab=ta}
C {lab_pin.sym} 1120 830 0 1 {name=l61 lab=vca}
C {lab_pin.sym} 1120 800 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=Mla l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l63 lab=na}
C {lab_pin.sym} 220 970 0 1 {name=l64 lab=na}
C {lab_pin.sym} 220 1030 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=Mlao l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l67 lab=na}
C {lab_pin.sym} 820 970 0 1 {name=l68 lab=vca}
C {lab_pin.sym} 820 1030 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=Cca model=cap_cmim w=27.2e-6 l=27.2e-6 m=9 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l71 lab=vca}
C {lab_pin.sym} 1100 1030 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=Mdn l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l73 lab=vca}
C {lab_pin.sym} 1420 770 0 1 {name=l74 lab=ar}
C {lab_pin.sym} 1420 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l76 lab=vss}
T {return driver sink, 50 uA at balance} 1450 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 650 0 0 {name=Mdp l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 650 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 1420 620 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1420 680 0 1 {name=l79 lab=ar}
C {lab_pin.sym} 1420 650 0 1 {name=l80 lab=vdd}
T {fixed 50 uA source into ar; one driver for both halves, so no matching enters the offset} 1450 660 0 0 0.2 0.2 {}
