v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -180 0 0 {name=p3 lab=inp}
C {ipin.sym} -440 -140 0 0 {name=p4 lab=inn}
C {opin.sym} -440 -100 0 0 {name=p5 lab=outp}
C {opin.sym} -440 -60 0 0 {name=p6 lab=outn}
C {ipin.sym} -440 -20 0 0 {name=p7 lab=ibias}
T {input pair, four units per side for a common-centroid layout} -40 -440 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -300 0 0 {name=M1A l=1.4u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 60 -330 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 60 -270 0 1 {name=l3 lab=source_p}
C {lab_pin.sym} 60 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -300 0 0 {name=M2A l=1.4u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -300 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 800 -330 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 800 -270 0 1 {name=l7 lab=source_n}
C {lab_pin.sym} 800 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 -300 0 0 {name=M1B l=1.4u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 190 -300 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 230 -330 0 1 {name=l10 lab=outn}
C {lab_pin.sym} 230 -270 0 1 {name=l11 lab=source_p}
C {lab_pin.sym} 230 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -300 0 0 {name=M2B l=1.4u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -300 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 970 -330 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 970 -270 0 1 {name=l15 lab=source_n}
C {lab_pin.sym} 970 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -300 0 0 {name=M1C l=1.4u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -300 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 400 -330 0 1 {name=l18 lab=outn}
C {lab_pin.sym} 400 -270 0 1 {name=l19 lab=source_p}
C {lab_pin.sym} 400 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -300 0 0 {name=M2C l=1.4u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -300 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 1140 -330 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 1140 -270 0 1 {name=l23 lab=source_n}
C {lab_pin.sym} 1140 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -300 0 0 {name=M1D l=1.4u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -300 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 570 -330 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 570 -270 0 1 {name=l27 lab=source_p}
C {lab_pin.sym} 570 -300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 -300 0 0 {name=M2D l=1.4u w=112u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -300 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 1310 -330 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 1310 -270 0 1 {name=l31 lab=source_n}
C {lab_pin.sym} 1310 -300 0 1 {name=l32 lab=vss}
T {W/L 80 per unit (112u/1.4u), 25 uA at 0.31 uA/sq:} 20 -240 0 0 0.25 0.25 {}
T {near weak inversion for the least Vgs and HD3} 20 -220 0 0 0.25 0.25 {}
T {L 1.4u: four times the area of 56u/0.7u} 20 -195 0 0 0.25 0.25 {}
T {halves the pair's part of the offset} 20 -175 0 0 0.25 0.25 {}
T {as M1A to M1D, 627 um2 per side for} 760 -240 0 0 0.25 0.25 {}
T {about 0.5 mV offset sigma, by area} 760 -220 0 0 0.25 0.25 {}
T {degeneration, one leg per side into the shared tail} -40 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=R1 w=12e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l33 lab=source_p}
C {lab_pin.sym} 220 30 0 1 {name=l34 lab=tail}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=12e-6 l=122e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l35 lab=source_n}
C {lab_pin.sym} 960 30 0 1 {name=l36 lab=tail}
T {2.65 kohm sets Gm 265 uS with the body effect;} 340 -30 0 0 0.25 0.25 {}
T {1460 um2 for 0.06 % ratio sigma} 340 -10 0 0 0.25 0.25 {}
T {as R1} 1080 -30 0 0 0.25 0.25 {}
T {tail mirror, 20 uA in, 200 uA out} -40 130 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 240 0 0 {name=MREF l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 240 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 240 210 0 1 {name=l38 lab=ibias}
C {lab_pin.sym} 240 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 240 240 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 240 0 0 {name=MTAIL l=2u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 240 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 720 210 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 720 270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 240 0 1 {name=l44 lab=vss}
T {W/L 20, 1 uA/sq: Vdsat 0.15 V at ss_cold} 300 280 0 0 0.25 0.25 {}
T {L 2u to keep the output conductance low} 300 300 0 0 0.25 0.25 {}
T {10 units of MREF: 200 uA, 0.17 V above} 780 280 0 0 0.25 0.25 {}
T {Vdsat at ss_cold with the inputs at full scale} 780 300 0 0 0.25 0.25 {}
