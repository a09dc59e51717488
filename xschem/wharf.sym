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
T {@symname} -40 -5 0 0 0.3 0.3 {}
T {@name} 80 -320 0 0 0.2 0.2 {}
L 4 -100 -270 -80 -270 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=vdd dir=inout}
T {vdd} -75 -276 0 0 0.2 0.2 {}
L 4 -100 -240 -80 -240 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=vss dir=inout}
T {vss} -75 -246 0 0 0.2 0.2 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=vinp dir=in}
T {vinp} -75 -206 0 0 0.2 0.2 {}
L 4 -100 -170 -80 -170 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=vinn dir=in}
T {vinn} -75 -176 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vref dir=in}
T {vref} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=clk dir=in}
T {clk} -75 -106 0 0 0.2 0.2 {}
L 4 80 -270 100 -270 {}
B 5 97.5 -272.5 102.5 -267.5 {name=dout dir=out}
T {dout} 75 -276 0 1 0.2 0.2 {}
L 4 80 -230 100 -230 {}
B 5 97.5 -232.5 102.5 -227.5 {name=tune dir=out}
T {tune} 75 -236 0 1 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=strobe dir=in}
T {strobe} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ramp_code7 dir=in}
T {ramp_code7} -75 -16 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ramp_code6 dir=in}
T {ramp_code6} -75 14 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ramp_code5 dir=in}
T {ramp_code5} -75 44 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ramp_code4 dir=in}
T {ramp_code4} -75 74 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ramp_code3 dir=in}
T {ramp_code3} -75 104 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ramp_code2 dir=in}
T {ramp_code2} -75 134 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=ramp_code1 dir=in}
T {ramp_code1} -75 164 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ramp_code0 dir=in}
T {ramp_code0} -75 194 0 0 0.2 0.2 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=loop_code3 dir=in}
T {loop_code3} 75 164 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=loop_code2 dir=in}
T {loop_code2} 75 194 0 1 0.2 0.2 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=loop_code1 dir=in}
T {loop_code1} 75 224 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=loop_code0 dir=in}
T {loop_code0} 75 254 0 1 0.2 0.2 {}
