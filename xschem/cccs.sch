v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {balanced CCCS, K = 3.5: two half circuits with regulated common-gate inputs at X and simple-cascode mirrors} -100 -420 0 0 0.4 0.4 {}
T {both halves are drawn alike; half 2 sources into z1 and half 1 into z2 through the 7-unit pMOS copies} -100 -380 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=x1}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=x2}
C {opin.sym} -300 -180 0 0 {name=p5 lab=z1}
C {opin.sym} -300 -150 0 0 {name=p6 lab=z2}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=vcm}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=vcp}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=vcn}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=ibias}

T {local bias from ibias (20 uA)} -300 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 150 0 0 {name=Mad l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 150 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -180 120 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -180 180 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 150 0 1 {name=l4 lab=vss}
T {diode for the Ma gates, 20 uA} -150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=Mbn l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} -180 270 0 1 {name=l8 lab=vbpc}
C {lab_pin.sym} -180 330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -180 300 0 1 {name=l10 lab=vss}
T {20 uA copy for the pMOS diode} -150 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 450 0 0 {name=Mbp l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 450 0 0 {name=l11 lab=vbpc}
C {lab_pin.sym} -180 420 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -180 480 0 1 {name=l13 lab=vbpc}
C {lab_pin.sym} -180 450 0 1 {name=l14 lab=vdd}
T {pMOS diode for the local bias, 20 uA} -150 460 0 0 0.2 0.2 {}

T {half 1} 100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mi1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=g1}
C {lab_pin.sym} 220 -30 0 1 {name=l16 lab=p1}
C {lab_pin.sym} 220 30 0 1 {name=l17 lab=x1}
C {lab_pin.sym} 220 0 0 1 {name=l18 lab=vss}
T {common-gate input, W/L 160 near weak inversion for 1.5 mS at 100 uA} 250 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=Ma1 l=1u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l19 lab=ga1}
C {lab_pin.sym} 220 120 0 1 {name=l20 lab=g1}
C {lab_pin.sym} 220 180 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l22 lab=vss}
T {regulation amplifier, 6 x the Mad density, about 140 uA, gain about 8 into RL} 250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=Mpl1 l=1u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l23 lab=vbpc}
C {lab_pin.sym} 220 -180 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l25 lab=g1}
C {lab_pin.sym} 220 -150 0 1 {name=l26 lab=vdd}
T {60 uA of Ma's current bypasses RL, so g1 sits higher and X stays near agnd} 250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -150 0 0 {name=RL1 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -180 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 500 -120 0 1 {name=l28 lab=g1}
T {about 7.9 kohm: sets the loop gain and a pole near 250 MHz} 530 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=Cc1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 500 130 0 1 {name=l30 lab=ga1}
T {1.5 pF couples X to Ma, high-pass corner with Rb near 700 kHz} 530 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 250 0 0 {name=Rb1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 1 {name=l31 lab=ibias}
C {lab_pin.sym} 500 280 0 1 {name=l32 lab=ga1}
T {about 130 kohm DC feed of the Ma gate; the loop recovers from a step in (1 + A) Rb Cc, about 2 us, which sets the start-up time} 530 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M21[3:0] l=0.7u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 980 -300 0 0 {name=Rs21[3:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -330 0 1 {name=l501 lab=vdd}
C {lab_pin.sym} 980 -270 0 1 {name=l502 lab=s21[3:0]}
C {lab_pin.sym} 780 -300 0 0 {name=l33 lab=p1}
C {lab_pin.sym} 820 -330 0 1 {name=l34 lab=s21[3:0]}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=n21}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=s21[3:0]}
T {input mirror, 4 units W 24u L 0.7u at 25 uA; units are separate instances because the kit draws a length mismatch per instance that does not shrink with area} 850 -290 0 0 0.2 0.2 {}
T {each pMOS unit sits in a well tied to its own source, so its gate-to-well capacitance is bootstrapped and the body effect stays out of the diode's impedance} 850 -400 0 0 0.2 0.2 {}
T {10 kohm rppd in every unit's source: a unit's error goes as sigma(Vt) / (Vov/2 + 0.25 V); more resistance costs THD at 2 MHz} 1000 -250 0 0 0.2 0.2 {}
T {copies only: 0.14 pF across the source resistor puts a zero on the diode node's pole, so K stays flat to 10 MHz over the corners; the diodes have none} 1400 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=M21c l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 820 -180 0 1 {name=l38 lab=n21}
C {lab_pin.sym} 820 -120 0 1 {name=l39 lab=p1}
C {lab_pin.sym} 820 -150 0 1 {name=l40 lab=vdd}
T {cascode at minimum length, matching does not matter here} 850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=M31[3:0] l=0.7u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 -300 0 0 {name=Rs31[3:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1480 -300 0 0 {name=Cs31[3:0] model=cap_cmim w=9.8e-6 l=9.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l603 lab=vdd}
C {lab_pin.sym} 1480 -270 0 1 {name=l604 lab=s31[3:0]}
C {lab_pin.sym} 1380 -330 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 1380 -270 0 1 {name=l504 lab=s31[3:0]}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 lab=p1}
C {lab_pin.sym} 1220 -330 0 1 {name=l42 lab=s31[3:0]}
C {lab_pin.sym} 1220 -270 0 1 {name=l43 lab=n31}
C {lab_pin.sym} 1220 -300 0 1 {name=l44 lab=s31[3:0]}
T {1:1 copy to the nMOS mirror} 1250 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=M31c l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} 1220 -180 0 1 {name=l46 lab=n31}
C {lab_pin.sym} 1220 -120 0 1 {name=l47 lab=q1}
C {lab_pin.sym} 1220 -150 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=M61[6:0] l=0.7u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1780 -300 0 0 {name=Rs61[6:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 -300 0 0 {name=Cs61[6:0] model=cap_cmim w=9.8e-6 l=9.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 1 {name=l605 lab=vdd}
C {lab_pin.sym} 1880 -270 0 1 {name=l606 lab=s61[6:0]}
C {lab_pin.sym} 1780 -330 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 1780 -270 0 1 {name=l506 lab=s61[6:0]}
C {lab_pin.sym} 1580 -300 0 0 {name=l49 lab=p1}
C {lab_pin.sym} 1620 -330 0 1 {name=l50 lab=s61[6:0]}
C {lab_pin.sym} 1620 -270 0 1 {name=l51 lab=n61}
C {lab_pin.sym} 1620 -300 0 1 {name=l52 lab=s61[6:0]}
T {7 units against 4: the 1.75 of K = 3.5, sources into z2} 1650 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -150 0 0 {name=M61c l=0.5u w=70u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l53 lab=vcp}
C {lab_pin.sym} 1620 -180 0 1 {name=l54 lab=n61}
C {lab_pin.sym} 1620 -120 0 1 {name=l55 lab=z2}
C {lab_pin.sym} 1620 -150 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M41c l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=vcn}
C {lab_pin.sym} 1220 270 0 1 {name=l58 lab=q1}
C {lab_pin.sym} 1220 330 0 1 {name=l59 lab=n41}
C {lab_pin.sym} 1220 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=M41[3:0] l=1.4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 450 0 0 {name=Rs41[3:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 420 0 1 {name=l507 lab=s41[3:0]}
C {lab_pin.sym} 1380 480 0 1 {name=l508 lab=vss}
C {lab_pin.sym} 1180 450 0 0 {name=l61 lab=q1}
C {lab_pin.sym} 1220 420 0 1 {name=l62 lab=n41}
C {lab_pin.sym} 1220 480 0 1 {name=l63 lab=s41[3:0]}
C {lab_pin.sym} 1220 450 0 1 {name=l64 lab=vss}
T {nMOS mirror input, 4 units W 12u L 1.4u, each over its own 10 kohm; wide for a low Vgs, so the drop fits the headroom} 1250 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M51c l=0.5u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 1620 270 0 1 {name=l66 lab=z1}
C {lab_pin.sym} 1620 330 0 1 {name=l67 lab=n51}
C {lab_pin.sym} 1620 300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 450 0 0 {name=M51[6:0] l=1.4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1780 450 0 0 {name=Rs51[6:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 450 0 0 {name=Cs51[6:0] model=cap_cmim w=9.8e-6 l=9.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 420 0 1 {name=l609 lab=s51[6:0]}
C {lab_pin.sym} 1880 480 0 1 {name=l610 lab=vss}
C {lab_pin.sym} 1780 420 0 1 {name=l509 lab=s51[6:0]}
C {lab_pin.sym} 1780 480 0 1 {name=l510 lab=vss}
C {lab_pin.sym} 1580 450 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 1620 420 0 1 {name=l70 lab=n51}
C {lab_pin.sym} 1620 480 0 1 {name=l71 lab=s51[6:0]}
C {lab_pin.sym} 1620 450 0 1 {name=l72 lab=vss}
T {7 units against 4, sinks from z1} 1650 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=Mps1 l=4u w=120u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l73 lab=vbpc}
C {lab_pin.sym} 2020 -330 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2020 -270 0 1 {name=l75 lab=nps1}
C {lab_pin.sym} 2020 -300 0 1 {name=l76 lab=vdd}
T {fixed 75 uA into z1 for the common-mode control; long, at a high overdrive and with a still gate, so its mismatch current stays near 0.1 uA} 2050 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -150 0 0 {name=Mpsc1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -150 0 0 {name=l77 lab=vcp}
C {lab_pin.sym} 2020 -180 0 1 {name=l78 lab=nps1}
C {lab_pin.sym} 2020 -120 0 1 {name=l79 lab=z1}
C {lab_pin.sym} 2020 -150 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=Mcmc1 l=2.83u w=6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l81 lab=vcnc}
C {lab_pin.sym} 2020 270 0 1 {name=l82 lab=z1}
C {lab_pin.sym} 2020 330 0 1 {name=l83 lab=ncm}
C {lab_pin.sym} 2020 300 0 1 {name=l84 lab=vss}

T {half 2} 100 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=Mi2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l115 lab=g2}
C {lab_pin.sym} 220 970 0 1 {name=l116 lab=p2}
C {lab_pin.sym} 220 1030 0 1 {name=l117 lab=x2}
C {lab_pin.sym} 220 1000 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1150 0 0 {name=Ma2 l=1u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1150 0 0 {name=l119 lab=ga2}
C {lab_pin.sym} 220 1120 0 1 {name=l120 lab=g2}
C {lab_pin.sym} 220 1180 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 220 1150 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 850 0 0 {name=Mpl2 l=1u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 850 0 0 {name=l123 lab=vbpc}
C {lab_pin.sym} 220 820 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 220 880 0 1 {name=l125 lab=g2}
C {lab_pin.sym} 220 850 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/rppd.sym} 500 850 0 0 {name=RL2 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 820 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 500 880 0 1 {name=l128 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=Cc2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l129 lab=x2}
C {lab_pin.sym} 500 1130 0 1 {name=l130 lab=ga2}
C {sg13g2_pr/rhigh.sym} 500 1250 0 0 {name=Rb2 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1220 0 1 {name=l131 lab=ibias}
C {lab_pin.sym} 500 1280 0 1 {name=l132 lab=ga2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 700 0 0 {name=M22[3:0] l=0.7u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 980 700 0 0 {name=Rs22[3:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 670 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 980 730 0 1 {name=l512 lab=s22[3:0]}
C {lab_pin.sym} 780 700 0 0 {name=l133 lab=p2}
C {lab_pin.sym} 820 670 0 1 {name=l134 lab=s22[3:0]}
C {lab_pin.sym} 820 730 0 1 {name=l135 lab=n22}
C {lab_pin.sym} 820 700 0 1 {name=l136 lab=s22[3:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 850 0 0 {name=M22c l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l137 lab=vcp}
C {lab_pin.sym} 820 820 0 1 {name=l138 lab=n22}
C {lab_pin.sym} 820 880 0 1 {name=l139 lab=p2}
C {lab_pin.sym} 820 850 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 700 0 0 {name=M32[3:0] l=0.7u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 700 0 0 {name=Rs32[3:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1480 700 0 0 {name=Cs32[3:0] model=cap_cmim w=9.8e-6 l=9.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 670 0 1 {name=l613 lab=vdd}
C {lab_pin.sym} 1480 730 0 1 {name=l614 lab=s32[3:0]}
C {lab_pin.sym} 1380 670 0 1 {name=l513 lab=vdd}
C {lab_pin.sym} 1380 730 0 1 {name=l514 lab=s32[3:0]}
C {lab_pin.sym} 1180 700 0 0 {name=l141 lab=p2}
C {lab_pin.sym} 1220 670 0 1 {name=l142 lab=s32[3:0]}
C {lab_pin.sym} 1220 730 0 1 {name=l143 lab=n32}
C {lab_pin.sym} 1220 700 0 1 {name=l144 lab=s32[3:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 850 0 0 {name=M32c l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 850 0 0 {name=l145 lab=vcp}
C {lab_pin.sym} 1220 820 0 1 {name=l146 lab=n32}
C {lab_pin.sym} 1220 880 0 1 {name=l147 lab=q2}
C {lab_pin.sym} 1220 850 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=M62[6:0] l=0.7u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1780 700 0 0 {name=Rs62[6:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 700 0 0 {name=Cs62[6:0] model=cap_cmim w=9.8e-6 l=9.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 670 0 1 {name=l615 lab=vdd}
C {lab_pin.sym} 1880 730 0 1 {name=l616 lab=s62[6:0]}
C {lab_pin.sym} 1780 670 0 1 {name=l515 lab=vdd}
C {lab_pin.sym} 1780 730 0 1 {name=l516 lab=s62[6:0]}
C {lab_pin.sym} 1580 700 0 0 {name=l149 lab=p2}
C {lab_pin.sym} 1620 670 0 1 {name=l150 lab=s62[6:0]}
C {lab_pin.sym} 1620 730 0 1 {name=l151 lab=n62}
C {lab_pin.sym} 1620 700 0 1 {name=l152 lab=s62[6:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 850 0 0 {name=M62c l=0.5u w=70u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 0 {name=l153 lab=vcp}
C {lab_pin.sym} 1620 820 0 1 {name=l154 lab=n62}
C {lab_pin.sym} 1620 880 0 1 {name=l155 lab=z1}
C {lab_pin.sym} 1620 850 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=M42c l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l157 lab=vcn}
C {lab_pin.sym} 1220 1270 0 1 {name=l158 lab=q2}
C {lab_pin.sym} 1220 1330 0 1 {name=l159 lab=n42}
C {lab_pin.sym} 1220 1300 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1450 0 0 {name=M42[3:0] l=1.4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 1450 0 0 {name=Rs42[3:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 1420 0 1 {name=l517 lab=s42[3:0]}
C {lab_pin.sym} 1380 1480 0 1 {name=l518 lab=vss}
C {lab_pin.sym} 1180 1450 0 0 {name=l161 lab=q2}
C {lab_pin.sym} 1220 1420 0 1 {name=l162 lab=n42}
C {lab_pin.sym} 1220 1480 0 1 {name=l163 lab=s42[3:0]}
C {lab_pin.sym} 1220 1450 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=M52c l=0.5u w=35u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1300 0 0 {name=l165 lab=vcn}
C {lab_pin.sym} 1620 1270 0 1 {name=l166 lab=z2}
C {lab_pin.sym} 1620 1330 0 1 {name=l167 lab=n52}
C {lab_pin.sym} 1620 1300 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1450 0 0 {name=M52[6:0] l=1.4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1780 1450 0 0 {name=Rs52[6:0] w=2e-6 l=77.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 1450 0 0 {name=Cs52[6:0] model=cap_cmim w=9.8e-6 l=9.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 1420 0 1 {name=l619 lab=s52[6:0]}
C {lab_pin.sym} 1880 1480 0 1 {name=l620 lab=vss}
C {lab_pin.sym} 1780 1420 0 1 {name=l519 lab=s52[6:0]}
C {lab_pin.sym} 1780 1480 0 1 {name=l520 lab=vss}
C {lab_pin.sym} 1580 1450 0 0 {name=l169 lab=q2}
C {lab_pin.sym} 1620 1420 0 1 {name=l170 lab=n52}
C {lab_pin.sym} 1620 1480 0 1 {name=l171 lab=s52[6:0]}
C {lab_pin.sym} 1620 1450 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 700 0 0 {name=Mps2 l=4u w=120u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 700 0 0 {name=l173 lab=vbpc}
C {lab_pin.sym} 2020 670 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 2020 730 0 1 {name=l175 lab=nps2}
C {lab_pin.sym} 2020 700 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 850 0 0 {name=Mpsc2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 850 0 0 {name=l177 lab=vcp}
C {lab_pin.sym} 2020 820 0 1 {name=l178 lab=nps2}
C {lab_pin.sym} 2020 880 0 1 {name=l179 lab=z2}
C {lab_pin.sym} 2020 850 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1300 0 0 {name=Mcmc2 l=2.83u w=6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=l181 lab=vcnc}
C {lab_pin.sym} 2020 1270 0 1 {name=l182 lab=z2}
C {lab_pin.sym} 2020 1330 0 1 {name=l183 lab=ncm}
C {lab_pin.sym} 2020 1300 0 1 {name=l184 lab=vss}

T {common-mode sink} 2500 -300 0 0 0.4 0.4 {}
T {one sink for both halves drives the common source of the two Mcmc cascodes, which split its current equally between z1 and z2, so the sink itself needs no matching and can be small and fast} 2500 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=Mcm l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=l301 lab=vcm}
C {lab_pin.sym} 2620 -130 0 1 {name=l302 lab=ncm}
C {lab_pin.sym} 2620 -70 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2620 -100 0 1 {name=l304 lab=vss}
T {150 uA at balance; gm near 1.5 mS with little gate capacitance, for the B loop's speed} 2650 -90 0 0 0.2 0.2 {}
T {Mcmc1 and Mcmc2: W/L 2.1 at 75 uA, the density of the replica Mcr, in four fingers of 1.5u each. Their source node ncm sets the B loop's worst high pole (17 deg of its margin at 24u/4u, ss_cold), which goes with sqrt(W/L)/area, while the split's mismatch current goes with sqrt(W/L/area): a small area at low W/L buys both, 60.1 deg at ss_cold and 4.7 mV of offset at 3 sigma. The cost is room: Vdsat 0.50 V, so B keeps 0.52 V below agnd at ss_cold} 2500 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 100 0 0 {name=Mrep l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 100 0 0 {name=l305 lab=vbpc}
C {lab_pin.sym} 2620 70 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 2620 130 0 1 {name=l307 lab=vcnc}
C {lab_pin.sym} 2620 100 0 1 {name=l308 lab=vdd}
T {10 uA into the cascode gate replica} 2650 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 250 0 0 {name=Mcr l=4u w=1.13u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 250 0 0 {name=l309 lab=vcnc}
C {lab_pin.sym} 2620 220 0 1 {name=l310 lab=vcnc}
C {lab_pin.sym} 2620 280 0 1 {name=l311 lab=ncr}
C {lab_pin.sym} 2620 250 0 1 {name=l312 lab=vss}
T {diode at the Mcmc current density} 2650 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 400 0 0 {name=Rcr w=1e-6 l=170e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 370 0 1 {name=l313 lab=ncr}
C {lab_pin.sym} 2600 430 0 1 {name=l314 lab=vss}
T {about 45 kohm: holds ncm near 0.45 V, the sink's headroom} 2630 400 0 0 0.2 0.2 {}
