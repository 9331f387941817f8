v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm core} 240 30 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 150 0 0 {name=MPA l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l1 lab=pg}
N 320 120 320 90 {lab=vdd}
C {lab_pin.sym} 320 90 0 1 {name=l2 lab=vdd}
N 320 180 320 210 {lab=pda}
C {lab_pin.sym} 320 210 0 1 {name=l3 lab=pda}
N 320 150 400 150 {lab=vdd}
C {lab_pin.sym} 400 150 0 1 {name=l4 lab=vdd}
T {W/L 8, Vsd 0.36 V at 10 uA, L 2u for match} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 150 0 0 {name=MPB l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 150 0 0 {name=l5 lab=pg}
N 800 120 800 90 {lab=vdd}
C {lab_pin.sym} 800 90 0 1 {name=l6 lab=vdd}
N 800 180 800 210 {lab=pdb}
C {lab_pin.sym} 800 210 0 1 {name=l7 lab=pdb}
N 800 150 880 150 {lab=vdd}
C {lab_pin.sym} 880 150 0 1 {name=l8 lab=vdd}
T {matches MPA} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 420 0 0 {name=MPCA l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 420 0 0 {name=l9 lab=pc}
N 320 390 320 360 {lab=pda}
C {lab_pin.sym} 320 360 0 1 {name=l10 lab=pda}
N 320 450 320 480 {lab=nc}
C {lab_pin.sym} 320 480 0 1 {name=l11 lab=nc}
N 320 420 400 420 {lab=vdd}
C {lab_pin.sym} 400 420 0 1 {name=l12 lab=vdd}
T {cascode, same W as MPA} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 420 0 0 {name=MPCB l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 420 0 0 {name=l13 lab=pc}
N 800 390 800 360 {lab=pdb}
C {lab_pin.sym} 800 360 0 1 {name=l14 lab=pdb}
N 800 450 800 480 {lab=pg}
C {lab_pin.sym} 800 480 0 1 {name=l15 lab=pg}
N 800 420 880 420 {lab=vdd}
C {lab_pin.sym} 880 420 0 1 {name=l16 lab=vdd}
T {matches MPCA} 940 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 690 0 0 {name=RCN w=1e-6 l=154.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 660 300 630 {lab=nc}
C {lab_pin.sym} 300 630 0 1 {name=l17 lab=nc}
N 300 720 300 750 {lab=ng}
C {lab_pin.sym} 300 750 0 1 {name=l18 lab=ng}
T {0.4 V at 10 uA biases MNCA/MNCB} 460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 690 0 0 {name=RCP w=1e-6 l=154.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 660 780 630 {lab=pg}
C {lab_pin.sym} 780 630 0 1 {name=l19 lab=pg}
N 780 720 780 750 {lab=pc}
C {lab_pin.sym} 780 750 0 1 {name=l20 lab=pc}
T {0.4 V at 10 uA biases the pMOS cascodes} 940 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 960 0 0 {name=MNCA l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 0 {name=l21 lab=nc}
N 320 930 320 900 {lab=ng}
C {lab_pin.sym} 320 900 0 1 {name=l22 lab=ng}
N 320 990 320 1020 {lab=ns1}
C {lab_pin.sym} 320 1020 0 1 {name=l23 lab=ns1}
N 320 960 400 960 {lab=vss}
C {lab_pin.sym} 400 960 0 1 {name=l24 lab=vss}
T {cascode, keeps MN1/MN2 Vds 0.43 V} 460 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 960 0 0 {name=MNCB l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 960 0 0 {name=l25 lab=nc}
N 800 930 800 900 {lab=pc}
C {lab_pin.sym} 800 900 0 1 {name=l26 lab=pc}
N 800 990 800 1020 {lab=ns2}
C {lab_pin.sym} 800 1020 0 1 {name=l27 lab=ns2}
N 800 960 880 960 {lab=vss}
C {lab_pin.sym} 880 960 0 1 {name=l28 lab=vss}
T {matches MNCA} 940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1230 0 0 {name=MN1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l29 lab=ng}
N 320 1200 320 1170 {lab=ns1}
C {lab_pin.sym} 320 1170 0 1 {name=l30 lab=ns1}
N 320 1260 320 1290 {lab=vss}
C {lab_pin.sym} 320 1290 0 1 {name=l31 lab=vss}
N 320 1230 400 1230 {lab=vss}
C {lab_pin.sym} 400 1230 0 1 {name=l32 lab=vss}
T {W/L 2, Vov 0.32 V at 8.8 uA, L 4u for match} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1230 0 0 {name=MN2 l=4u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1230 0 0 {name=l33 lab=ng}
N 800 1200 800 1170 {lab=ns2}
C {lab_pin.sym} 800 1170 0 1 {name=l34 lab=ns2}
N 800 1260 800 1290 {lab=nsr}
C {lab_pin.sym} 800 1290 0 1 {name=l35 lab=nsr}
N 800 1230 880 1230 {lab=vss}
C {lab_pin.sym} 880 1230 0 1 {name=l36 lab=vss}
T {K = 8 fingers of MN1} 940 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 1500 0 0 {name=RSH w=0.5e-6 l=202.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 300 1470 300 1440 {lab=ng}
C {lab_pin.sym} 300 1440 0 1 {name=l37 lab=ng}
N 300 1530 300 1560 {lab=vss}
C {lab_pin.sym} 300 1560 0 1 {name=l38 lab=vss}
T {600k shunt: stable zero state, flattens drift} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1500 0 0 {name=RDEG w=1e-6 l=64.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 1470 780 1440 {lab=nsr}
C {lab_pin.sym} 780 1440 0 1 {name=l39 lab=nsr}
N 780 1530 780 1560 {lab=vss}
C {lab_pin.sym} 780 1560 0 1 {name=l40 lab=vss}
T {sets 10 uA per branch, 0.17 V} 940 1540 0 0 0.2 0.2 {}
T {Start-up} 1200 30 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 150 0 0 {name=MSUP l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 150 0 0 {name=l41 lab=vcn}
N 1280 120 1280 90 {lab=vdd}
C {lab_pin.sym} 1280 90 0 1 {name=l42 lab=vdd}
N 1280 180 1280 210 {lab=su}
C {lab_pin.sym} 1280 210 0 1 {name=l43 lab=su}
N 1280 150 1360 150 {lab=vdd}
C {lab_pin.sym} 1360 150 0 1 {name=l44 lab=vdd}
T {W/L 1/120: under 0.4 uA once vcn is up} 1420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 150 0 0 {name=CSU model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 1740 120 1740 90 {lab=vdd}
C {lab_pin.sym} 1740 90 0 1 {name=l45 lab=vdd}
N 1740 180 1740 210 {lab=su}
C {lab_pin.sym} 1740 210 0 1 {name=l46 lab=su}
T {0.1 pF, su follows a fast ramp} 1900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=MSTART l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 420 0 0 {name=l47 lab=su}
N 1280 390 1280 360 {lab=pg}
C {lab_pin.sym} 1280 360 0 1 {name=l48 lab=pg}
N 1280 450 1280 480 {lab=vss}
C {lab_pin.sym} 1280 480 0 1 {name=l49 lab=vss}
N 1280 420 1360 420 {lab=vss}
C {lab_pin.sym} 1360 420 0 1 {name=l50 lab=vss}
T {pulls pg low while su is high} 1420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 420 0 0 {name=MSENSE l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 0 {name=l51 lab=ng}
N 1760 390 1760 360 {lab=su}
C {lab_pin.sym} 1760 360 0 1 {name=l52 lab=su}
N 1760 450 1760 480 {lab=vss}
C {lab_pin.sym} 1760 480 0 1 {name=l53 lab=vss}
N 1760 420 1840 420 {lab=vss}
C {lab_pin.sym} 1840 420 0 1 {name=l54 lab=vss}
T {half of MN1, pulls su low once the core runs} 1900 460 0 0 0.2 0.2 {}
T {Constant-gm outputs} 2160 30 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 150 0 0 {name=MPO1 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 150 0 0 {name=l55 lab=pg}
N 2240 120 2240 90 {lab=vdd}
C {lab_pin.sym} 2240 90 0 1 {name=l56 lab=vdd}
N 2240 180 2240 210 {lab=po1}
C {lab_pin.sym} 2240 210 0 1 {name=l57 lab=po1}
N 2240 150 2320 150 {lab=vdd}
C {lab_pin.sym} 2320 150 0 1 {name=l58 lab=vdd}
T {twice MPB: 20 uA} 2380 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 150 0 0 {name=MPO2 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 150 0 0 {name=l59 lab=pg}
N 2720 120 2720 90 {lab=vdd}
C {lab_pin.sym} 2720 90 0 1 {name=l60 lab=vdd}
N 2720 180 2720 210 {lab=po2}
C {lab_pin.sym} 2720 210 0 1 {name=l61 lab=po2}
N 2720 150 2800 150 {lab=vdd}
C {lab_pin.sym} 2800 150 0 1 {name=l62 lab=vdd}
T {twice MPB: 20 uA} 2860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 420 0 0 {name=MPCO1 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 420 0 0 {name=l63 lab=pc}
N 2240 390 2240 360 {lab=po1}
C {lab_pin.sym} 2240 360 0 1 {name=l64 lab=po1}
N 2240 450 2240 480 {lab=ivtoi}
C {lab_pin.sym} 2240 480 0 1 {name=l65 lab=ivtoi}
N 2240 420 2320 420 {lab=vdd}
C {lab_pin.sym} 2320 420 0 1 {name=l66 lab=vdd}
T {twice MPCB, same Vsd as core} 2380 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 420 0 0 {name=MPCO2 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 420 0 0 {name=l67 lab=pc}
N 2720 390 2720 360 {lab=po2}
C {lab_pin.sym} 2720 360 0 1 {name=l68 lab=po2}
N 2720 450 2720 480 {lab=icccs}
C {lab_pin.sym} 2720 480 0 1 {name=l69 lab=icccs}
N 2720 420 2800 420 {lab=vdd}
C {lab_pin.sym} 2800 420 0 1 {name=l70 lab=vdd}
T {twice MPCB, same Vsd as core} 2860 460 0 0 0.2 0.2 {}
T {Reference input and icmfb} 3120 30 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 3180 150 0 0 {name=RCI w=1e-6 l=57.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3180 120 3180 90 {lab=iref}
C {lab_pin.sym} 3180 90 0 1 {name=l71 lab=iref}
N 3180 180 3180 210 {lab=ngi}
C {lab_pin.sym} 3180 210 0 1 {name=l72 lab=ngi}
T {0.3 V at 20 uA biases MNCI/MNCM/MNCW} 3340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 150 0 0 {name=MPI l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 150 0 0 {name=l73 lab=pgi}
N 3680 120 3680 90 {lab=vdd}
C {lab_pin.sym} 3680 90 0 1 {name=l74 lab=vdd}
N 3680 180 3680 210 {lab=pdi}
C {lab_pin.sym} 3680 210 0 1 {name=l75 lab=pdi}
N 3680 150 3760 150 {lab=vdd}
C {lab_pin.sym} 3760 150 0 1 {name=l76 lab=vdd}
T {same as MPB at 10 uA} 3820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4140 150 0 0 {name=MPO3 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 150 0 0 {name=l77 lab=pgi}
N 4160 120 4160 90 {lab=vdd}
C {lab_pin.sym} 4160 90 0 1 {name=l78 lab=vdd}
N 4160 180 4160 210 {lab=po3}
C {lab_pin.sym} 4160 210 0 1 {name=l79 lab=po3}
N 4160 150 4240 150 {lab=vdd}
C {lab_pin.sym} 4240 150 0 1 {name=l80 lab=vdd}
T {twice MPI: 20 uA} 4300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 420 0 0 {name=MNCI l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 420 0 0 {name=l81 lab=iref}
N 3200 390 3200 360 {lab=ngi}
C {lab_pin.sym} 3200 360 0 1 {name=l82 lab=ngi}
N 3200 450 3200 480 {lab=nsi}
C {lab_pin.sym} 3200 480 0 1 {name=l83 lab=nsi}
N 3200 420 3280 420 {lab=vss}
C {lab_pin.sym} 3280 420 0 1 {name=l84 lab=vss}
T {cascode, W/L 10} 3340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 420 0 0 {name=MPCI l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 420 0 0 {name=l85 lab=pci}
N 3680 390 3680 360 {lab=pdi}
C {lab_pin.sym} 3680 360 0 1 {name=l86 lab=pdi}
N 3680 450 3680 480 {lab=pgi}
C {lab_pin.sym} 3680 480 0 1 {name=l87 lab=pgi}
N 3680 420 3760 420 {lab=vdd}
C {lab_pin.sym} 3760 420 0 1 {name=l88 lab=vdd}
T {same as MPCB} 3820 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4140 420 0 0 {name=MPCO3 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 420 0 0 {name=l89 lab=pci}
N 4160 390 4160 360 {lab=po3}
C {lab_pin.sym} 4160 360 0 1 {name=l90 lab=po3}
N 4160 450 4160 480 {lab=icmfb}
C {lab_pin.sym} 4160 480 0 1 {name=l91 lab=icmfb}
N 4160 420 4240 420 {lab=vdd}
C {lab_pin.sym} 4240 420 0 1 {name=l92 lab=vdd}
T {twice MPCI} 4300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 690 0 0 {name=MNI l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 690 0 0 {name=l93 lab=ngi}
N 3200 660 3200 630 {lab=nsi}
C {lab_pin.sym} 3200 630 0 1 {name=l94 lab=nsi}
N 3200 720 3200 750 {lab=vss}
C {lab_pin.sym} 3200 750 0 1 {name=l95 lab=vss}
N 3200 690 3280 690 {lab=vss}
C {lab_pin.sym} 3280 690 0 1 {name=l96 lab=vss}
T {W/L 5, Vov 0.31 V at 20 uA, L 4u for match} 3340 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3660 690 0 0 {name=RCPI w=1e-6 l=154.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3660 660 3660 630 {lab=pgi}
C {lab_pin.sym} 3660 630 0 1 {name=l97 lab=pgi}
N 3660 720 3660 750 {lab=pci}
C {lab_pin.sym} 3660 750 0 1 {name=l98 lab=pci}
T {same as RCP} 3820 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 960 0 0 {name=MNCM l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 960 0 0 {name=l99 lab=iref}
N 3680 930 3680 900 {lab=pci}
C {lab_pin.sym} 3680 900 0 1 {name=l100 lab=pci}
N 3680 990 3680 1020 {lab=nsm}
C {lab_pin.sym} 3680 1020 0 1 {name=l101 lab=nsm}
N 3680 960 3760 960 {lab=vss}
C {lab_pin.sym} 3760 960 0 1 {name=l102 lab=vss}
T {half of MNCI} 3820 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 1230 0 0 {name=MNM l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 1230 0 0 {name=l103 lab=ngi}
N 3680 1200 3680 1170 {lab=nsm}
C {lab_pin.sym} 3680 1170 0 1 {name=l104 lab=nsm}
N 3680 1260 3680 1290 {lab=vss}
C {lab_pin.sym} 3680 1290 0 1 {name=l105 lab=vss}
N 3680 1230 3760 1230 {lab=vss}
C {lab_pin.sym} 3760 1230 0 1 {name=l106 lab=vss}
T {half of MNI: 10 uA} 3820 1270 0 0 0.2 0.2 {}
T {Cascode gate replicas} 240 1920 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2040 0 0 {name=MPN l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2040 0 0 {name=l107 lab=pg}
N 320 2010 320 1980 {lab=vdd}
C {lab_pin.sym} 320 1980 0 1 {name=l108 lab=vdd}
N 320 2070 320 2100 {lab=pdn}
C {lab_pin.sym} 320 2100 0 1 {name=l109 lab=pdn}
N 320 2040 400 2040 {lab=vdd}
C {lab_pin.sym} 400 2040 0 1 {name=l110 lab=vdd}
T {5 fingers of MPB: 25 uA} 460 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2040 0 0 {name=MRP l=0.7u w=9.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2040 0 0 {name=l111 lab=vcpt}
N 800 2010 800 1980 {lab=vdd}
C {lab_pin.sym} 800 1980 0 1 {name=l112 lab=vdd}
N 800 2070 800 2100 {lab=vcpx}
C {lab_pin.sym} 800 2100 0 1 {name=l113 lab=vcpx}
N 800 2040 880 2040 {lab=vdd}
C {lab_pin.sym} 880 2040 0 1 {name=l114 lab=vdd}
T {a CCCS pMOS unit (24u/0.7u at 25 uA) scaled to 10 uA} 940 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2310 0 0 {name=MPCN l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2310 0 0 {name=l115 lab=pc}
N 320 2280 320 2250 {lab=pdn}
C {lab_pin.sym} 320 2250 0 1 {name=l116 lab=pdn}
N 320 2340 320 2370 {lab=vcn}
C {lab_pin.sym} 320 2370 0 1 {name=l117 lab=vcn}
N 320 2310 400 2310 {lab=vdd}
C {lab_pin.sym} 400 2310 0 1 {name=l118 lab=vdd}
T {5 fingers of MPCB} 460 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2310 0 0 {name=MCP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2310 0 0 {name=l119 lab=vcp}
N 800 2280 800 2250 {lab=vcpx}
C {lab_pin.sym} 800 2250 0 1 {name=l120 lab=vcpx}
N 800 2340 800 2370 {lab=vcpt}
C {lab_pin.sym} 800 2370 0 1 {name=l121 lab=vcpt}
N 800 2310 880 2310 {lab=vdd}
C {lab_pin.sym} 880 2310 0 1 {name=l122 lab=vdd}
T {amplifier pMOS cascode, scaled to 10 uA} 940 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2580 0 0 {name=RVCN w=1e-6 l=139.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 2550 300 2520 {lab=vcn}
C {lab_pin.sym} 300 2520 0 1 {name=l123 lab=vcn}
N 300 2610 300 2640 {lab=vcnt}
C {lab_pin.sym} 300 2640 0 1 {name=l124 lab=vcnt}
T {36k: unit Vds about Vov + 0.15 V above the 0.25 V drop of its 10 kohm source resistor, and 0.15 V more for the drop's swing with signal} 460 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 2580 0 0 {name=RVCP w=1e-6 l=398.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 2550 780 2520 {lab=vcpt}
C {lab_pin.sym} 780 2520 0 1 {name=l125 lab=vcpt}
N 780 2610 780 2640 {lab=vcp}
C {lab_pin.sym} 780 2640 0 1 {name=l126 lab=vcp}
T {103k: unit Vsd about Vov + 0.19 V above the 0.25 V drop, and 0.15 V more for its swing} 940 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2850 0 0 {name=MCN l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2850 0 0 {name=l127 lab=vcn}
N 320 2820 320 2790 {lab=vcnt}
C {lab_pin.sym} 320 2790 0 1 {name=l128 lab=vcnt}
N 320 2880 320 2910 {lab=vcnx}
C {lab_pin.sym} 320 2910 0 1 {name=l129 lab=vcnx}
N 320 2850 400 2850 {lab=vss}
C {lab_pin.sym} 400 2850 0 1 {name=l130 lab=vss}
T {amplifier nMOS cascode finger} 460 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2850 0 0 {name=MCN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2850 0 0 {name=l131 lab=vcn}
N 800 2820 800 2790 {lab=vcp}
C {lab_pin.sym} 800 2790 0 1 {name=l132 lab=vcp}
N 800 2880 800 2910 {lab=vcpy}
C {lab_pin.sym} 800 2910 0 1 {name=l133 lab=vcpy}
N 800 2850 880 2850 {lab=vss}
C {lab_pin.sym} 880 2850 0 1 {name=l134 lab=vss}
T {MCN scaled to 10 uA} 940 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3120 0 0 {name=MRN l=1.4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3120 0 0 {name=l135 lab=vcnt}
N 320 3090 320 3060 {lab=vcnx}
C {lab_pin.sym} 320 3060 0 1 {name=l136 lab=vcnx}
N 320 3150 320 3180 {lab=vss}
C {lab_pin.sym} 320 3180 0 1 {name=l137 lab=vss}
N 320 3120 400 3120 {lab=vss}
C {lab_pin.sym} 400 3120 0 1 {name=l138 lab=vss}
T {a CCCS nMOS unit, 12u/1.4u at 25 uA} 460 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3120 0 0 {name=MRN2 l=1.4u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 3120 0 0 {name=l139 lab=vcnt}
N 800 3090 800 3060 {lab=vcpy}
C {lab_pin.sym} 800 3060 0 1 {name=l140 lab=vcpy}
N 800 3150 800 3180 {lab=vss}
C {lab_pin.sym} 800 3180 0 1 {name=l141 lab=vss}
N 800 3120 880 3120 {lab=vss}
C {lab_pin.sym} 880 3120 0 1 {name=l142 lab=vss}
T {MRN scaled to 10 uA} 940 3160 0 0 0.2 0.2 {}
T {Well bias amplifier} 1200 1920 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2040 0 0 {name=ML1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 2040 0 0 {name=l143 lab=oa}
N 1280 2010 1280 1980 {lab=vdd}
C {lab_pin.sym} 1280 1980 0 1 {name=l144 lab=vdd}
N 1280 2070 1280 2100 {lab=oa}
C {lab_pin.sym} 1280 2100 0 1 {name=l145 lab=oa}
N 1280 2040 1360 2040 {lab=vdd}
C {lab_pin.sym} 1360 2040 0 1 {name=l146 lab=vdd}
T {W/L 2 load at 2.5 uA} 1420 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 2040 0 0 {name=ML2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2040 0 0 {name=l147 lab=oa}
N 1760 2010 1760 1980 {lab=vdd}
C {lab_pin.sym} 1760 1980 0 1 {name=l148 lab=vdd}
N 1760 2070 1760 2100 {lab=ox}
C {lab_pin.sym} 1760 2100 0 1 {name=l149 lab=ox}
N 1760 2040 1840 2040 {lab=vdd}
C {lab_pin.sym} 1840 2040 0 1 {name=l150 lab=vdd}
T {matches ML1} 1900 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 2040 0 0 {name=MO l=2u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 2040 0 0 {name=l151 lab=ox}
N 2240 2010 2240 1980 {lab=vdd}
C {lab_pin.sym} 2240 1980 0 1 {name=l152 lab=vdd}
N 2240 2070 2240 2100 {lab=vwell}
C {lab_pin.sym} 2240 2100 0 1 {name=l153 lab=vwell}
N 2240 2040 2320 2040 {lab=vdd}
C {lab_pin.sym} 2320 2040 0 1 {name=l154 lab=vdd}
T {6 x ML2: 15 uA at the load density} 2380 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2310 0 0 {name=MI1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2310 0 0 {name=l155 lab=fb}
N 1280 2280 1280 2250 {lab=oa}
C {lab_pin.sym} 1280 2250 0 1 {name=l156 lab=oa}
N 1280 2340 1280 2370 {lab=ot}
C {lab_pin.sym} 1280 2370 0 1 {name=l157 lab=ot}
N 1280 2310 1360 2310 {lab=vss}
C {lab_pin.sym} 1360 2310 0 1 {name=l158 lab=vss}
T {W/L 1, gm 20 uS, L 4u for offset} 1420 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 2310 0 0 {name=MI2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2310 0 0 {name=l159 lab=agnd}
N 1760 2280 1760 2250 {lab=ox}
C {lab_pin.sym} 1760 2250 0 1 {name=l160 lab=ox}
N 1760 2340 1760 2370 {lab=ot}
C {lab_pin.sym} 1760 2370 0 1 {name=l161 lab=ot}
N 1760 2310 1840 2310 {lab=vss}
C {lab_pin.sym} 1840 2310 0 1 {name=l162 lab=vss}
T {matches MI1} 1900 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 2310 0 0 {name=RZ w=1e-6 l=30.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2220 2280 2220 2250 {lab=oz}
C {lab_pin.sym} 2220 2250 0 1 {name=l163 lab=oz}
N 2220 2340 2220 2370 {lab=vwell}
C {lab_pin.sym} 2220 2370 0 1 {name=l164 lab=vwell}
T {8k, near 1/gm of MO} 2380 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 2310 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 2700 2280 2700 2250 {lab=ox}
C {lab_pin.sym} 2700 2250 0 1 {name=l165 lab=ox}
N 2700 2340 2700 2370 {lab=oz}
C {lab_pin.sym} 2700 2370 0 1 {name=l166 lab=oz}
T {1.35 pF Miller, unity gain near 2.4 MHz} 2860 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2580 0 0 {name=MT l=1.4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2580 0 0 {name=l167 lab=vcnt}
N 1280 2550 1280 2520 {lab=ot}
C {lab_pin.sym} 1280 2520 0 1 {name=l168 lab=ot}
N 1280 2610 1280 2640 {lab=vss}
C {lab_pin.sym} 1280 2640 0 1 {name=l169 lab=vss}
N 1280 2580 1360 2580 {lab=vss}
C {lab_pin.sym} 1360 2580 0 1 {name=l170 lab=vss}
T {MRN scaled to 5 uA tail} 1420 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 2580 0 0 {name=MOS l=1.4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2580 0 0 {name=l171 lab=vcnt}
N 1760 2550 1760 2520 {lab=vwell}
C {lab_pin.sym} 1760 2520 0 1 {name=l172 lab=vwell}
N 1760 2610 1760 2640 {lab=vss}
C {lab_pin.sym} 1760 2640 0 1 {name=l173 lab=vss}
N 1760 2580 1840 2580 {lab=vss}
C {lab_pin.sym} 1840 2580 0 1 {name=l174 lab=vss}
T {5 uA standing sink} 1900 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 2580 0 0 {name=RW w=1e-6 l=115.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2220 2550 2220 2520 {lab=vwell}
C {lab_pin.sym} 2220 2520 0 1 {name=l175 lab=vwell}
N 2220 2610 2220 2640 {lab=fb}
C {lab_pin.sym} 2220 2640 0 1 {name=l176 lab=fb}
T {30k: 5 uA share of iref gives 0.15 V} 2380 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 2580 0 0 {name=CW model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 2700 2550 2700 2520 {lab=vwell}
C {lab_pin.sym} 2700 2520 0 1 {name=l177 lab=vwell}
N 2700 2610 2700 2640 {lab=vss}
C {lab_pin.sym} 2700 2640 0 1 {name=l178 lab=vss}
T {2 pF well decoupling} 2860 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 2850 0 0 {name=MNCW l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2850 0 0 {name=l179 lab=iref}
N 1760 2820 1760 2790 {lab=fb}
C {lab_pin.sym} 1760 2790 0 1 {name=l180 lab=fb}
N 1760 2880 1760 2910 {lab=nsw}
C {lab_pin.sym} 1760 2910 0 1 {name=l181 lab=nsw}
N 1760 2850 1840 2850 {lab=vss}
C {lab_pin.sym} 1840 2850 0 1 {name=l182 lab=vss}
T {quarter of MNCI} 1900 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 2850 0 0 {name=RX w=1e-6 l=114.9e-6 model=rppd body=vss spiceprefix=X b=10 m=1}
N 2220 2820 2220 2790 {lab=fb}
C {lab_pin.sym} 2220 2790 0 1 {name=l183 lab=fb}
N 2220 2880 2220 2910 {lab=vss}
C {lab_pin.sym} 2220 2910 0 1 {name=l184 lab=vss}
T {11 x RW: agnd/RX gives the other 0.15 V} 2380 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 3120 0 0 {name=MNW l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 3120 0 0 {name=l185 lab=ngi}
N 1760 3090 1760 3060 {lab=nsw}
C {lab_pin.sym} 1760 3060 0 1 {name=l186 lab=nsw}
N 1760 3150 1760 3180 {lab=vss}
C {lab_pin.sym} 1760 3180 0 1 {name=l187 lab=vss}
N 1760 3120 1840 3120 {lab=vss}
C {lab_pin.sym} 1840 3120 0 1 {name=l188 lab=vss}
T {quarter of MNI: 5 uA} 1900 3160 0 0 0.2 0.2 {}
C {iopin.sym} 100 150 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 190 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 230 0 0 {name=p3 lab=iref}
C {ipin.sym} 100 270 0 0 {name=p4 lab=agnd}
C {opin.sym} 100 310 0 0 {name=p5 lab=ivtoi}
C {opin.sym} 100 350 0 0 {name=p6 lab=icccs}
C {opin.sym} 100 390 0 0 {name=p7 lab=icmfb}
C {opin.sym} 100 430 0 0 {name=p8 lab=vcp}
C {opin.sym} 100 470 0 0 {name=p9 lab=vcn}
C {opin.sym} 100 510 0 0 {name=p10 lab=vwell}
T {RSH keeps the zero-current state stable, so the core needs MSTART to come up.} 240 -80 0 0 0.3 0.3 {}
T {MSUP is weak once vcn is up, and MSENSE then holds su low.} 1200 -80 0 0 0.3 0.3 {}
T {Half of the 0.3 V well offset is the iref share across RW, the other half is agnd across RW/RX.} 1200 1740 0 0 0.3 0.3 {}
T {The first moves with the rppd sheet resistance and the second with the supply.} 1200 1770 0 0 0.3 0.3 {}
