v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -300 80 -300 80 300 -80 300 -80 -300 {}
T {@symname} -50 -5 0 0 0.3 0.3 {}
T {@name} 80 -320 0 0 0.2 0.2 {}
L 4 -100 -270 -80 -270 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=vdd dir=inout}
T {vdd} -75 -276 0 0 0.2 0.2 {}
L 4 -100 -240 -80 -240 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=vss dir=inout}
T {vss} -75 -246 0 0 0.2 0.2 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=clk dir=in}
T {clk} -75 -206 0 0 0.2 0.2 {}
L 4 -100 -170 -80 -170 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=d dir=in}
T {d} -75 -176 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=db dir=in}
T {db} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vref dir=in}
T {vref} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=iref dir=in}
T {iref} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iramp dir=inout}
T {iramp} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ramp_code7 dir=in}
T {ramp_code7} -75 -36 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ramp_code6 dir=in}
T {ramp_code6} -75 -6 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ramp_code5 dir=in}
T {ramp_code5} -75 24 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ramp_code4 dir=in}
T {ramp_code4} -75 54 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ramp_code3 dir=in}
T {ramp_code3} -75 84 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ramp_code2 dir=in}
T {ramp_code2} -75 114 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=ramp_code1 dir=in}
T {ramp_code1} -75 144 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ramp_code0 dir=in}
T {ramp_code0} -75 174 0 0 0.2 0.2 {}
L 4 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=strobe dir=in}
T {strobe} -75 224 0 0 0.2 0.2 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=tune dir=out}
T {tune} 75 224 0 1 0.2 0.2 {}
L 4 80 -270 100 -270 {}
B 5 97.5 -272.5 102.5 -267.5 {name=out1p dir=inout}
T {out1p} 75 -276 0 1 0.2 0.2 {}
L 4 80 -240 100 -240 {}
B 5 97.5 -242.5 102.5 -237.5 {name=out1n dir=inout}
T {out1n} 75 -246 0 1 0.2 0.2 {}
L 4 80 -200 100 -200 {}
B 5 97.5 -202.5 102.5 -197.5 {name=out2p dir=inout}
T {out2p} 75 -206 0 1 0.2 0.2 {}
L 4 80 -170 100 -170 {}
B 5 97.5 -172.5 102.5 -167.5 {name=out2n dir=inout}
T {out2n} 75 -176 0 1 0.2 0.2 {}
