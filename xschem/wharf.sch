v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wharf: top level of the modulator} -200 -300 0 0 0.5 0.5 {}
T {Ports} -200 -220 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 1020 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 1040 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 1060 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -200 1080 0 0 {name=p4 lab=vinn}
C {devices/ipin.sym} -200 1100 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -200 1120 0 0 {name=p6 lab=clk}
C {devices/ipin.sym} -200 1140 0 0 {name=p7 lab=en}
C {devices/opin.sym} -200 1160 0 0 {name=p8 lab=dout}
C {devices/ipin.sym} -200 1180 0 0 {name=p9 lab=ready}
C {devices/opin.sym} -200 1200 0 0 {name=p10 lab=tune}
C {devices/ipin.sym} -200 1220 0 0 {name=p11 lab=code0}
C {devices/ipin.sym} -200 1240 0 0 {name=p12 lab=code1}
C {devices/ipin.sym} -200 1260 0 0 {name=p13 lab=code2}
C {devices/ipin.sym} -200 1280 0 0 {name=p14 lab=code3}
C {integrator1.sym} 0 0 0 0 {name=xint1}
C {devices/lab_pin.sym} -150 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -150 20 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -150 40 0 0 {name=l17 lab=vinp}
C {devices/lab_pin.sym} -150 60 0 0 {name=l18 lab=vinn}
C {devices/lab_pin.sym} -150 80 0 0 {name=l19 lab=sum1p}
C {devices/lab_pin.sym} -150 100 0 0 {name=l20 lab=sum1n}
C {devices/lab_pin.sym} 150 0 0 1 {name=l21 lab=out1p}
C {devices/lab_pin.sym} 150 20 0 1 {name=l22 lab=out1n}
C {devices/lab_pin.sym} -150 120 0 0 {name=l23 lab=out2n}
C {devices/lab_pin.sym} -150 140 0 0 {name=l24 lab=out2p}
C {devices/lab_pin.sym} -150 160 0 0 {name=l25 lab=vref}
C {devices/lab_pin.sym} -150 180 0 0 {name=l26 lab=ibias1}
C {devices/lab_pin.sym} -150 200 0 0 {name=l27 lab=iref1}
C {devices/lab_pin.sym} -150 220 0 0 {name=l28 lab=code0}
C {devices/lab_pin.sym} -150 240 0 0 {name=l29 lab=code1}
C {devices/lab_pin.sym} -150 260 0 0 {name=l30 lab=code2}
C {devices/lab_pin.sym} -150 280 0 0 {name=l31 lab=code3}
C {integrator2.sym} 700 0 0 0 {name=xint2}
C {devices/lab_pin.sym} 550 0 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 550 20 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 550 40 0 0 {name=l34 lab=out1p}
C {devices/lab_pin.sym} 550 60 0 0 {name=l35 lab=out1n}
C {devices/lab_pin.sym} 550 80 0 0 {name=l36 lab=sum2p}
C {devices/lab_pin.sym} 550 100 0 0 {name=l37 lab=sum2n}
C {devices/lab_pin.sym} 850 0 0 1 {name=l38 lab=out2p}
C {devices/lab_pin.sym} 850 20 0 1 {name=l39 lab=out2n}
C {devices/lab_pin.sym} 550 120 0 0 {name=l40 lab=vref}
C {devices/lab_pin.sym} 550 140 0 0 {name=l41 lab=ibias2}
C {devices/lab_pin.sym} 550 160 0 0 {name=l42 lab=iref2}
C {devices/lab_pin.sym} 550 180 0 0 {name=l43 lab=code0}
C {devices/lab_pin.sym} 550 200 0 0 {name=l44 lab=code1}
C {devices/lab_pin.sym} 550 220 0 0 {name=l45 lab=code2}
C {devices/lab_pin.sym} 550 240 0 0 {name=l46 lab=code3}
C {comparator.sym} 1400 0 0 0 {name=xcomp}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l49 lab=out2p}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l50 lab=out2n}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l52 lab=dout}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l53 lab=doutb}
C {shaped_dac.sym} 0 700 0 0 {name=xdac}
C {devices/lab_pin.sym} -100 565 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} -100 595 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} -100 625 0 0 {name=l56 lab=clk}
C {devices/lab_pin.sym} -100 655 0 0 {name=l57 lab=dout}
C {devices/lab_pin.sym} -100 685 0 0 {name=l58 lab=doutb}
C {devices/lab_pin.sym} -100 715 0 0 {name=l59 lab=vref}
C {devices/lab_pin.sym} -100 745 0 0 {name=l60 lab=irefd}
C {devices/lab_pin.sym} -100 775 0 0 {name=l61 lab=iramp}
C {devices/lab_pin.sym} -100 805 0 0 {name=l62 lab=ifp}
C {devices/lab_pin.sym} -100 835 0 0 {name=l63 lab=trk}
C {devices/lab_pin.sym} 100 565 0 1 {name=l64 lab=sum1p}
C {devices/lab_pin.sym} 100 595 0 1 {name=l65 lab=sum1n}
C {devices/lab_pin.sym} 100 625 0 1 {name=l66 lab=sum2p}
C {devices/lab_pin.sym} 100 655 0 1 {name=l67 lab=sum2n}
C {bias.sym} 700 700 0 0 {name=xbias}
C {devices/lab_pin.sym} 600 550 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 600 580 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 600 610 0 0 {name=l70 lab=vref}
C {devices/lab_pin.sym} 600 640 0 0 {name=l71 lab=clk}
C {devices/lab_pin.sym} 600 670 0 0 {name=l72 lab=en}
C {devices/lab_pin.sym} 600 700 0 0 {name=l73 lab=ready}
C {devices/lab_pin.sym} 600 730 0 0 {name=l74 lab=code0}
C {devices/lab_pin.sym} 600 760 0 0 {name=l75 lab=code1}
C {devices/lab_pin.sym} 600 790 0 0 {name=l76 lab=code2}
C {devices/lab_pin.sym} 600 820 0 0 {name=l77 lab=code3}
C {devices/lab_pin.sym} 600 850 0 0 {name=l78 lab=ifp}
C {devices/lab_pin.sym} 800 550 0 1 {name=l79 lab=ibias1}
C {devices/lab_pin.sym} 800 580 0 1 {name=l80 lab=ibias2}
C {devices/lab_pin.sym} 800 610 0 1 {name=l81 lab=iref1}
C {devices/lab_pin.sym} 800 640 0 1 {name=l82 lab=iref2}
C {devices/lab_pin.sym} 800 670 0 1 {name=l83 lab=irefd}
C {devices/lab_pin.sym} 800 700 0 1 {name=l84 lab=iramp}
C {devices/lab_pin.sym} 800 730 0 1 {name=l85 lab=tune}
C {devices/lab_pin.sym} 800 760 0 1 {name=l86 lab=trk}
T {Estimated wire loads} 1400 600 0 0 0.4 0.4 {}
C {devices/capa.sym} 1400 700 0 0 {name=Cw1 value=20f}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l87 lab=sum1p}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l88 lab=vss}
T {wire, summing node, DAC to integrator1} 1410 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 1520 700 0 0 {name=Cw2 value=20f}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l89 lab=sum1n}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l90 lab=vss}
T {wire, summing node, DAC to integrator1} 1530 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 700 0 0 {name=Cw3 value=15f}
C {devices/lab_pin.sym} 1640 670 0 0 {name=l91 lab=sum2p}
C {devices/lab_pin.sym} 1640 730 0 0 {name=l92 lab=vss}
T {wire, summing node, DAC to integrator2} 1650 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 1760 700 0 0 {name=Cw4 value=15f}
C {devices/lab_pin.sym} 1760 670 0 0 {name=l93 lab=sum2n}
C {devices/lab_pin.sym} 1760 730 0 0 {name=l94 lab=vss}
T {wire, summing node, DAC to integrator2} 1770 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 700 0 0 {name=Cw5 value=15f}
C {devices/lab_pin.sym} 1880 670 0 0 {name=l95 lab=out1p}
C {devices/lab_pin.sym} 1880 730 0 0 {name=l96 lab=vss}
T {wire, integrator1 to integrator2} 1890 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 700 0 0 {name=Cw6 value=15f}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l97 lab=out1n}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l98 lab=vss}
T {wire, integrator1 to integrator2} 2010 735 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 840 0 0 {name=Cw7 value=20f}
C {devices/lab_pin.sym} 1400 810 0 0 {name=l99 lab=out2p}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l100 lab=vss}
T {wire, integrator2 to comparator and T-network} 1410 875 0 0 0.15 0.15 {}
C {devices/capa.sym} 1520 840 0 0 {name=Cw8 value=20f}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l101 lab=out2n}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l102 lab=vss}
T {wire, integrator2 to comparator and T-network} 1530 875 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 840 0 0 {name=Cw9 value=40f}
C {devices/lab_pin.sym} 1640 810 0 0 {name=l103 lab=clk}
C {devices/lab_pin.sym} 1640 870 0 0 {name=l104 lab=vss}
T {wire, clock spine to three cells} 1650 875 0 0 0.15 0.15 {}
C {devices/capa.sym} 1760 840 0 0 {name=Cw10 value=15f}
C {devices/lab_pin.sym} 1760 810 0 0 {name=l105 lab=dout}
C {devices/lab_pin.sym} 1760 870 0 0 {name=l106 lab=vss}
T {wire, data to DAC} 1770 875 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 840 0 0 {name=Cw11 value=15f}
C {devices/lab_pin.sym} 1880 810 0 0 {name=l107 lab=doutb}
C {devices/lab_pin.sym} 1880 870 0 0 {name=l108 lab=vss}
T {wire, data to DAC} 1890 875 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 840 0 0 {name=Cw12 value=10f}
C {devices/lab_pin.sym} 2000 810 0 0 {name=l109 lab=ifp}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l110 lab=vss}
T {wire, replica to period reference} 2010 875 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 980 0 0 {name=Cw13 value=10f}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l111 lab=trk}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l112 lab=vss}
T {wire, tracking bias to DAC} 1410 1015 0 0 0.15 0.15 {}
C {devices/capa.sym} 1520 980 0 0 {name=Cw14 value=10f}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l113 lab=iramp}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l114 lab=vss}
T {wire, I_f copy} 1530 1015 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 980 0 0 {name=Cw15 value=10f}
C {devices/lab_pin.sym} 1640 950 0 0 {name=l115 lab=irefd}
C {devices/lab_pin.sym} 1640 1010 0 0 {name=l116 lab=vss}
T {wire, I_ref copy to DAC} 1650 1015 0 0 0.15 0.15 {}
C {devices/capa.sym} 1760 980 0 0 {name=Cw16 value=10f}
C {devices/lab_pin.sym} 1760 950 0 0 {name=l117 lab=iref1}
C {devices/lab_pin.sym} 1760 1010 0 0 {name=l118 lab=vss}
T {wire, I_ref copy} 1770 1015 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 980 0 0 {name=Cw17 value=10f}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l119 lab=iref2}
C {devices/lab_pin.sym} 1880 1010 0 0 {name=l120 lab=vss}
T {wire, I_ref copy} 1890 1015 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 980 0 0 {name=Cw18 value=10f}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l121 lab=ibias1}
C {devices/lab_pin.sym} 2000 1010 0 0 {name=l122 lab=vss}
T {wire, bias} 2010 1015 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1120 0 0 {name=Cw19 value=10f}
C {devices/lab_pin.sym} 1400 1090 0 0 {name=l123 lab=ibias2}
C {devices/lab_pin.sym} 1400 1150 0 0 {name=l124 lab=vss}
T {wire, bias} 1410 1155 0 0 0.15 0.15 {}
C {devices/capa.sym} 1520 1120 0 0 {name=Cw20 value=10f}
C {devices/lab_pin.sym} 1520 1090 0 0 {name=l125 lab=code0}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=l126 lab=vss}
T {wire, code bus} 1530 1155 0 0 0.15 0.15 {}
C {devices/capa.sym} 1640 1120 0 0 {name=Cw21 value=10f}
C {devices/lab_pin.sym} 1640 1090 0 0 {name=l127 lab=code1}
C {devices/lab_pin.sym} 1640 1150 0 0 {name=l128 lab=vss}
T {wire, code bus} 1650 1155 0 0 0.15 0.15 {}
C {devices/capa.sym} 1760 1120 0 0 {name=Cw22 value=10f}
C {devices/lab_pin.sym} 1760 1090 0 0 {name=l129 lab=code2}
C {devices/lab_pin.sym} 1760 1150 0 0 {name=l130 lab=vss}
T {wire, code bus} 1770 1155 0 0 0.15 0.15 {}
C {devices/capa.sym} 1880 1120 0 0 {name=Cw23 value=10f}
C {devices/lab_pin.sym} 1880 1090 0 0 {name=l131 lab=code3}
C {devices/lab_pin.sym} 1880 1150 0 0 {name=l132 lab=vss}
T {wire, code bus} 1890 1155 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1120 0 0 {name=Cw24 value=10f}
C {devices/lab_pin.sym} 2000 1090 0 0 {name=l133 lab=ready}
C {devices/lab_pin.sym} 2000 1150 0 0 {name=l134 lab=vss}
T {wire, ready} 2010 1155 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1260 0 0 {name=Cw25 value=5f}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l135 lab=tune}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l136 lab=vss}
T {wire, tune} 1410 1295 0 0 0.15 0.15 {}
