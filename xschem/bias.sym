v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
T {vdd} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
T {vss} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=iref dir=in}
T {iref} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=agnd dir=in}
T {agnd} -75 4 0 0 0.2 0.2 {}
L 7 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ivtoi dir=out}
T {ivtoi} 75 -56 0 1 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=icccs dir=out}
T {icccs} 75 -36 0 1 0.2 0.2 {}
L 7 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=icmfb dir=out}
T {icmfb} 75 -16 0 1 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vcp dir=out}
T {vcp} 75 4 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vcn dir=out}
T {vcn} 75 24 0 1 0.2 0.2 {}
L 7 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vwell dir=out}
T {vwell} 75 44 0 1 0.2 0.2 {}
T {@symname} -30 -90 0 0 0.25 0.25 {}
T {@name} -30 75 0 0 0.25 0.25 {}
