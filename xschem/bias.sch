v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier, reference current I_ref = vref / R_ref, copies and the ramp source} 0 -700 0 0 0.6 0.6 {}
T {No clocked part and no enable: every current starts with the supply.} 0 -660 0 0 0.25 0.25 {}
T {Ports} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -360 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -360 -440 0 0 {name=p3 lab=vref}
C {devices/opin.sym} -300 -400 0 0 {name=p4 lab=ibias1}
C {devices/opin.sym} -300 -370 0 0 {name=p5 lab=ibias2}
C {devices/opin.sym} -300 -340 0 0 {name=p6 lab=iref1}
C {devices/opin.sym} -300 -310 0 0 {name=p7 lab=iref2}
C {devices/opin.sym} -300 -280 0 0 {name=p8 lab=irefd}
C {devices/opin.sym} -300 -250 0 0 {name=p9 lab=iramp}

T {Beta multiplier} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -460 0 1 {name=MB3 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -460 0 0 {name=MB4 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 -490 280 -490 {lab=vdd}
C {devices/lab_pin.sym} 80 -490 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l3 lab=vdd}
N 120 -460 180 -460 {lab=vbp}
N 180 -460 240 -460 {lab=vbp}
N 80 -430 180 -430 {lab=vbp}
N 180 -430 180 -460 {lab=vbp}
C {devices/lab_pin.sym} 180 -445 0 1 {name=l4 lab=vbp}
N 80 -430 80 -370 {lab=vbp}
N 280 -430 280 -370 {lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -340 0 1 {name=MB2 W=32 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -340 0 0 {name=MB1 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {8:1 against MB1 with RB sets the beta current} 100 -230 0 0 0.15 0.15 {}
N 120 -340 180 -340 {lab=vbn}
N 180 -340 240 -340 {lab=vbn}
N 280 -370 180 -370 {lab=vbn}
N 180 -370 180 -340 {lab=vbn}
C {devices/lab_pin.sym} 180 -355 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l7 lab=vss}
N 280 -310 280 -280 {lab=vss}
C {devices/lab_pin.sym} 280 -280 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 -280 0 0 {name=RB L=156 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 60 -280 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -420 0 0 {name=CBP W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -450 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 360 -390 0 1 {name=l12 lab=vbp}

T {Start-up} 480 -560 0 0 0.4 0.4 {}
T {a weak pull-up holds sx high until vbn rises, and sx pulls vbp down to start the loop} 480 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -460 0 0 {name=MS1A W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MS1B W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -340 0 0 {name=MS1C W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l19 lab=vdd}
N 520 -310 520 -270 {lab=sx}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -240 0 0 {name=MS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l20 lab=vbn}
N 520 -240 520 -210 {lab=vss}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l22 lab=sx}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -240 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l23 lab=sx}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l24 lab=vbp}
N 660 -240 660 -210 {lab=vss}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l25 lab=vss}

T {OTA tail currents} 800 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -460 0 0 {name=MO1 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -460 0 0 {name=MO2 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -460 0 0 {name=MO3 W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 860 -490 1100 -490 {lab=vdd}
C {devices/lab_pin.sym} 860 -490 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 -460 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 940 -460 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 1060 -460 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 860 -460 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 980 -460 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1100 -460 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l33 lab=ibias1}
C {devices/lab_pin.sym} 980 -430 0 1 {name=l34 lab=ibias2}
T {integrator1} 820 -410 0 0 0.15 0.15 {}
T {integrator2} 940 -410 0 0 0.15 0.15 {}
N 1100 -430 1100 -370 {lab=ita}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -340 0 0 {name=MO4 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1060 -340 1060 -370 {lab=ita}
N 1060 -370 1100 -370 {lab=ita}
C {devices/lab_pin.sym} 1100 -340 0 1 {name=l35 lab=vss}
N 1100 -310 1100 -280 {lab=vss}
C {devices/lab_pin.sym} 1100 -280 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1100 -385 0 1 {name=l37 lab=ita}

T {Reference amplifier and reference branch} 0 -120 0 0 0.4 0.4 {}
T {holds fb at vref, so I_ref = vref / R_ref with R_ref nine units of the input resistors' res_high_po} 0 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 1 {name=MA3 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MA4 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 -30 280 -30 {lab=vdd}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l42 lab=vdd}
N 120 0 180 0 {lab=da1}
N 180 0 240 0 {lab=da1}
N 80 30 180 30 {lab=da1}
N 180 30 180 0 {lab=da1}
N 80 30 80 90 {lab=da1}
N 280 30 280 90 {lab=oa}
C {devices/lab_pin.sym} 280 60 0 1 {name=l43 lab=oa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 120 0 1 {name=MA1 W=20 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 120 0 0 {name=MA2 W=20 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {80 um2 pair: offset under 2 mV} 120 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 120 0 1 {name=l44 lab=fbg}
C {devices/lab_pin.sym} 240 120 0 0 {name=l45 lab=vref}
C {devices/lab_pin.sym} 80 120 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 280 120 0 1 {name=l47 lab=vss}
N 80 150 180 150 {lab=tla}
N 180 150 280 150 {lab=tla}
N 180 150 180 210 {lab=tla}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 240 0 0 {name=MA5 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 240 0 0 {name=l48 lab=ita}
N 180 240 180 270 {lab=vss}
C {devices/lab_pin.sym} 180 270 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=COA W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {dominant pole of the reference loop} 380 0 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l50 lab=vdd}
N 360 30 360 60 {lab=oaz}
C {sky130_fd_pr/res_high_po_0p69.sym} 360 90 0 0 {name=RZA L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
T {28.8 kOhm zero cancels the pole at fb (R_ref against MA1's gate)} 380 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 90 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 360 120 0 1 {name=l51 lab=oa}
C {devices/vsource.sym} 480 120 0 0 {name=VPRB value=0 savecurrent=false}
C {devices/lab_pin.sym} 480 90 0 1 {name=l52 lab=fb}
C {devices/lab_pin.sym} 480 150 0 1 {name=l53 lab=fbg}
C {devices/isource.sym} 580 120 0 0 {name=IPRB value=0}
C {devices/lab_pin.sym} 580 90 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 580 150 0 1 {name=l55 lab=fbg}
T {loop-gain probe, 0 V and 0 A} 450 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 -30 0 0 {name=RP0 L=131 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 30 0 0 {name=MP0 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {4 uA, 0.25 V degeneration as every copy} 740 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 30 0 0 {name=l58 lab=oa}
C {devices/lab_pin.sym} 720 30 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 720 60 0 1 {name=l60 lab=fb}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 120 0 0 {name=RR[8:0] L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
T {R_ref = 9 units, 225 kOhm} 740 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 90 0 1 {name=l61 lab=fb,rr[7:0]}
C {devices/lab_pin.sym} 720 150 0 1 {name=l62 lab=rr[7:0],vss}
C {devices/lab_pin.sym} 700 120 0 0 {name=l63 lab=vss}

T {Copies of I_ref} 1000 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1020 -30 0 0 {name=RC1 L=131 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 -30 0 0 {name=RC2 L=262 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 -30 0 0 {name=RC3 L=262 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1260 -60 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 30 0 0 {name=MC1 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 30 0 0 {name=MC2 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 30 0 0 {name=MC3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {DAC: I_ref / 2 sets the full scale through the DAC's own 1:4 tail mirror} 1200 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 30 0 0 {name=l72 lab=oa}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l73 lab=oa}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l74 lab=oa}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l80 lab=iref1}
C {devices/lab_pin.sym} 1140 60 0 1 {name=l81 lab=iref2}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l82 lab=irefd}

T {Ramp source, 8 uA} 1000 200 0 0 0.4 0.4 {}
T {a direct copy of the reference branch, so the slow noise of I_ref is common to the ramp and the DAC tails and cancels in the pulse area} 1000 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 280 0 0 {name=RPR L=65.5 model=res_high_po_0p69 spiceprefix=X mult=1}
T {half of RP0: the same 0.25 V degeneration at twice the current} 1060 280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 340 0 0 {name=MPR W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l94 lab=oa}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l89 lab=vdd}
N 1040 370 1040 400 {lab=iramp}
C {devices/lab_pin.sym} 1040 400 0 1 {name=l97 lab=iramp}
