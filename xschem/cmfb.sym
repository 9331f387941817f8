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
B 5 -102.5 -82.5 -97.5 -77.5 {name=agnd dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=a1 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=a2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=b1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b2 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vcm dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ar dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=ibias dir=in}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 -100 70 -80 70 {}
T {@symname} -30 30 0 0 0.3 0.3 {}
T {@name} 10 -95 0 0 0.2 0.2 {}
T {agnd} -75 -85 0 0 0.15 0.15 {}
T {a1} -75 -55 0 0 0.15 0.15 {}
T {a2} -75 -35 0 0 0.15 0.15 {}
T {b1} -75 -5 0 0 0.15 0.15 {}
T {b2} -75 15 0 0 0.15 0.15 {}
T {vcm} 50 -45 0 0 0.15 0.15 {}
T {ar} 55 -5 0 0 0.15 0.15 {}
T {ibias} -75 65 0 0 0.15 0.15 {}
