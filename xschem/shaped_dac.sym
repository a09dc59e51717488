v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -165 80 -165 80 165 -80 165 -80 -165 {}
T {@symname} -40 -5 0 0 0.3 0.3 {}
T {@name} 80 -185 0 0 0.2 0.2 {}
L 4 -100 -135 -80 -135 {}
B 5 -102.5 -137.5 -97.5 -132.5 {name=vdd dir=inout}
T {vdd} -75 -141 0 0 0.2 0.2 {}
L 4 -100 -105 -80 -105 {}
B 5 -102.5 -107.5 -97.5 -102.5 {name=vss dir=inout}
T {vss} -75 -111 0 0 0.2 0.2 {}
L 4 -100 -75 -80 -75 {}
B 5 -102.5 -77.5 -97.5 -72.5 {name=clk dir=in}
T {clk} -75 -81 0 0 0.2 0.2 {}
L 4 -100 -45 -80 -45 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=d dir=in}
T {d} -75 -51 0 0 0.2 0.2 {}
L 4 -100 -15 -80 -15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=db dir=in}
T {db} -75 -21 0 0 0.2 0.2 {}
L 4 -100 15 -80 15 {}
B 5 -102.5 12.5 -97.5 17.5 {name=vref dir=in}
T {vref} -75 9 0 0 0.2 0.2 {}
L 4 -100 45 -80 45 {}
B 5 -102.5 42.5 -97.5 47.5 {name=iref dir=in}
T {iref} -75 39 0 0 0.2 0.2 {}
L 4 -100 75 -80 75 {}
B 5 -102.5 72.5 -97.5 77.5 {name=iramp dir=inout}
T {iramp} -75 69 0 0 0.2 0.2 {}
L 4 -100 105 -80 105 {}
B 5 -102.5 102.5 -97.5 107.5 {name=ifp dir=inout}
T {ifp} -75 99 0 0 0.2 0.2 {}
L 4 -100 135 -80 135 {}
B 5 -102.5 132.5 -97.5 137.5 {name=trk dir=in}
T {trk} -75 129 0 0 0.2 0.2 {}
L 4 80 -135 100 -135 {}
B 5 97.5 -137.5 102.5 -132.5 {name=out1p dir=inout}
T {out1p} 75 -141 0 1 0.2 0.2 {}
L 4 80 -105 100 -105 {}
B 5 97.5 -107.5 102.5 -102.5 {name=out1n dir=inout}
T {out1n} 75 -111 0 1 0.2 0.2 {}
L 4 80 -75 100 -75 {}
B 5 97.5 -77.5 102.5 -72.5 {name=out2p dir=inout}
T {out2p} 75 -81 0 1 0.2 0.2 {}
L 4 80 -45 100 -45 {}
B 5 97.5 -47.5 102.5 -42.5 {name=out2n dir=inout}
T {out2n} 75 -51 0 1 0.2 0.2 {}
