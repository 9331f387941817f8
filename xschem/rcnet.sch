v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOSFET-C feedback network: R1 from A to the common return ar, R2 from A to B, C1 from A to X, C2 from B to bcm, C3 from A to ar} -100 -420 0 0 0.4 0.4 {}
T {capacitors are counted in units of 0.25 pF (12.9 um square): C2 60, C1 96, C3 84, so (C1 + C3)/C2 = 3 and C1/(C1 + C3) = 0.533} -100 -380 0 0 0.25 0.25 {}
T {resistor units are W/L 150 pMOS in triode with wells at vwell; R2 is two units in series; each unit has a gate line of its own, fed from vtune through 1 Mohm} -100 -350 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=a1}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=a2}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=b1}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=b2}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=x1}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=x2}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=ar}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=vtune}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=vwell}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=vss}
C {iopin.sym} -300 0 0 0 {name=p11 lab=agnd}

T {half 1} 100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MR11 l=1u w=150u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l1 lab=gr11}
C {lab_pin.sym} 220 -180 0 1 {name=l2 lab=a1}
C {lab_pin.sym} 220 -120 0 1 {name=l3 lab=ar}
C {lab_pin.sym} 220 -150 0 1 {name=l4 lab=vwell}
T {R1; W/L 150 reaches 10.66 MHz at ss_hot with vtune at vss (schematic) and leaves more overdrive once tuned, for HD3 at ff_cold, than 168 did; L 1u keeps its gate capacitance small} 250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MR21 l=1u w=150u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=gr21}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=m1}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vwell}
T {R2, first unit} 250 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=MR22 l=1u w=150u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l9 lab=gr22}
C {lab_pin.sym} 220 120 0 1 {name=l10 lab=m1}
C {lab_pin.sym} 220 180 0 1 {name=l11 lab=b1}
C {lab_pin.sym} 220 150 0 1 {name=l12 lab=vwell}
T {R2, second unit: rho = R1/R2 = 0.5 by unit count} 250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C11 model=cap_cmim w=12.9e-6 l=12.9e-6 m=96 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 700 -120 0 1 {name=l14 lab=x1}
T {C1, 96 units, 24 pF; its ratio to C3 sets K' = 1.87, centred for Q = 3 with the real CCCS} 730 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C21 model=cap_cmim w=12.9e-6 l=12.9e-6 m=60 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l15 lab=b1}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=bcm}
T {C2, 60 units, 15 pF, returned to bcm, which carries no differential current} 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=C31 model=cap_cmim w=12.9e-6 l=12.9e-6 m=84 spiceprefix=X}
C {lab_pin.sym} 700 120 0 1 {name=l17 lab=a1}
C {lab_pin.sym} 700 180 0 1 {name=l18 lab=ar}
T {C3, 84 units, 21 pF, for the stopband; returned to ar, which carries no differential current, so the A loop holds A through it above R1's corner} 730 150 0 0 0.2 0.2 {}

T {half 2} 100 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 550 0 0 {name=MR12 l=1u w=150u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 550 0 0 {name=l21 lab=gr12}
C {lab_pin.sym} 220 520 0 1 {name=l22 lab=a2}
C {lab_pin.sym} 220 580 0 1 {name=l23 lab=ar}
C {lab_pin.sym} 220 550 0 1 {name=l24 lab=vwell}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MR23 l=1u w=150u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l25 lab=gr23}
C {lab_pin.sym} 220 670 0 1 {name=l26 lab=a2}
C {lab_pin.sym} 220 730 0 1 {name=l27 lab=m2}
C {lab_pin.sym} 220 700 0 1 {name=l28 lab=vwell}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 850 0 0 {name=MR24 l=1u w=150u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 850 0 0 {name=l29 lab=gr24}
C {lab_pin.sym} 220 820 0 1 {name=l30 lab=m2}
C {lab_pin.sym} 220 880 0 1 {name=l31 lab=b2}
C {lab_pin.sym} 220 850 0 1 {name=l32 lab=vwell}
C {sg13g2_pr/cap_cmim.sym} 700 550 0 0 {name=C12 model=cap_cmim w=12.9e-6 l=12.9e-6 m=96 spiceprefix=X}
C {lab_pin.sym} 700 520 0 1 {name=l33 lab=a2}
C {lab_pin.sym} 700 580 0 1 {name=l34 lab=x2}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=C22 model=cap_cmim w=12.9e-6 l=12.9e-6 m=60 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l35 lab=b2}
C {lab_pin.sym} 700 730 0 1 {name=l36 lab=bcm}
C {sg13g2_pr/cap_cmim.sym} 700 850 0 0 {name=C32 model=cap_cmim w=12.9e-6 l=12.9e-6 m=84 spiceprefix=X}
C {lab_pin.sym} 700 820 0 1 {name=l37 lab=a2}
C {lab_pin.sym} 700 880 0 1 {name=l38 lab=ar}

T {shared parts} 1600 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1900 50 0 0 {name=Cvt model=cap_cmim w=25.7e-6 l=25.7e-6 m=20 spiceprefix=X}
C {lab_pin.sym} 1900 20 0 1 {name=l43 lab=vtune}
C {lab_pin.sym} 1900 80 0 1 {name=l44 lab=vss}
T {20 pF in 20 units (one MIM plate may not exceed 5625 um2): with the 10 kohm source, vtune is quiet above 1 MHz} 1930 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 250 0 0 {name=Cag model=cap_cmim w=25.7e-6 l=25.7e-6 m=20 spiceprefix=X}
C {lab_pin.sym} 1900 220 0 1 {name=l45 lab=agnd}
C {lab_pin.sym} 1900 280 0 1 {name=l46 lab=vss}
T {20 pF agnd decoupling} 1930 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 450 0 0 {name=Rd w=6e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 420 0 1 {name=l47 lab=bcm}
C {lab_pin.sym} 1900 480 0 1 {name=l48 lab=vss}
T {about 80 ohm: damps the common mode of B, whose impedance near the B hold's crossover would otherwise turn from C2 with R2 into C2 alone as vtune turns the resistors off; 2 Rd C2 puts its zero near 60 MHz} 1930 450 0 0 0.2 0.2 {}

T {DC keepers} 1000 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1000 -150 0 0 {name=RK11 w=0.5e-6 l=92e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -180 0 1 {name=l51 lab=a1}
C {lab_pin.sym} 1000 -120 0 1 {name=l52 lab=ar}
T {about 250 kohm across R1 and across R2: A and B keep a DC path when vtune turns the pMOS resistors off, at 0.2 % of their tuned conductance} 1030 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RK21 w=0.5e-6 l=92e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l53 lab=a1}
C {lab_pin.sym} 1000 30 0 1 {name=l54 lab=b1}
C {sg13g2_pr/rhigh.sym} 1000 550 0 0 {name=RK12 w=0.5e-6 l=92e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 520 0 1 {name=l55 lab=a2}
C {lab_pin.sym} 1000 580 0 1 {name=l56 lab=ar}
C {sg13g2_pr/rhigh.sym} 1000 700 0 0 {name=RK22 w=0.5e-6 l=92e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 1 {name=l57 lab=a2}
C {lab_pin.sym} 1000 730 0 1 {name=l58 lab=b2}

T {gate bootstrap} 2400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 2400 -150 0 0 {name=RG11 w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -180 0 1 {name=lg0a lab=vtune}
C {lab_pin.sym} 2400 -120 0 1 {name=lg0b lab=gr11}
T {1 Mohm: the gate follows its channel's mean through the gate capacitance above about 200 kHz, so the gate's share of the even-order current and of every ripple drops out; 0.7 us with the gate, settled within the start-up time} 2430 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=RG21 w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 1 {name=lg1a lab=vtune}
C {lab_pin.sym} 2400 30 0 1 {name=lg1b lab=gr21}
C {sg13g2_pr/rhigh.sym} 2400 150 0 0 {name=RG22 w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 120 0 1 {name=lg2a lab=vtune}
C {lab_pin.sym} 2400 180 0 1 {name=lg2b lab=gr22}
C {sg13g2_pr/rhigh.sym} 2400 300 0 0 {name=RG12 w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 1 {name=lg3a lab=vtune}
C {lab_pin.sym} 2400 330 0 1 {name=lg3b lab=gr12}
C {sg13g2_pr/rhigh.sym} 2400 450 0 0 {name=RG23 w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 420 0 1 {name=lg4a lab=vtune}
C {lab_pin.sym} 2400 480 0 1 {name=lg4b lab=gr23}
C {sg13g2_pr/rhigh.sym} 2400 600 0 0 {name=RG24 w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 1 {name=lg5a lab=vtune}
C {lab_pin.sym} 2400 630 0 1 {name=lg5b lab=gr24}
