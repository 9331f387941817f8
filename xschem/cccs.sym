v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=x1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=x2 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=z1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=z2 dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vcp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vcn dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=ibias dir=in}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 10 -95 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
T {x1} -75 -65 0 0 0.15 0.15 {}
T {x2} -75 -25 0 0 0.15 0.15 {}
T {z1} 60 -65 0 0 0.15 0.15 {}
T {z2} 60 -25 0 0 0.15 0.15 {}
T {vcm} -75 15 0 0 0.15 0.15 {}
T {vcp} -75 35 0 0 0.15 0.15 {}
T {vcn} -75 55 0 0 0.15 0.15 {}
T {ibias} -75 75 0 0 0.15 0.15 {}
