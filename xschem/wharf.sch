v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wharf: top level of the modulator} -200 -300 0 0 0.5 0.5 {}
T {rc_tune is logic outside this sheet: it reads tune and drives strobe, ramp_code and loop_code} -200 -250 0 0 0.2 0.2 {}
T {Ports} -600 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -140 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -110 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -80 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -560 -50 0 0 {name=p4 lab=vinn}
C {devices/ipin.sym} -560 -20 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -560 10 0 0 {name=p6 lab=clk}
C {devices/opin.sym} -500 40 0 0 {name=p7 lab=dout}
C {devices/opin.sym} -500 70 0 0 {name=p8 lab=tune}
C {devices/ipin.sym} -560 100 0 0 {name=p9 lab=strobe}
C {devices/ipin.sym} -560 130 0 0 {name=p10 lab=ramp_code7}
C {devices/ipin.sym} -560 160 0 0 {name=p11 lab=ramp_code6}
C {devices/ipin.sym} -560 190 0 0 {name=p12 lab=ramp_code5}
C {devices/ipin.sym} -560 220 0 0 {name=p13 lab=ramp_code4}
C {devices/ipin.sym} -560 250 0 0 {name=p14 lab=ramp_code3}
C {devices/ipin.sym} -560 280 0 0 {name=p15 lab=ramp_code2}
C {devices/ipin.sym} -560 310 0 0 {name=p16 lab=ramp_code1}
C {devices/ipin.sym} -560 340 0 0 {name=p17 lab=ramp_code0}
C {devices/ipin.sym} -560 370 0 0 {name=p18 lab=loop_code3}
C {devices/ipin.sym} -560 400 0 0 {name=p19 lab=loop_code2}
C {devices/ipin.sym} -560 430 0 0 {name=p20 lab=loop_code1}
C {devices/ipin.sym} -560 460 0 0 {name=p21 lab=loop_code0}

T {Signal path} -100 -120 0 0 0.4 0.4 {}
C {integrator1.sym} 0 0 0 0 {name=xint1}
C {devices/lab_pin.sym} -150 0 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -150 20 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -150 40 0 0 {name=l3 lab=vinp}
C {devices/lab_pin.sym} -150 60 0 0 {name=l4 lab=vinn}
C {devices/lab_pin.sym} -150 80 0 0 {name=l5 lab=sum1p}
C {devices/lab_pin.sym} -150 100 0 0 {name=l6 lab=sum1n}
C {devices/lab_pin.sym} -150 120 0 0 {name=l7 lab=out2n}
C {devices/lab_pin.sym} -150 140 0 0 {name=l8 lab=out2p}
C {devices/lab_pin.sym} -150 160 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} -150 180 0 0 {name=l10 lab=ibias1}
C {devices/lab_pin.sym} -150 200 0 0 {name=l11 lab=iref1}
C {devices/lab_pin.sym} -150 220 0 0 {name=l12 lab=loop_code0}
C {devices/lab_pin.sym} -150 240 0 0 {name=l13 lab=loop_code1}
C {devices/lab_pin.sym} -150 260 0 0 {name=l14 lab=loop_code2}
C {devices/lab_pin.sym} -150 280 0 0 {name=l15 lab=loop_code3}
T {T-network input from integrator2} -330 125 0 0 0.15 0.15 {}
N 150 0 350 0 {lab=out1p}
N 350 0 350 40 {lab=out1p}
N 350 40 550 40 {lab=out1p}
N 150 20 330 20 {lab=out1n}
N 330 20 330 60 {lab=out1n}
N 330 60 550 60 {lab=out1n}
C {devices/lab_pin.sym} 250 0 3 0 {name=l16 lab=out1p}
C {devices/lab_pin.sym} 250 20 1 0 {name=l17 lab=out1n}
C {integrator2.sym} 700 0 0 0 {name=xint2}
C {devices/lab_pin.sym} 550 0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 550 20 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 550 80 0 0 {name=l20 lab=sum2p}
C {devices/lab_pin.sym} 550 100 0 0 {name=l21 lab=sum2n}
C {devices/lab_pin.sym} 550 120 0 0 {name=l22 lab=vref}
C {devices/lab_pin.sym} 550 140 0 0 {name=l23 lab=ibias2}
C {devices/lab_pin.sym} 550 160 0 0 {name=l24 lab=iref2}
C {devices/lab_pin.sym} 550 180 0 0 {name=l25 lab=loop_code0}
C {devices/lab_pin.sym} 550 200 0 0 {name=l26 lab=loop_code1}
C {devices/lab_pin.sym} 550 220 0 0 {name=l27 lab=loop_code2}
C {devices/lab_pin.sym} 550 240 0 0 {name=l28 lab=loop_code3}
N 850 0 1300 0 {lab=out2p}
N 850 20 1280 20 {lab=out2n}
N 1280 20 1280 30 {lab=out2n}
N 1280 30 1300 30 {lab=out2n}
C {devices/lab_pin.sym} 1000 0 3 0 {name=l29 lab=out2p}
C {devices/lab_pin.sym} 1000 20 1 0 {name=l30 lab=out2n}
C {comparator.sym} 1400 0 0 0 {name=xcomp}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l33 lab=clk}
N 1500 -30 1600 -30 {lab=dout}
N 1500 30 1600 30 {lab=doutb}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l34 lab=dout}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l35 lab=doutb}

T {Feedback DAC} -100 440 0 0 0.4 0.4 {}
C {shaped_dac.sym} 0 800 0 0 {name=xdac}
C {devices/lab_pin.sym} -100 530 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -100 560 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} -100 600 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} -100 630 0 0 {name=l39 lab=dout}
C {devices/lab_pin.sym} -100 660 0 0 {name=l40 lab=doutb}
C {devices/lab_pin.sym} -100 690 0 0 {name=l66 lab=vref}
C {devices/lab_pin.sym} -100 710 0 0 {name=l41 lab=irefd}
C {devices/lab_pin.sym} -100 730 0 0 {name=l42 lab=iramp}
C {devices/lab_pin.sym} -100 770 0 0 {name=l43 lab=ramp_code7}
C {devices/lab_pin.sym} -100 800 0 0 {name=l44 lab=ramp_code6}
C {devices/lab_pin.sym} -100 830 0 0 {name=l45 lab=ramp_code5}
C {devices/lab_pin.sym} -100 860 0 0 {name=l46 lab=ramp_code4}
C {devices/lab_pin.sym} -100 890 0 0 {name=l47 lab=ramp_code3}
C {devices/lab_pin.sym} -100 920 0 0 {name=l48 lab=ramp_code2}
C {devices/lab_pin.sym} -100 950 0 0 {name=l49 lab=ramp_code1}
C {devices/lab_pin.sym} -100 980 0 0 {name=l50 lab=ramp_code0}
C {devices/lab_pin.sym} -100 1030 0 0 {name=l51 lab=strobe}
C {devices/lab_pin.sym} 100 1030 0 1 {name=l52 lab=tune}
C {devices/lab_pin.sym} 100 530 0 1 {name=l53 lab=sum1p}
C {devices/lab_pin.sym} 100 560 0 1 {name=l54 lab=sum1n}
C {devices/lab_pin.sym} 100 600 0 1 {name=l55 lab=sum2p}
C {devices/lab_pin.sym} 100 630 0 1 {name=l56 lab=sum2n}

T {Bias} 600 560 0 0 0.4 0.4 {}
C {bias.sym} 700 800 0 0 {name=xbias}
C {devices/lab_pin.sym} 600 680 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 600 710 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 600 750 0 0 {name=l59 lab=vref}
C {devices/lab_pin.sym} 800 680 0 1 {name=l60 lab=ibias1}
C {devices/lab_pin.sym} 800 710 0 1 {name=l61 lab=ibias2}
C {devices/lab_pin.sym} 800 750 0 1 {name=l62 lab=iref1}
C {devices/lab_pin.sym} 800 780 0 1 {name=l63 lab=iref2}
C {devices/lab_pin.sym} 800 810 0 1 {name=l64 lab=irefd}
C {devices/lab_pin.sym} 800 850 0 1 {name=l65 lab=iramp}

T {Estimated wire loads} 1200 440 0 0 0.4 0.4 {}
C {devices/capa.sym} 1200 540 0 0 {name=Cw1 value=20f}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l70 lab=sum1p}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l71 lab=vss}
C {devices/capa.sym} 1300 540 0 0 {name=Cw2 value=20f}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l72 lab=sum1n}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l73 lab=vss}
T {summing nodes, DAC to integrator1} 1180 580 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 540 0 0 {name=Cw3 value=15f}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l74 lab=sum2p}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l75 lab=vss}
C {devices/capa.sym} 1500 540 0 0 {name=Cw4 value=15f}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l76 lab=sum2n}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l77 lab=vss}
T {summing nodes, DAC to integrator2} 1380 580 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 660 0 0 {name=Cw5 value=15f}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l78 lab=out1p}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l79 lab=vss}
C {devices/capa.sym} 1300 660 0 0 {name=Cw6 value=15f}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l80 lab=out1n}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l81 lab=vss}
T {integrator1 to integrator2} 1180 700 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 660 0 0 {name=Cw7 value=20f}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l82 lab=out2p}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l83 lab=vss}
C {devices/capa.sym} 1500 660 0 0 {name=Cw8 value=20f}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l84 lab=out2n}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l85 lab=vss}
T {integrator2 to comparator and T-network} 1380 700 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 780 0 0 {name=Cw9 value=40f}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l87 lab=vss}
T {clock spine} 1180 820 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 780 0 0 {name=Cw10 value=15f}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l88 lab=dout}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l89 lab=vss}
C {devices/capa.sym} 1400 780 0 0 {name=Cw11 value=15f}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l90 lab=doutb}
C {devices/lab_pin.sym} 1400 810 0 0 {name=l91 lab=vss}
T {data to DAC} 1280 820 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 900 0 0 {name=Cw12 value=10f}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l92 lab=iramp}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l93 lab=vss}
C {devices/capa.sym} 1300 900 0 0 {name=Cw13 value=10f}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l94 lab=irefd}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l95 lab=vss}
C {devices/capa.sym} 1400 900 0 0 {name=Cw14 value=10f}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l96 lab=iref1}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l97 lab=vss}
C {devices/capa.sym} 1500 900 0 0 {name=Cw15 value=10f}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l98 lab=iref2}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l99 lab=vss}
C {devices/capa.sym} 1600 900 0 0 {name=Cw16 value=10f}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l100 lab=ibias1}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l101 lab=vss}
C {devices/capa.sym} 1700 900 0 0 {name=Cw17 value=10f}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l102 lab=ibias2}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l103 lab=vss}
T {bias lines} 1180 940 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1020 0 0 {name=Cw18 value=5f}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l104 lab=tune}
C {devices/lab_pin.sym} 1200 1050 0 0 {name=l105 lab=vss}
C {devices/capa.sym} 1300 1020 0 0 {name=Cw19 value=5f}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l106 lab=strobe}
C {devices/lab_pin.sym} 1300 1050 0 0 {name=l107 lab=vss}
T {logic} 1180 1060 0 0 0.15 0.15 {}
