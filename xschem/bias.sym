v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -150 80 -150 80 150 -80 150 -80 -150 {}
T {@symname} -30 -5 0 0 0.3 0.3 {}
T {@name} 80 -170 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
T {vdd} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
T {vss} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vref dir=in}
T {vref} -75 -56 0 0 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ibias1 dir=out}
T {ibias1} 75 -126 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=ibias2 dir=out}
T {ibias2} 75 -96 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=iref1 dir=out}
T {iref1} 75 -56 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=iref2 dir=out}
T {iref2} 75 -26 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=irefd dir=out}
T {irefd} 75 4 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=iramp dir=out}
T {iramp} 75 44 0 1 0.2 0.2 {}
