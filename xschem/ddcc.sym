v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* ddcc.sym  DDCC current conveyor, subcircuit in cells/ddcc.spice
* =============================================================================
}
G {}
K {type=primitive
format="@name @pinlist ddcc"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 70 -80 70 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -90 65 -85 70 {}
L 4 -90 75 -85 70 {}
L 4 85 35 90 40 {}
L 4 85 45 90 40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=y1 dir=in sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=y2 dir=in sim_pinnumber=2}
B 5 -102.5 17.5 -97.5 22.5 {name=y3 dir=in sim_pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=x dir=inout sim_pinnumber=4}
B 5 97.5 37.5 102.5 42.5 {name=z dir=out sim_pinnumber=5}
B 5 -102.5 67.5 -97.5 72.5 {name=ibias dir=in sim_pinnumber=6}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=7}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=8}
T {y1} -75 -67 0 0 0.2 0.2 {}
T {y2} -75 -27 0 0 0.2 0.2 {}
T {y3} -75 13 0 0 0.2 0.2 {}
T {ibias} -75 63 0 0 0.2 0.2 {}
T {x} 75 -47 0 1 0.2 0.2 {}
T {z} 75 33 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 81 0 0 0.2 0.2 {}
T {DDCC} -22 -40 0 0 0.3 0.3 {}
T {VX = VY1 - VY2 + VY3} -50 -7 0 0 0.15 0.15 {}
T {IZ = IX} -50 8 0 0 0.15 0.15 {}
T {@symname} 85 -125 0 0 0.2 0.2 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
