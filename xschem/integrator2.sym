v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 260 130 260 {}
L 4 -130 -20 -130 260 {}
L 4 130 -20 130 260 {}
L 7 -150 0 -130 0 {}
T {vdd} -125 -6 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
T {vss} -125 14 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
T {vinp} -125 34 0 0 0.2 0.2 {}
L 7 -150 60 -130 60 {}
T {vinn} -125 54 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
T {sump} -125 74 0 0 0.2 0.2 {}
L 7 -150 100 -130 100 {}
T {sumn} -125 94 0 0 0.2 0.2 {}
L 7 130 0 150 0 {}
T {voutp} 125 -6 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
T {voutn} 125 14 0 1 0.2 0.2 {}
L 7 -150 120 -130 120 {}
T {vref} -125 114 0 0 0.2 0.2 {}
L 7 -150 140 -130 140 {}
T {ibias} -125 134 0 0 0.2 0.2 {}
L 7 -150 160 -130 160 {}
T {iref} -125 154 0 0 0.2 0.2 {}
L 7 -150 180 -130 180 {}
T {code0} -125 174 0 0 0.2 0.2 {}
L 7 -150 200 -130 200 {}
T {code1} -125 194 0 0 0.2 0.2 {}
L 7 -150 220 -130 220 {}
T {code2} -125 214 0 0 0.2 0.2 {}
L 7 -150 240 -130 240 {}
T {code3} -125 234 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vdd dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=vss dir=inout}
B 5 -152.5 37.5 -147.5 42.5 {name=vinp dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=vinn dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=sump dir=inout}
B 5 -152.5 97.5 -147.5 102.5 {name=sumn dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=voutp dir=out}
B 5 147.5 17.5 152.5 22.5 {name=voutn dir=out}
B 5 -152.5 117.5 -147.5 122.5 {name=vref dir=in}
B 5 -152.5 137.5 -147.5 142.5 {name=ibias dir=in}
B 5 -152.5 157.5 -147.5 162.5 {name=iref dir=in}
B 5 -152.5 177.5 -147.5 182.5 {name=code0 dir=in}
B 5 -152.5 197.5 -147.5 202.5 {name=code1 dir=in}
B 5 -152.5 217.5 -147.5 222.5 {name=code2 dir=in}
B 5 -152.5 237.5 -147.5 242.5 {name=code3 dir=in}
T {@symname} -60 265 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
