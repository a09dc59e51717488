v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaped_dac: ramp, coupled copies, stacked steering pairs, tuning comparator} 0 -1400 0 0 0.6 0.6 {}
T {Ports} -500 -1260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -460 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -460 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -460 -1130 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -460 -1100 0 0 {name=p4 lab=d}
C {devices/ipin.sym} -460 -1070 0 0 {name=p5 lab=db}
C {devices/ipin.sym} -460 -1050 0 0 {name=p22 lab=vref}
C {devices/ipin.sym} -460 -1030 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} -460 -1000 0 0 {name=p7 lab=iramp}
C {devices/ipin.sym} -460 -960 0 0 {name=p8 lab=ramp_code7}
C {devices/ipin.sym} -460 -930 0 0 {name=p9 lab=ramp_code6}
C {devices/ipin.sym} -460 -900 0 0 {name=p10 lab=ramp_code5}
C {devices/ipin.sym} -460 -870 0 0 {name=p11 lab=ramp_code4}
C {devices/ipin.sym} -460 -840 0 0 {name=p12 lab=ramp_code3}
C {devices/ipin.sym} -460 -810 0 0 {name=p13 lab=ramp_code2}
C {devices/ipin.sym} -460 -780 0 0 {name=p14 lab=ramp_code1}
C {devices/ipin.sym} -460 -750 0 0 {name=p15 lab=ramp_code0}
C {devices/ipin.sym} -460 -710 0 0 {name=p16 lab=strobe}
C {devices/opin.sym} -400 -670 0 0 {name=p17 lab=tune}
C {devices/iopin.sym} -460 -630 0 0 {name=p18 lab=out1p}
C {devices/iopin.sym} -460 -600 0 0 {name=p19 lab=out1n}
C {devices/iopin.sym} -460 -570 0 0 {name=p20 lab=out2p}
C {devices/iopin.sym} -460 -540 0 0 {name=p21 lab=out2n}

T {Clock phases} 40 -1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1060 0 0 {name=MK1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1000 0 0 {name=MK1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 -1060 80 -1000 {lab=clk}
N 40 -1030 80 -1030 {lab=clk}
N 120 -1060 120 -1090 {lab=vdd}
N 120 -1000 120 -970 {lab=vss}
C {devices/lab_pin.sym} 40 -1030 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 120 -1090 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l3 lab=vss}
N 120 -1030 170 -1030 {lab=ckb}
N 170 -1030 220 -1030 {lab=ckb}
C {devices/lab_pin.sym} 170 -1030 3 1 {name=l4 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 240 -1060 0 0 {name=MK2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -1000 0 0 {name=MK2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 -1060 220 -1000 {lab=ckb}
N 260 -1060 260 -1090 {lab=vdd}
N 260 -1000 260 -970 {lab=vss}
C {devices/lab_pin.sym} 260 -1090 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 260 -970 0 1 {name=l6 lab=vss}
N 260 -1030 320 -1030 {lab=ck2}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l7 lab=ck2}

T {Delays after the falling edge} 40 -940 0 0 0.4 0.4 {}
T {slow stages (long L and a MIM load) set the reset start, length and the dump release} 40 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -880 0 0 {name=MD1P W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -820 0 0 {name=MD1N W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 -880 80 -820 {lab=ckb}
N 40 -850 80 -850 {lab=ckb}
N 120 -880 120 -910 {lab=vdd}
N 120 -820 120 -790 {lab=vss}
C {devices/lab_pin.sym} 40 -850 0 0 {name=l8 lab=ckb}
C {devices/lab_pin.sym} 120 -910 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 120 -790 0 1 {name=l10 lab=vss}
N 120 -850 170 -850 {lab=n1}
N 170 -850 220 -850 {lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 170 -820 0 0 {name=CD1 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 170 -790 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -880 0 0 {name=MD2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -820 0 0 {name=MD2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 -880 220 -820 {lab=n1}
N 260 -880 260 -910 {lab=vdd}
N 260 -820 260 -790 {lab=vss}
C {devices/lab_pin.sym} 260 -910 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 260 -790 0 1 {name=l13 lab=vss}
N 260 -850 310 -850 {lab=n2}
N 310 -850 360 -850 {lab=n2}
C {devices/lab_pin.sym} 310 -850 3 1 {name=l14 lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 380 -880 0 0 {name=MD3P W=0.84 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -820 0 0 {name=MD3N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 -880 360 -820 {lab=n2}
N 400 -880 400 -910 {lab=vdd}
N 400 -820 400 -790 {lab=vss}
C {devices/lab_pin.sym} 400 -910 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 400 -790 0 1 {name=l16 lab=vss}
N 400 -850 450 -850 {lab=n3}
N 450 -850 475 -850 {lab=n3}
N 475 -850 500 -850 {lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -820 0 0 {name=CD3 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -790 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 475 -850 3 1 {name=l18 lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 520 -880 0 0 {name=MD4P W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -820 0 0 {name=MD4N W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 -880 500 -820 {lab=n3}
N 540 -880 540 -910 {lab=vdd}
N 540 -820 540 -790 {lab=vss}
C {devices/lab_pin.sym} 540 -910 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l20 lab=vss}
N 540 -850 590 -850 {lab=n4}
N 590 -850 640 -850 {lab=n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 590 -820 0 0 {name=CD4 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 590 -790 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 640 -850 0 1 {name=l22 lab=n4}
C {sky130_fd_pr/pfet_01v8.sym} 380 -700 0 0 {name=MD5P W=0.84 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -640 0 0 {name=MD5N W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 -700 360 -640 {lab=n2}
N 310 -850 310 -670 {lab=n2}
N 310 -670 360 -670 {lab=n2}
N 400 -700 400 -730 {lab=vdd}
N 400 -640 400 -610 {lab=vss}
C {devices/lab_pin.sym} 400 -730 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 400 -610 0 1 {name=l24 lab=vss}
N 400 -670 450 -670 {lab=n5}
N 450 -670 500 -670 {lab=n5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -640 0 0 {name=CD5 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -610 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -700 0 0 {name=MD6P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -640 0 0 {name=MD6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 -700 500 -640 {lab=n5}
N 540 -700 540 -730 {lab=vdd}
N 540 -640 540 -610 {lab=vss}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 540 -610 0 1 {name=l27 lab=vss}
N 540 -670 640 -670 {lab=n6}
C {devices/lab_pin.sym} 640 -670 0 1 {name=l28 lab=n6}
C {devices/lab_pin.sym} 170 -850 3 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} 450 -670 3 0 {name=l30 lab=n5}

T {Reset, refresh and dump} 40 -560 0 0 0.4 0.4 {}
T {rst = n2 and n3: ramp reset, 2 ns to 6 ns after the falling edge} 40 -530 0 0 0.2 0.2 {}
T {rfr = n6 and n3: copies refreshed once the ramp is at zero} 440 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -460 0 0 {name=MR3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -460 0 0 {name=MR4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MR1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -340 0 0 {name=MR2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 -460 120 -490 {lab=vdd}
N 200 -460 200 -490 {lab=vdd}
N 120 -340 120 -310 {lab=vss}
C {devices/lab_pin.sym} 120 -490 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 200 -490 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l34 lab=vss}
N 120 -430 200 -430 {lab=rsb}
N 80 -460 80 -400 {lab=n2}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l35 lab=n2}
C {devices/lab_pin.sym} 160 -460 0 0 {name=l36 lab=n3}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l37 lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 260 -460 0 0 {name=MR6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -400 0 0 {name=MR5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 200 -430 240 -430 {lab=rsb}
N 240 -460 240 -400 {lab=rsb}
N 280 -460 280 -490 {lab=vdd}
N 280 -400 280 -370 {lab=vss}
C {devices/lab_pin.sym} 280 -490 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l39 lab=vss}
N 280 -430 340 -430 {lab=rst}
C {devices/lab_pin.sym} 340 -430 0 1 {name=l40 lab=rst}
T {wide: drives the 8 um ramp reset switch} 240 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -460 0 0 {name=MF3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -460 0 0 {name=MF4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 -400 0 0 {name=MF1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 -340 0 0 {name=MF2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 -460 460 -490 {lab=vdd}
N 540 -460 540 -490 {lab=vdd}
N 460 -340 460 -310 {lab=vss}
C {devices/lab_pin.sym} 460 -490 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 540 -490 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 460 -310 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l44 lab=vss}
N 460 -430 540 -430 {lab=rfb}
N 420 -460 420 -400 {lab=n6}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l45 lab=n6}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l46 lab=n3}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l47 lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 600 -460 0 0 {name=MF6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MF5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 540 -430 580 -430 {lab=rfb}
N 580 -460 580 -400 {lab=rfb}
N 620 -460 620 -490 {lab=vdd}
N 620 -400 620 -370 {lab=vss}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l49 lab=vss}
N 620 -430 680 -430 {lab=rfr}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l50 lab=rfr}

T {dump = ckb and not n4: outputs dumped from the falling edge until after the reset} 40 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MU3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -140 0 0 {name=MU4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=MU2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -80 0 0 {name=MU1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 -200 120 -230 {lab=vdd}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l52 lab=vdd}
N 120 -80 120 -50 {lab=vss}
N 200 -80 200 -50 {lab=vss}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l54 lab=vss}
N 120 -110 200 -110 {lab=dump}
N 80 -140 80 -80 {lab=n4}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l55 lab=ck2}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l56 lab=n4}
C {devices/lab_pin.sym} 160 -80 0 0 {name=l57 lab=ck2}
N 200 -110 260 -110 {lab=dump}
C {devices/lab_pin.sym} 260 -110 0 1 {name=l58 lab=dump}

T {Data gates: dp = d and not dump, dn = db and not dump} 400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MG3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -140 0 0 {name=MG4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -80 0 0 {name=MG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 420 -200 420 -230 {lab=vdd}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l60 lab=vdd}
N 420 -80 420 -50 {lab=vss}
N 500 -80 500 -50 {lab=vss}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l62 lab=vss}
N 420 -110 500 -110 {lab=dp}
N 380 -140 380 -80 {lab=dump}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l63 lab=db}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l64 lab=dump}
C {devices/lab_pin.sym} 460 -80 0 0 {name=l65 lab=db}
N 500 -110 560 -110 {lab=dp}
C {devices/lab_pin.sym} 560 -110 0 1 {name=l66 lab=dp}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MG7 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -140 0 0 {name=MG8 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=MG6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -80 0 0 {name=MG5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 -200 720 -230 {lab=vdd}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l68 lab=vdd}
N 720 -80 720 -50 {lab=vss}
N 800 -80 800 -50 {lab=vss}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l70 lab=vss}
N 720 -110 800 -110 {lab=dn}
N 680 -140 680 -80 {lab=dump}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l71 lab=d}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l72 lab=dump}
C {devices/lab_pin.sym} 760 -80 0 0 {name=l73 lab=d}
N 800 -110 860 -110 {lab=dn}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l74 lab=dn}

T {Ramp capacitor and bank} 1000 -1140 0 0 0.4 0.4 {}
T {C_r = 208 fixed units + 8-bit bank, unit 12.6 fF (2.33 x 2.33 um); a big unit is 16 units (9.87 x 9.87 um)} 1000 -1110 0 0 0.2 0.2 {}
T {the bank code moves only at a falling edge, while the ramp is reset} 1000 -1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -940 0 0 {name=MRST W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {discharges 4.5 pF from 0.9 V in 2 ns} 930 -890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 -940 0 0 {name=l80 lab=rst}
N 1020 -940 1020 -910 {lab=vss}
C {devices/lab_pin.sym} 1020 -910 0 1 {name=l81 lab=vss}
N 1020 -970 1100 -970 {lab=iramp}
N 1100 -970 1200 -970 {lab=iramp}
N 1200 -970 1300 -970 {lab=iramp}
N 1300 -970 1400 -970 {lab=iramp}
N 1400 -970 1500 -970 {lab=iramp}
N 1500 -970 1600 -970 {lab=iramp}
N 1600 -970 1700 -970 {lab=iramp}
N 1700 -970 1800 -970 {lab=iramp}
N 1800 -970 1900 -970 {lab=iramp}
N 1900 -970 2100 -970 {lab=iramp}
N 2100 -970 2250 -970 {lab=iramp}
N 2250 -970 2400 -970 {lab=iramp}
C {devices/lab_pin.sym} 1020 -970 0 0 {name=l82 lab=iramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -940 0 0 {name=CF[12:0] W=9.87 L=9.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {fixed part} 1110 -950 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 -910 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -940 0 0 {name=CB7[7:0] W=9.87 L=9.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -940 0 0 {name=CB6[3:0] W=9.87 L=9.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -940 0 0 {name=CB5[1:0] W=9.87 L=9.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -940 0 0 {name=CB4 W=9.87 L=9.87 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -940 0 0 {name=CB3[7:0] W=2.33 L=2.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -940 0 0 {name=CB2[3:0] W=2.33 L=2.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -940 0 0 {name=CB1[1:0] W=2.33 L=2.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -940 0 0 {name=CB0 W=2.33 L=2.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1200 -910 1200 -890 {lab=bb7}
N 1300 -910 1300 -890 {lab=bb6}
N 1400 -910 1400 -890 {lab=bb5}
N 1500 -910 1500 -890 {lab=bb4}
N 1600 -910 1600 -890 {lab=bb3}
N 1700 -910 1700 -890 {lab=bb2}
N 1800 -910 1800 -890 {lab=bb1}
N 1900 -910 1900 -890 {lab=bb0}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -860 0 0 {name=MSB7 W=6.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -860 0 0 {name=MSB6 W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -860 0 0 {name=MSB5 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -860 0 0 {name=MSB4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -860 0 0 {name=MSB3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -860 0 0 {name=MSB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -860 0 0 {name=MSB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -860 0 0 {name=MSB0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch width follows each bit's capacitance, so every bit settles alike} 1180 -790 0 0 0.15 0.15 {}
N 1200 -860 1200 -830 {lab=vss}
N 1300 -860 1300 -830 {lab=vss}
N 1400 -860 1400 -830 {lab=vss}
N 1500 -860 1500 -830 {lab=vss}
N 1600 -860 1600 -830 {lab=vss}
N 1700 -860 1700 -830 {lab=vss}
N 1800 -860 1800 -830 {lab=vss}
N 1900 -860 1900 -830 {lab=vss}
C {devices/lab_pin.sym} 1200 -830 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1300 -830 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1400 -830 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1600 -830 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1700 -830 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1800 -830 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1900 -830 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1160 -860 0 0 {name=l92 lab=cbp[7]}
C {devices/lab_pin.sym} 1260 -860 0 0 {name=l93 lab=cbp[6]}
C {devices/lab_pin.sym} 1360 -860 0 0 {name=l94 lab=cbp[5]}
C {devices/lab_pin.sym} 1460 -860 0 0 {name=l95 lab=cbp[4]}
C {devices/lab_pin.sym} 1560 -860 0 0 {name=l96 lab=cbp[3]}
C {devices/lab_pin.sym} 1660 -860 0 0 {name=l97 lab=cbp[2]}
C {devices/lab_pin.sym} 1760 -860 0 0 {name=l98 lab=cbp[1]}
C {devices/lab_pin.sym} 1860 -860 0 0 {name=l99 lab=cbp[0]}

T {Code buffers} 1000 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -680 0 0 {name=MCB1P[7:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -620 0 0 {name=MCB1N[7:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1100 -680 1100 -620 {lab=ramp_code7,ramp_code6,ramp_code5,ramp_code4,ramp_code3,ramp_code2,ramp_code1,ramp_code0}
N 1060 -650 1100 -650 {lab=ramp_code7,ramp_code6,ramp_code5,ramp_code4,ramp_code3,ramp_code2,ramp_code1,ramp_code0}
C {devices/lab_pin.sym} 1060 -650 0 0 {name=l100 lab=ramp_code7,ramp_code6,ramp_code5,ramp_code4,ramp_code3,ramp_code2,ramp_code1,ramp_code0}
N 1140 -680 1140 -710 {lab=vdd}
N 1140 -620 1140 -590 {lab=vss}
C {devices/lab_pin.sym} 1140 -710 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1140 -590 0 1 {name=l102 lab=vss}
N 1140 -650 1190 -650 {lab=cbn[7:0]}
N 1190 -650 1240 -650 {lab=cbn[7:0]}
C {devices/lab_pin.sym} 1190 -650 3 1 {name=l103 lab=cbn[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -680 0 0 {name=MCB2P[7:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -620 0 0 {name=MCB2N[7:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1240 -680 1240 -620 {lab=cbn[7:0]}
N 1280 -680 1280 -710 {lab=vdd}
N 1280 -620 1280 -590 {lab=vss}
C {devices/lab_pin.sym} 1280 -710 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1280 -590 0 1 {name=l105 lab=vss}
N 1280 -650 1340 -650 {lab=cbp[7:0]}
C {devices/lab_pin.sym} 1340 -650 0 1 {name=l106 lab=cbp[7:0]}

T {Coupled ramp copies} 2060 -1140 0 0 0.4 0.4 {}
T {copies return to their levels with the ramp; the refresh only trims what the gates left} 2060 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -940 0 0 {name=CC1 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -940 0 0 {name=CC2 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -940 0 0 {name=CC3 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {3.2 pF against about 0.13 pF of gates keeps 0.96 of the ramp} 2110 -1010 0 0 0.15 0.15 {}
N 2100 -910 2100 -880 {lab=g1}
N 2250 -910 2250 -880 {lab=g2}
N 2400 -910 2400 -880 {lab=g3}
C {devices/lab_pin.sym} 2100 -895 0 1 {name=l110 lab=g1}
C {devices/lab_pin.sym} 2250 -895 0 1 {name=l111 lab=g2}
C {devices/lab_pin.sym} 2400 -895 0 1 {name=l112 lab=g3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -850 0 0 {name=MRF1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2230 -850 0 0 {name=MRF2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 -850 0 0 {name=MRF3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -850 0 0 {name=l113 lab=rfr}
C {devices/lab_pin.sym} 2210 -850 0 0 {name=l114 lab=rfr}
C {devices/lab_pin.sym} 2360 -850 0 0 {name=l115 lab=rfr}
C {devices/lab_pin.sym} 2100 -850 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2250 -850 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2400 -850 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2100 -820 0 1 {name=l119 lab=r1}
C {devices/lab_pin.sym} 2250 -820 0 1 {name=l120 lab=r2}
C {devices/lab_pin.sym} 2400 -820 0 1 {name=l121 lab=r3}
T {V1 copy} 2110 -800 0 0 0.15 0.15 {}
T {V2 copy} 2260 -800 0 0 0.15 0.15 {}
T {tuning copy} 2410 -800 0 0 0.15 0.15 {}

T {Level string} 2060 -740 0 0 0.4 0.4 {}
T {0.96 uA through 25 kOhm units above a replica of the pair devices:} 2060 -710 0 0 0.2 0.2 {}
T {r1 +1, r2 +9, t1 +10, top +36 units, so t1 - r1 = V1, top - r2 = V2 and top - r3 = the tuned ramp end} 2060 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -560 0 0 {name=MDN W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {gate line of every DAC sink, 2.18 uA} 2000 -480 0 0 0.15 0.15 {}
N 2100 -590 2100 -620 {lab=iref}
N 2060 -560 2060 -620 {lab=iref}
N 2060 -620 2100 -620 {lab=iref}
C {devices/lab_pin.sym} 2100 -620 0 1 {name=l122 lab=iref}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -500 0 0 {name=RDN L=130 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -470 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -560 0 0 {name=MLS W=4.4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -560 0 0 {name=l126 lab=iref}
C {devices/lab_pin.sym} 2260 -560 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2260 -500 0 0 {name=RLS L=295 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2260 -470 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 2240 -500 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -640 0 1 {name=MLD W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -640 0 0 {name=MLF W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror feed, no degeneration: the string current only scales all levels together} 2230 -720 0 0 0.15 0.15 {}
N 2260 -670 2260 -690 {lab=vdd}
N 2420 -670 2420 -690 {lab=vdd}
C {devices/lab_pin.sym} 2260 -690 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2420 -690 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2260 -640 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 2420 -640 0 1 {name=l133 lab=vdd}
N 2300 -640 2340 -640 {lab=pld}
N 2340 -640 2380 -640 {lab=pld}
N 2260 -610 2340 -610 {lab=pld}
N 2340 -610 2340 -640 {lab=pld}
N 2260 -610 2260 -590 {lab=pld}
C {devices/lab_pin.sym} 2340 -625 0 1 {name=l134 lab=pld}
N 2420 -610 2460 -610 {lab=top}
C {devices/lab_pin.sym} 2460 -610 0 1 {name=l158 lab=top}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 -580 0 0 {name=RLD[25:0] L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -610 0 1 {name=l135 lab=top,rld[24:0]}
C {devices/lab_pin.sym} 2520 -550 0 1 {name=l136 lab=rld[24:0],t1}
C {devices/lab_pin.sym} 2500 -580 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 -490 0 0 {name=RLC L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -520 0 1 {name=l138 lab=t1}
C {devices/lab_pin.sym} 2520 -460 0 1 {name=l139 lab=r2}
C {devices/lab_pin.sym} 2500 -490 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 -400 0 0 {name=RLB[7:0] L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l141 lab=r2,rlb[6:0]}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l142 lab=rlb[6:0],r1}
C {devices/lab_pin.sym} 2500 -400 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 -310 0 0 {name=RLA L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -340 0 1 {name=l144 lab=r1}
C {devices/lab_pin.sym} 2500 -310 0 0 {name=l145 lab=vss}
N 2520 -280 2520 -250 {lab=r3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -220 0 0 {name=MLV W=5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {replica at the pair devices' current density} 2420 -170 0 0 0.15 0.15 {}
N 2480 -220 2480 -250 {lab=r3}
N 2480 -250 2520 -250 {lab=r3}
C {devices/lab_pin.sym} 2520 -265 0 1 {name=l146 lab=r3}
N 2520 -220 2520 -190 {lab=vss}
C {devices/lab_pin.sym} 2520 -190 0 1 {name=l147 lab=vss}
T {level decoupling} 2620 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -560 0 0 {name=CL4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 -560 0 0 {name=CL3 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -560 0 0 {name=CL2 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 -560 0 0 {name=CL1 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -560 0 0 {name=CL0 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {small enough that the string settles within the tuning wait (about 1 us), large enough for the comparator's kickback} 2600 -500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2640 -590 0 1 {name=l148 lab=top}
C {devices/lab_pin.sym} 2740 -590 0 1 {name=l149 lab=t1}
C {devices/lab_pin.sym} 2840 -590 0 1 {name=l150 lab=r2}
C {devices/lab_pin.sym} 2940 -590 0 1 {name=l151 lab=r1}
C {devices/lab_pin.sym} 3040 -590 0 1 {name=l152 lab=r3}
C {devices/lab_pin.sym} 2640 -530 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2740 -530 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2840 -530 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2940 -530 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 3040 -530 0 1 {name=l157 lab=vss}

T {Stacked steering pairs} 1200 -60 0 0 0.4 0.4 {}
T {bump = I_b s1 (1 - s2): the V1 pair below turns the tail on, the V2 pair above turns it off,} 1200 -35 0 0 0.2 0.2 {}
T {so at both switching edges the output device carries nothing and the moving nodes feed the dump} 1200 -15 0 0 0.2 0.2 {}
T {b1: 8.7 uA to integrator1} 1380 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 70 0 0 {name=MS1P W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 70 0 0 {name=MS1D W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 70 0 1 {name=MS1N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {sized for the 8.7 uA branch; the dump goes to vref, so y1 stays at the summing-node level} 1330 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l160 lab=out1p}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l161 lab=vref}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l162 lab=out1n}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l163 lab=dp}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l164 lab=dump}
C {devices/lab_pin.sym} 1540 70 0 1 {name=l165 lab=dn}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l168 lab=vss}
N 1320 100 1420 100 {lab=y1}
N 1420 100 1500 100 {lab=y1}
N 1420 100 1420 160 {lab=y1}
C {devices/lab_pin.sym} 1460 100 3 0 {name=l169 lab=y1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 10 0 0 {name=MY1P W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 10 0 1 {name=MY1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {half-size dummies take back the switch charge} 1150 60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l170 lab=out1p}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l171 lab=out1p}
C {devices/lab_pin.sym} 1180 10 0 0 {name=l172 lab=dump}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l174 lab=out1n}
C {devices/lab_pin.sym} 1620 40 0 0 {name=l175 lab=out1n}
C {devices/lab_pin.sym} 1660 10 0 1 {name=l176 lab=dump}
C {devices/lab_pin.sym} 1620 10 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 190 0 0 {name=MB1 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 190 0 1 {name=MB1D W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {40 um2 in weak inversion: steep steering, offsets under the gain budget} 1560 210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 190 0 0 {name=l178 lab=top}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l179 lab=g2}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l182 lab=vss}
N 1420 220 1500 220 {lab=x1}
N 1420 220 1420 280 {lab=x1}
C {devices/lab_pin.sym} 1460 220 3 0 {name=l183 lab=x1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 310 0 0 {name=MA1 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 310 0 1 {name=MA1D W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 310 0 0 {name=l184 lab=g1}
C {devices/lab_pin.sym} 1540 310 0 1 {name=l185 lab=t1}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1500 310 0 0 {name=l188 lab=vss}
N 1420 340 1500 340 {lab=ta1}
N 1420 340 1420 400 {lab=ta1}
N 1500 340 1500 400 {lab=ta1}
C {devices/lab_pin.sym} 1460 340 3 0 {name=l189 lab=ta1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 430 0 0 {name=MT1A W=20 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 430 0 1 {name=MT1B W=20 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {two units of MDN, 0.13 V degeneration: all the stack's headroom goes to the tail swing} 1150 560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 430 0 0 {name=l190 lab=iref}
C {devices/lab_pin.sym} 1540 430 0 1 {name=l191 lab=iref}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 490 0 0 {name=RT1A L=65 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 490 0 0 {name=RT1B L=65 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1400 490 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l197 lab=vss}

T {b2: 2.2 uA to integrator2, each device a quarter of b1's} 1960 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 70 0 0 {name=MS2P W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 70 0 0 {name=MS2D W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 70 0 1 {name=MS2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 40 0 1 {name=l200 lab=out2p}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l201 lab=vref}
C {devices/lab_pin.sym} 2100 40 0 0 {name=l202 lab=out2n}
C {devices/lab_pin.sym} 1880 70 0 0 {name=l203 lab=dp}
C {devices/lab_pin.sym} 1980 70 0 0 {name=l204 lab=dump}
C {devices/lab_pin.sym} 2140 70 0 1 {name=l205 lab=dn}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l208 lab=vss}
N 1920 100 2020 100 {lab=y2}
N 2020 100 2100 100 {lab=y2}
N 2020 100 2020 160 {lab=y2}
C {devices/lab_pin.sym} 2060 100 3 0 {name=l209 lab=y2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 10 0 0 {name=MY2P W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 10 0 1 {name=MY2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l210 lab=out2p}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l211 lab=out2p}
C {devices/lab_pin.sym} 1780 10 0 0 {name=l212 lab=dump}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l214 lab=out2n}
C {devices/lab_pin.sym} 2220 40 0 0 {name=l215 lab=out2n}
C {devices/lab_pin.sym} 2260 10 0 1 {name=l216 lab=dump}
C {devices/lab_pin.sym} 2220 10 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 190 0 0 {name=MB2 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 190 0 1 {name=MB2D W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 190 0 0 {name=l218 lab=top}
C {devices/lab_pin.sym} 2140 190 0 1 {name=l219 lab=g2}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l222 lab=vss}
N 2020 220 2100 220 {lab=x2}
N 2020 220 2020 280 {lab=x2}
C {devices/lab_pin.sym} 2060 220 3 0 {name=l223 lab=x2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 310 0 0 {name=MA2 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 310 0 1 {name=MA2D W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 310 0 0 {name=l224 lab=g1}
C {devices/lab_pin.sym} 2140 310 0 1 {name=l225 lab=t1}
C {devices/lab_pin.sym} 2100 280 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 2100 310 0 0 {name=l228 lab=vss}
N 2020 340 2100 340 {lab=ta2}
N 2020 340 2020 400 {lab=ta2}
C {devices/lab_pin.sym} 2060 340 3 0 {name=l229 lab=ta2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 430 0 0 {name=MT2 W=10 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 430 0 0 {name=l230 lab=iref}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 490 0 0 {name=RT2 L=130 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l233 lab=vss}

T {Common-mode sources} 1200 660 0 0 0.4 0.4 {}
T {half the mean sink current into each summing node, so their common mode stays at vref} 1200 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 780 0 0 {name=RPC L=1040 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 840 0 0 {name=MCD W=4 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l242 lab=vdd}
N 1280 840 1280 870 {lab=pcd}
N 1280 870 1320 870 {lab=pcd}
N 1320 870 1320 900 {lab=pcd}
C {devices/lab_pin.sym} 1280 855 0 0 {name=l243 lab=pcd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 840 0 0 {name=CPC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l355 lab=pcd}
T {holds pcd against the edges' kick through the sources' drains} 1100 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 930 0 0 {name=MCS W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l244 lab=iref}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l245 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 990 0 0 {name=RCS L=260 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1020 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l247 lab=vss}
T {0.5 V degeneration, always on} 1360 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 780 0 0 {name=RC1P L=520 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1620 780 0 0 {name=RC1N L=520 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1720 780 0 0 {name=RC2P L=2080 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1820 780 0 0 {name=RC2N L=2080 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l252 lab=vss}
C {devices/lab_pin.sym} 1600 780 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 840 0 0 {name=MC1P W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 840 0 0 {name=MC1N W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 840 0 0 {name=MC2P W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 840 0 0 {name=MC2N W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 840 0 0 {name=l256 lab=pcd}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l257 lab=pcd}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l258 lab=pcd}
C {devices/lab_pin.sym} 1780 840 0 0 {name=l259 lab=pcd}
C {devices/lab_pin.sym} 1520 840 0 1 {name=l260 lab=vdd}
C {devices/lab_pin.sym} 1620 840 0 1 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 1720 840 0 1 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 1820 840 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l264 lab=out1p}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l265 lab=out1n}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l266 lab=out2p}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l267 lab=out2n}

T {Tuning comparator} 2700 -60 0 0 0.4 0.4 {}
T {StrongARM clocked only on strobed falling edges; its kickback lands on g3 and top just before the reset} 2700 -35 0 0 0.2 0.2 {}
T {buffers give the latch inputs equal loads, which removed a 100 mV state-dependent offset} 2700 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 60 0 0 {name=MQ4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 60 0 0 {name=MQ5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 120 0 0 {name=MQ2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 180 0 0 {name=MQ3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2780 60 2780 30 {lab=vdd}
N 2860 60 2860 30 {lab=vdd}
N 2780 180 2780 210 {lab=vss}
C {devices/lab_pin.sym} 2780 30 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 2860 30 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 2780 210 0 1 {name=l272 lab=vss}
C {devices/lab_pin.sym} 2780 120 0 1 {name=l273 lab=vss}
N 2780 90 2860 90 {lab=ctb}
C {devices/lab_pin.sym} 2820 90 3 0 {name=l353 lab=ctb}
N 2740 60 2740 120 {lab=ckb}
C {devices/lab_pin.sym} 2740 60 0 0 {name=l274 lab=ckb}
C {devices/lab_pin.sym} 2820 60 0 0 {name=l275 lab=strobe}
C {devices/lab_pin.sym} 2740 180 0 0 {name=l276 lab=strobe}
C {sky130_fd_pr/pfet_01v8.sym} 2920 60 0 0 {name=MQ7 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 120 0 0 {name=MQ6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2860 90 2900 90 {lab=ctb}
N 2900 60 2900 120 {lab=ctb}
N 2940 60 2940 30 {lab=vdd}
N 2940 120 2940 150 {lab=vss}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 2940 150 0 1 {name=l278 lab=vss}
N 2940 90 3000 90 {lab=ckt}
C {devices/lab_pin.sym} 3000 90 0 1 {name=l279 lab=ckt}

C {sky130_fd_pr/pfet_01v8.sym} 2860 300 0 0 {name=MQP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 300 0 1 {name=MQP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 390 0 0 {name=MQX1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 390 0 1 {name=MQX2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 480 0 0 {name=MQI1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 480 0 1 {name=MQI2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 570 0 0 {name=MQT W=0.6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak tail: a strong one drove both inputs into triode and lost the decision} 2940 600 0 0 0.15 0.15 {}
N 2880 270 2880 250 {lab=vdd}
N 2960 270 2960 250 {lab=vdd}
C {devices/lab_pin.sym} 2880 250 0 1 {name=l280 lab=vdd}
C {devices/lab_pin.sym} 2960 250 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2880 300 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l283 lab=vdd}
N 2880 330 2880 360 {lab=qo1}
N 2960 330 2960 360 {lab=qo2}
C {devices/lab_pin.sym} 2880 345 0 0 {name=l284 lab=qo1}
C {devices/lab_pin.sym} 2960 345 0 1 {name=l285 lab=qo2}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l286 lab=qo2}
C {devices/lab_pin.sym} 3000 300 0 1 {name=l287 lab=qo1}
C {devices/lab_pin.sym} 2840 390 0 0 {name=l288 lab=qo2}
C {devices/lab_pin.sym} 3000 390 0 1 {name=l289 lab=qo1}
C {devices/lab_pin.sym} 2880 390 0 1 {name=l290 lab=vss}
C {devices/lab_pin.sym} 2960 390 0 0 {name=l291 lab=vss}
N 2880 420 2880 450 {lab=qa1}
N 2960 420 2960 450 {lab=qa2}
C {devices/lab_pin.sym} 2880 435 0 0 {name=l292 lab=qa1}
C {devices/lab_pin.sym} 2960 435 0 1 {name=l293 lab=qa2}
C {devices/lab_pin.sym} 2840 480 0 0 {name=l294 lab=g3}
C {devices/lab_pin.sym} 3000 480 0 1 {name=l295 lab=top}
C {devices/lab_pin.sym} 2880 480 0 1 {name=l296 lab=vss}
C {devices/lab_pin.sym} 2960 480 0 0 {name=l297 lab=vss}
N 2880 510 2920 510 {lab=qt}
N 2920 510 2960 510 {lab=qt}
N 2920 510 2920 540 {lab=qt}
C {devices/lab_pin.sym} 2880 570 0 0 {name=l298 lab=ckt}
N 2920 570 2920 600 {lab=vss}
C {devices/lab_pin.sym} 2920 600 0 1 {name=l299 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2760 300 0 0 {name=MQR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3080 300 0 1 {name=MQR2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 420 0 0 {name=MQR3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3080 420 0 1 {name=MQR4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge} 2700 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2740 300 0 0 {name=l300 lab=ckt}
C {devices/lab_pin.sym} 3100 300 0 1 {name=l301 lab=ckt}
C {devices/lab_pin.sym} 2740 420 0 0 {name=l302 lab=ckt}
C {devices/lab_pin.sym} 3100 420 0 1 {name=l303 lab=ckt}
C {devices/lab_pin.sym} 2780 270 0 1 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 3060 270 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 2780 390 0 1 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 3060 390 0 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 2780 300 0 1 {name=l308 lab=vdd}
C {devices/lab_pin.sym} 3060 300 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 2780 420 0 1 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 3060 420 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 2780 330 0 1 {name=l312 lab=qo1}
C {devices/lab_pin.sym} 3060 330 0 0 {name=l313 lab=qo2}
C {devices/lab_pin.sym} 2780 450 0 1 {name=l314 lab=qa1}
C {devices/lab_pin.sym} 3060 450 0 0 {name=l315 lab=qa2}

T {Output buffers and latch} 3200 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 300 0 0 {name=MQS2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 360 0 0 {name=MQS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3220 300 3220 360 {lab=qo1}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l316 lab=qo1}
N 3260 360 3260 390 {lab=vss}
C {devices/lab_pin.sym} 3260 300 0 1 {name=l317 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3240 240 0 0 {name=MQS6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 240 0 0 {name=l343 lab=ctb}
N 3260 240 3260 210 {lab=vdd}
C {devices/lab_pin.sym} 3260 210 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3340 420 0 0 {name=MQS5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 420 0 0 {name=l345 lab=ctb}
C {devices/lab_pin.sym} 3360 390 0 1 {name=l346 lab=qs1}
N 3360 420 3360 450 {lab=vss}
C {devices/lab_pin.sym} 3360 450 0 1 {name=l347 lab=vss}
T {qs1 and qs2 are held low outside the evaluation, so the precharge glitch cannot reset the latch} 3200 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3260 390 0 1 {name=l318 lab=vss}
N 3260 330 3300 330 {lab=qs1}
C {devices/lab_pin.sym} 3300 330 0 1 {name=l319 lab=qs1}
C {sky130_fd_pr/pfet_01v8.sym} 3240 560 0 0 {name=MQS4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 620 0 0 {name=MQS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3220 560 3220 620 {lab=qo2}
C {devices/lab_pin.sym} 3220 590 0 0 {name=l320 lab=qo2}
N 3260 620 3260 650 {lab=vss}
C {devices/lab_pin.sym} 3260 560 0 1 {name=l321 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3240 500 0 0 {name=MQS7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 500 0 0 {name=l348 lab=ctb}
N 3260 500 3260 470 {lab=vdd}
C {devices/lab_pin.sym} 3260 470 0 1 {name=l349 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3340 680 0 0 {name=MQS8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 680 0 0 {name=l350 lab=ctb}
C {devices/lab_pin.sym} 3360 650 0 1 {name=l351 lab=qs2}
N 3360 680 3360 710 {lab=vss}
C {devices/lab_pin.sym} 3360 710 0 1 {name=l352 lab=vss}
C {devices/lab_pin.sym} 3260 650 0 1 {name=l322 lab=vss}
N 3260 590 3300 590 {lab=qs2}
C {devices/lab_pin.sym} 3300 590 0 1 {name=l323 lab=qs2}
T {NOR latch: ql = NOR(qs2, qlb), qlb = NOR(qs1, ql), tune = not qlb} 3400 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 300 0 0 {name=MQL3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 360 0 0 {name=MQL4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 420 0 0 {name=MQL1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 420 0 0 {name=MQL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3440 300 3440 270 {lab=vdd}
C {devices/lab_pin.sym} 3440 270 0 1 {name=l324 lab=vdd}
C {devices/lab_pin.sym} 3440 360 0 1 {name=l325 lab=vdd}
N 3440 420 3440 450 {lab=vss}
N 3520 420 3520 450 {lab=vss}
C {devices/lab_pin.sym} 3440 450 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 3520 450 0 1 {name=l327 lab=vss}
N 3440 390 3520 390 {lab=ql}
N 3400 360 3400 420 {lab=qlb}
C {devices/lab_pin.sym} 3400 300 0 0 {name=l328 lab=qs2}
C {devices/lab_pin.sym} 3400 360 0 0 {name=l329 lab=qlb}
C {devices/lab_pin.sym} 3480 420 0 0 {name=l330 lab=qs2}
N 3520 390 3560 390 {lab=ql}
C {devices/lab_pin.sym} 3560 390 0 1 {name=l331 lab=ql}
C {sky130_fd_pr/pfet_01v8.sym} 3420 500 0 0 {name=MQL7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 560 0 0 {name=MQL8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 620 0 0 {name=MQL5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 620 0 0 {name=MQL6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3440 500 3440 470 {lab=vdd}
C {devices/lab_pin.sym} 3440 470 0 1 {name=l332 lab=vdd}
C {devices/lab_pin.sym} 3440 560 0 1 {name=l333 lab=vdd}
N 3440 620 3440 650 {lab=vss}
N 3520 620 3520 650 {lab=vss}
C {devices/lab_pin.sym} 3440 650 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 3520 650 0 1 {name=l335 lab=vss}
N 3440 590 3520 590 {lab=qlb}
N 3400 560 3400 620 {lab=ql}
C {devices/lab_pin.sym} 3400 500 0 0 {name=l336 lab=qs1}
C {devices/lab_pin.sym} 3400 560 0 0 {name=l337 lab=ql}
C {devices/lab_pin.sym} 3480 620 0 0 {name=l338 lab=qs1}
N 3520 590 3600 590 {lab=qlb}
C {devices/lab_pin.sym} 3520 590 3 0 {name=l342 lab=qlb}
C {sky130_fd_pr/pfet_01v8.sym} 3620 560 0 0 {name=MQB2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 620 0 0 {name=MQB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3600 560 3600 620 {lab=qlb}
N 3640 560 3640 530 {lab=vdd}
N 3640 620 3640 650 {lab=vss}
C {devices/lab_pin.sym} 3640 530 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 3640 650 0 1 {name=l340 lab=vss}
N 3640 590 3700 590 {lab=tune}
C {devices/lab_pin.sym} 3700 590 0 1 {name=l341 lab=tune}
