v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 97.5 -102.5 102.5 -97.5 {name=a1 dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=a2 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=b1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=b2 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=x1 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=x2 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=ar dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vtune dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vwell dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=agnd dir=inout}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 80 40 100 40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 120 0 140 {}
L 4 -100 80 -80 80 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 10 -115 0 0 0.2 0.2 {}
T {a1} 55 -105 0 0 0.15 0.15 {}
T {a2} 55 -85 0 0 0.15 0.15 {}
T {b1} 55 -45 0 0 0.15 0.15 {}
T {b2} 55 -25 0 0 0.15 0.15 {}
T {x1} -75 -105 0 0 0.15 0.15 {}
T {x2} -75 -85 0 0 0.15 0.15 {}
T {ar} 55 35 0 0 0.15 0.15 {}
T {vtune} -75 15 0 0 0.15 0.15 {}
T {vwell} -75 35 0 0 0.15 0.15 {}
T {vss} 5 105 0 0 0.15 0.15 {}
T {agnd} -75 75 0 0 0.15 0.15 {}
