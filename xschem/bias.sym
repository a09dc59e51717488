v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -180 80 -180 80 180 -80 180 -80 -180 {}
T {@symname} -40 -5 0 0 0.3 0.3 {}
T {@name} 80 -200 0 0 0.2 0.2 {}
L 4 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vdd dir=inout}
T {vdd} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vss dir=inout}
T {vss} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vref dir=in}
T {vref} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
T {clk} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=en dir=in}
T {en} -75 -36 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ready dir=in}
T {ready} -75 -6 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=code0 dir=in}
T {code0} -75 24 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code1 dir=in}
T {code1} -75 54 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=code2 dir=in}
T {code2} -75 84 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code3 dir=in}
T {code3} -75 114 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=ifp dir=inout}
T {ifp} -75 144 0 0 0.2 0.2 {}
L 4 80 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=ibias1 dir=out}
T {ibias1} 75 -156 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ibias2 dir=out}
T {ibias2} 75 -126 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=iref1 dir=out}
T {iref1} 75 -96 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=iref2 dir=out}
T {iref2} 75 -66 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=irefd dir=out}
T {irefd} 75 -36 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=iramp dir=out}
T {iramp} 75 -6 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=tune dir=out}
T {tune} 75 24 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=trk dir=out}
T {trk} 75 54 0 1 0.2 0.2 {}
