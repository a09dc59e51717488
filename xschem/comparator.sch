v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch : StrongARM comparator with retiming flip-flop} -300 -300 0 0 0.5 0.5 {}
T {Devices are connected by labels. Each group title stands above its first device.} -300 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCKN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {min size, light load on the shared clock} -60 50 0 0 0.2 0.2 {}
T {clock buffers} -60 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MCKP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2x n for a centred threshold} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCKN2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives the slave gates and the delay stage} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCKP2
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {fanout 2 from the first stage} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTAIL
W=0.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=sa_en}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {weak tail, slow integration beats Cgs kick} 1140 50 0 0 0.2 0.2 {}
T {StrongARM, evaluates while clk is high} 1140 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MINP
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt at 0.9 V CM, 1.5 um2 for a few mV offset} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MINN
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=sa_q}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches MINP, moderate size for low kickback} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MLN1
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=sa_on}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=sa_op}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {latch n, L=0.3 for matching} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MLN2
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=sa_op}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=sa_on}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=sa_q}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matches MLN1} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MLP1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 330 0 1 {name=l37 sig_type=std_logic lab=sa_on}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 sig_type=std_logic lab=sa_op}
C {devices/lab_pin.sym} 320 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {lvt for 1.62 V at -40 C, L=0.5 for matching} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MLP2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 330 0 1 {name=l41 sig_type=std_logic lab=sa_op}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 sig_type=std_logic lab=sa_on}
C {devices/lab_pin.sym} 620 270 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches MLP1} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MRS1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 330 0 1 {name=l45 sig_type=std_logic lab=sa_on}
C {devices/lab_pin.sym} 880 300 0 0 {name=l46 sig_type=std_logic lab=sa_en}
C {devices/lab_pin.sym} 920 270 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {reset, min size, half a period to settle} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MRS2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l49 sig_type=std_logic lab=sa_op}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 sig_type=std_logic lab=sa_en}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {reset, min size} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MRS3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l53 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 sig_type=std_logic lab=sa_en}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {resets P too, no memory, no hysteresis} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MRS4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l57 sig_type=std_logic lab=sa_q}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 sig_type=std_logic lab=sa_en}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {resets Q too} 1740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MBN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l61 sig_type=std_logic lab=sr_set}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l62 sig_type=std_logic lab=sa_on}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {buffer, state-independent load on sa_on} 2040 350 0 0 0.2 0.2 {}
T {buffers and SR latch} 2040 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=sr_set}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=sa_on}
C {devices/lab_pin.sym} 20 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {buffer, min size} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MBN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l69 sig_type=std_logic lab=sr_rst}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 sig_type=std_logic lab=sa_op}
C {devices/lab_pin.sym} 320 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {matches MBN1} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MBP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 630 0 1 {name=l73 sig_type=std_logic lab=sr_rst}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 sig_type=std_logic lab=sa_op}
C {devices/lab_pin.sym} 620 570 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {matches MBP1} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MSN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 1 {name=l77 sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 880 600 0 0 {name=l78 sig_type=std_logic lab=sr_rst}
C {devices/lab_pin.sym} 920 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {nor, min size} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l81 sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l82 sig_type=std_logic lab=sr_qb}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {nor feedback} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MSP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l85 sig_type=std_logic lab=sr_x1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l86 sig_type=std_logic lab=sr_rst}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {nor stack, 2x for the series pair} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MSP2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l89 sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l90 sig_type=std_logic lab=sr_qb}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l91 sig_type=std_logic lab=sr_x1}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {nor stack} 1740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MSN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l93 sig_type=std_logic lab=sr_qb}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 sig_type=std_logic lab=sr_set}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l96 sig_type=std_logic lab=vss}
T {nor, min size} 2040 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l97 sig_type=std_logic lab=sr_qb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 20 930 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l100 sig_type=std_logic lab=vss}
T {nor feedback} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MSP3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 930 0 1 {name=l101 sig_type=std_logic lab=sr_x2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l102 sig_type=std_logic lab=sr_set}
C {devices/lab_pin.sym} 320 870 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 900 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {nor stack, 2x for the series pair} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MSP4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 930 0 1 {name=l105 sig_type=std_logic lab=sr_qb}
C {devices/lab_pin.sym} 580 900 0 0 {name=l106 sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 620 870 0 1 {name=l107 sig_type=std_logic lab=sr_x2}
C {devices/lab_pin.sym} 620 900 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {nor stack} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MMTN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 870 0 1 {name=l109 sig_type=std_logic lab=ms_m}
C {devices/lab_pin.sym} 880 900 0 0 {name=l110 sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 920 930 0 1 {name=l111 sig_type=std_logic lab=ms_a}
C {devices/lab_pin.sym} 920 900 0 1 {name=l112 sig_type=std_logic lab=vss}
T {on clk_e, opens after the slave has closed} 840 950 0 0 0.2 0.2 {}
T {retiming master, open while clk and clk_e are both high} 840 820 0 0 0.3 0.3 {}
T {No keepers: master and slave hold their node dynamically for at most half a period, because the modulator runs flipped keeper loops within one time step.} 840 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MMTP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l113 sig_type=std_logic lab=ms_m}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l114 sig_type=std_logic lab=clk_eb}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l115 sig_type=std_logic lab=ms_a}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {on clk_e, min size} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MMIN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l117 sig_type=std_logic lab=ms_mb}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l118 sig_type=std_logic lab=ms_m}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l120 sig_type=std_logic lab=vss}
T {master inverter} 1440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MMIP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l121 sig_type=std_logic lab=ms_mb}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l122 sig_type=std_logic lab=ms_m}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {master inverter} 1740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MCKN6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2970 0 1 {name=ls1d sig_type=std_logic lab=sa_enb}
C {devices/lab_pin.sym} 580 3000 0 0 {name=ls1g sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 620 3030 0 1 {name=ls1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3000 0 1 {name=ls1b sig_type=std_logic lab=vss}
T {nor, min size} 540 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MCKP6
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=ls3d sig_type=std_logic lab=sa_x}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=ls3g sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=ls3s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=ls3b sig_type=std_logic lab=vdd}
T {nor stack, 2x for the series pair} 1140 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MMAN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l133 sig_type=std_logic lab=ms_a}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l134 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l135 sig_type=std_logic lab=sr_bx}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {on clk, closes the master at the falling edge} 240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MMAP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l137 sig_type=std_logic lab=ms_a}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l138 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l139 sig_type=std_logic lab=sr_bx}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {on clk, min size} 540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MSTN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l141 sig_type=std_logic lab=ms_s}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l142 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l143 sig_type=std_logic lab=ms_mb}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l144 sig_type=std_logic lab=vss}
T {pass gate, min size} 840 1250 0 0 0.2 0.2 {}
T {retiming slave, transparent while clk is low} 840 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MSTP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l145 sig_type=std_logic lab=ms_s}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l146 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l147 sig_type=std_logic lab=ms_mb}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {pass gate, min size} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MSIN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l149 sig_type=std_logic lab=ms_sb}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l150 sig_type=std_logic lab=ms_s}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l152 sig_type=std_logic lab=vss}
T {slave inverter} 1440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CM
model=cap_mim_m3_1
W=2.2
L=2.2
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 1 {name=lc1t sig_type=std_logic lab=ms_m}
C {devices/lab_pin.sym} 2100 930 0 1 {name=lc1b sig_type=std_logic lab=vss}
T {12 fF, holds the pass-gate charge to 0.1 V} 2040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=CS
model=cap_mim_m3_1
W=2.2
L=2.2
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=lc2t sig_type=std_logic lab=ms_s}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=lc2b sig_type=std_logic lab=vss}
T {as CM} 2040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MSIP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l153 sig_type=std_logic lab=ms_sb}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l154 sig_type=std_logic lab=ms_s}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {slave inverter} 1740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MODN
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l173 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l174 sig_type=std_logic lab=ms_sb}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l176 sig_type=std_logic lab=vss}
T {drives 30 fF of DAC switches in 1 ns} 840 1550 0 0 0.2 0.2 {}
T {output drivers, d follows sr_q} 840 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MODP
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l177 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l178 sig_type=std_logic lab=ms_sb}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {2x n for equal edges} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MOBN
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l181 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l182 sig_type=std_logic lab=ms_s}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l184 sig_type=std_logic lab=vss}
T {same as the d driver} 1440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MOBP
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l185 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l186 sig_type=std_logic lab=ms_s}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {same as the d driver} 1740 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1900 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l189 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l190 sig_type=std_logic lab=vss}
T {wire} 20 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1900 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 200 1870 0 0 {name=l191 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l192 sig_type=std_logic lab=vss}
T {wire} 220 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1900 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 400 1870 0 0 {name=l193 sig_type=std_logic lab=sa_on}
C {devices/lab_pin.sym} 400 1930 0 0 {name=l194 sig_type=std_logic lab=vss}
T {wire} 420 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1900 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 600 1870 0 0 {name=l195 sig_type=std_logic lab=sa_op}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l196 sig_type=std_logic lab=vss}
T {wire} 620 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1900 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 800 1870 0 0 {name=l197 sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 800 1930 0 0 {name=l198 sig_type=std_logic lab=vss}
T {wire} 820 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1900 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l199 sig_type=std_logic lab=sr_qb}
C {devices/lab_pin.sym} 1000 1930 0 0 {name=l200 sig_type=std_logic lab=vss}
T {wire} 1020 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1900 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=l201 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1200 1930 0 0 {name=l202 sig_type=std_logic lab=vss}
T {wire} 1220 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1900 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 1400 1870 0 0 {name=l203 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1400 1930 0 0 {name=l204 sig_type=std_logic lab=vss}
T {wire} 1420 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1900 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 1600 1870 0 0 {name=l205 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1600 1930 0 0 {name=l206 sig_type=std_logic lab=vss}
T {wire} 1620 1890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1900 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire"}
C {devices/lab_pin.sym} 1800 1870 0 0 {name=l207 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1800 1930 0 0 {name=l208 sig_type=std_logic lab=vss}
T {wire} 1820 1890 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 180 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 240 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -300 300 0 0 {name=p6 lab=d}
C {devices/opin.sym} -300 360 0 0 {name=p7 lab=db}

T {delayed clock clk_e, 3 ns after clk through an RC} -60 2270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MCKN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2400 0 0 {name=le1g sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 20 2370 0 1 {name=le1d sig_type=std_logic lab=clk_x}
C {devices/lab_pin.sym} 20 2430 0 1 {name=le1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=le1b sig_type=std_logic lab=vss}
T {min size, light load on clk_i} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2400 0 0 {name=MCKP3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2400 0 0 {name=le2g sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 320 2430 0 1 {name=le2d sig_type=std_logic lab=clk_x}
C {devices/lab_pin.sym} 320 2370 0 1 {name=le2s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 2400 0 1 {name=le2b sig_type=std_logic lab=vdd}
T {min size, light load on clk_i} 240 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MCKN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2400 0 0 {name=le3g sig_type=std_logic lab=clk_d}
C {devices/lab_pin.sym} 620 2370 0 1 {name=le3d sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 620 2430 0 1 {name=le3s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2400 0 1 {name=le3b sig_type=std_logic lab=vss}
T {min size, on the slow RC ramp} 540 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=MCKP4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 2400 0 0 {name=le4g sig_type=std_logic lab=clk_d}
C {devices/lab_pin.sym} 920 2430 0 1 {name=le4d sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 920 2370 0 1 {name=le4s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2400 0 1 {name=le4b sig_type=std_logic lab=vdd}
T {min size, on the slow RC ramp} 840 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2400 0 0 {name=RD
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=le5p sig_type=std_logic lab=clk_x}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=le5m sig_type=std_logic lab=clk_d}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=le5b sig_type=std_logic lab=vss}
T {52 kOhm with CD: 3 ns, longer than any time step over the clock edge} 1140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=CD
model=cap_mim_m3_1
W=6
L=6
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2370 0 1 {name=le6t sig_type=std_logic lab=clk_d}
C {devices/lab_pin.sym} 1500 2430 0 1 {name=le6b sig_type=std_logic lab=vss}
T {78 fF MIM, adds no transistor} 1440 2450 0 0 0.2 0.2 {}
T {latch buffer, keeps the master gate kick off the SR latch} -60 2570 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MBFN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2700 0 0 {name=lb1g sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 20 2670 0 1 {name=lb1d sig_type=std_logic lab=sr_bx}
C {devices/lab_pin.sym} 20 2730 0 1 {name=lb1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2700 0 1 {name=lb1b sig_type=std_logic lab=vss}
T {min size, light load on sr_q} -60 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2700 0 0 {name=MBFP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2700 0 0 {name=lb2g sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 320 2730 0 1 {name=lb2d sig_type=std_logic lab=sr_bx}
C {devices/lab_pin.sym} 320 2670 0 1 {name=lb2s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 2700 0 1 {name=lb2b sig_type=std_logic lab=vdd}
T {min size, light load on sr_q} 240 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MCKN5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=le7g sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=le7d sig_type=std_logic lab=clk_eb}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=le7s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=le7b sig_type=std_logic lab=vss}
T {min size, drives two pass gates} 1740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=MCKP5
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=le8g sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=le8d sig_type=std_logic lab=clk_eb}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=le8s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=le8b sig_type=std_logic lab=vdd}
T {min size, drives two pass gates} 2040 2450 0 0 0.2 0.2 {}
T {StrongARM enable, rises with clk and falls 3 ns after it} -60 2870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=MCKN7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2970 0 1 {name=ls2d sig_type=std_logic lab=sa_enb}
C {devices/lab_pin.sym} 880 3000 0 0 {name=ls2g sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 920 3030 0 1 {name=ls2s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3000 0 1 {name=ls2b sig_type=std_logic lab=vss}
T {nor, min size} 840 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3000 0 0 {name=MCKP7
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 3030 0 1 {name=ls4d sig_type=std_logic lab=sa_enb}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=ls4g sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 1520 2970 0 1 {name=ls4s sig_type=std_logic lab=sa_x}
C {devices/lab_pin.sym} 1520 3000 0 1 {name=ls4b sig_type=std_logic lab=vdd}
T {nor stack} 1440 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3000 0 0 {name=MCKN8
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2970 0 1 {name=ls5d sig_type=std_logic lab=sa_en}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=ls5g sig_type=std_logic lab=sa_enb}
C {devices/lab_pin.sym} 1820 3030 0 1 {name=ls5s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 3000 0 1 {name=ls5b sig_type=std_logic lab=vss}
T {drives tail and resets, as MCKN2} 1740 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3000 0 0 {name=MCKP8
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=ls6d sig_type=std_logic lab=sa_en}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=ls6g sig_type=std_logic lab=sa_enb}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=ls6s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 3000 0 1 {name=ls6b sig_type=std_logic lab=vdd}
T {drives tail and resets, as MCKP2} 2040 3050 0 0 0.2 0.2 {}
