v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_array: 6-bit binary-weighted capacitive trim on one integration node} -600 -900 0 0 0.5 0.5 {}
T {Written by xschem/trim_array.py; change the script and run it again.} -600 -840 0 0 0.25 0.25 {}
T {Bit i grounds 2^i units on X while Di is low. Qi is the complement of Di; it drives this array's switches and the inputs of the array on the other node.} -600 -790 0 0 0.2 0.2 {}
T {In the core the XP array takes TRIM[5:0] and the XN array takes the XP array's Q, so code c puts c units on XN and 63 - c on XP (offset binary).} -600 -765 0 0 0.2 0.2 {}
T {The difference is 2c - 63 units: one code moves it by two units, and mid-scale code 32 leaves one unit on XN, a fixed half step.} -600 -740 0 0 0.2 0.2 {}
T {Unit: 2 1.12 um square MIMs in series from X to Y, Y grounded by an lvt nfet when the bit selects it.} -600 -715 0 0 0.2 0.2 {}
T {Bit 5 is two bit-4 chains and H grounds one more unit, half a code step. Chains of one to eight units have larger MIMs, which make up for the bars, vias and switch that each cell} -600 -690 0 0 0.2 0.2 {}
T {carries on Y whatever its size (1.3 fF in a one-unit cell against 0.4 fF a unit in a 16-unit cell, in the C-only extraction of commit 9775f6b).} -600 -678 0 0 0.2 0.2 {}
T {Units within a chain are MF copies, not separate instances: the kit's MIM scales its mismatch by 1/sqrt(MF), so each chain draws the spread of its own total,} -600 -665 0 0 0.2 0.2 {}
T {and the inner nodes are shared within a chain in the layout too, so LVS sees one chain a cell.} -600 -640 0 0 0.2 0.2 {}
T {CF, the same on both nodes, adds to each node's total and scales every bit's weight alike: without it the step ran 1.05 to 1.09 mV a code at slow on the extracted core (CI run of cabe350).} -600 -615 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 -530 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -560 -500 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -560 -470 0 0 {name=p4 lab=H}
C {devices/ipin.sym} -560 -440 0 0 {name=p5 lab=D0}
C {devices/ipin.sym} -560 -410 0 0 {name=p6 lab=D1}
C {devices/ipin.sym} -560 -380 0 0 {name=p7 lab=D2}
C {devices/ipin.sym} -560 -350 0 0 {name=p8 lab=D3}
C {devices/ipin.sym} -560 -320 0 0 {name=p9 lab=D4}
C {devices/ipin.sym} -560 -290 0 0 {name=p10 lab=D5}
C {devices/opin.sym} -560 -260 0 0 {name=p11 lab=Q0}
C {devices/opin.sym} -560 -230 0 0 {name=p12 lab=Q1}
C {devices/opin.sym} -560 -200 0 0 {name=p13 lab=Q2}
C {devices/opin.sym} -560 -170 0 0 {name=p14 lab=Q3}
C {devices/opin.sym} -560 -140 0 0 {name=p15 lab=Q4}
C {devices/opin.sym} -560 -110 0 0 {name=p16 lab=Q5}
N 0 -300 400 -300 {lab=X}
N 400 -300 800 -300 {lab=X}
N 800 -300 1200 -300 {lab=X}
N 1200 -300 1600 -300 {lab=X}
N 1600 -300 2000 -300 {lab=X}
N 2000 -300 2400 -300 {lab=X}
N 2400 -300 2800 -300 {lab=X}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l1 sig_type=std_logic lab=X}
T {chain 0, 1 unit} 10 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -230 0 0 {name=C0_0 model=cap_mim_m3_1 W=1.31 L=1.31 MF=1 spiceprefix=X}
N 0 -300 0 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -130 0 0 {name=C1_0 model=cap_mim_m3_1 W=1.31 L=1.31 MF=1 spiceprefix=X}
N 0 -200 0 -180 {lab=Z0_1}
N 0 -180 0 -160 {lab=Z0_1}
N 0 -180 100 -180 {lab=Z0_1}
C {sky130_fd_pr/nfet_01v8.sym} 80 -150 0 0 {name=MB1_0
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
C {devices/lab_pin.sym} 100 -120 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 0 -100 0 -20 {lab=Y0}
N 0 -20 20 -20 {lab=Y0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 10 0 0 {name=MS0
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 20 40 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 10 0 0 {name=l6 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 20 10 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {chain 1, 2 units} 410 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -230 0 0 {name=C0_1 model=cap_mim_m3_1 W=1.22 L=1.22 MF=2 spiceprefix=X}
N 400 -300 400 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -130 0 0 {name=C1_1 model=cap_mim_m3_1 W=1.22 L=1.22 MF=2 spiceprefix=X}
N 400 -200 400 -180 {lab=Z1_1}
N 400 -180 400 -160 {lab=Z1_1}
N 400 -180 500 -180 {lab=Z1_1}
C {sky130_fd_pr/nfet_01v8.sym} 480 -150 0 0 {name=MB1_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 400 -100 400 -20 {lab=Y1}
N 400 -20 420 -20 {lab=Y1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 10 0 0 {name=MS1
W=0.42
L=0.35
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 40 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 10 0 0 {name=l12 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 420 10 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {chain 2, 4 units} 810 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -230 0 0 {name=C0_2 model=cap_mim_m3_1 W=1.15 L=1.15 MF=4 spiceprefix=X}
N 800 -300 800 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -130 0 0 {name=C1_2 model=cap_mim_m3_1 W=1.15 L=1.15 MF=4 spiceprefix=X}
N 800 -200 800 -180 {lab=Z2_1}
N 800 -180 800 -160 {lab=Z2_1}
N 800 -180 900 -180 {lab=Z2_1}
C {sky130_fd_pr/nfet_01v8.sym} 880 -150 0 0 {name=MB1_2
W=0.42
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -150 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 800 -100 800 -20 {lab=Y2}
N 800 -20 820 -20 {lab=Y2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 10 0 0 {name=MS2
W=0.42
L=0.35
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 40 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 10 0 0 {name=l18 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 820 10 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {chain 3, 8 units} 1210 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -230 0 0 {name=C0_3 model=cap_mim_m3_1 W=1.13 L=1.13 MF=8 spiceprefix=X}
N 1200 -300 1200 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -130 0 0 {name=C1_3 model=cap_mim_m3_1 W=1.13 L=1.13 MF=8 spiceprefix=X}
N 1200 -200 1200 -180 {lab=Z3_1}
N 1200 -180 1200 -160 {lab=Z3_1}
N 1200 -180 1300 -180 {lab=Z3_1}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -150 0 0 {name=MB1_3
W=0.42
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -150 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -150 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1200 -100 1200 -20 {lab=Y3}
N 1200 -20 1220 -20 {lab=Y3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 10 0 0 {name=MS3
W=0.42
L=0.35
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 10 0 0 {name=l24 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {chain 4, 16 units} 1610 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -230 0 0 {name=C0_4 model=cap_mim_m3_1 W=1.12 L=1.12 MF=16 spiceprefix=X}
N 1600 -300 1600 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -130 0 0 {name=C1_4 model=cap_mim_m3_1 W=1.12 L=1.12 MF=16 spiceprefix=X}
N 1600 -200 1600 -180 {lab=Z4_1}
N 1600 -180 1600 -160 {lab=Z4_1}
N 1600 -180 1700 -180 {lab=Z4_1}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -150 0 0 {name=MB1_4
W=0.42
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -150 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -150 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1600 -100 1600 -20 {lab=Y4}
N 1600 -20 1620 -20 {lab=Y4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 10 0 0 {name=MS4
W=0.42
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 40 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 10 0 0 {name=l30 sig_type=std_logic lab=Q4}
C {devices/lab_pin.sym} 1620 10 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {chain 5a, 16 units} 2010 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -230 0 0 {name=C0_5a model=cap_mim_m3_1 W=1.12 L=1.12 MF=16 spiceprefix=X}
N 2000 -300 2000 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -130 0 0 {name=C1_5a model=cap_mim_m3_1 W=1.12 L=1.12 MF=16 spiceprefix=X}
N 2000 -200 2000 -180 {lab=Z5a_1}
N 2000 -180 2000 -160 {lab=Z5a_1}
N 2000 -180 2100 -180 {lab=Z5a_1}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -150 0 0 {name=MB1_5a
W=0.42
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -150 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 2000 -100 2000 -20 {lab=Y5a}
N 2000 -20 2020 -20 {lab=Y5a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 10 0 0 {name=MS5a
W=0.42
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 40 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 10 0 0 {name=l36 sig_type=std_logic lab=Q5}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {chain 5b, 16 units} 2410 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -230 0 0 {name=C0_5b model=cap_mim_m3_1 W=1.12 L=1.12 MF=16 spiceprefix=X}
N 2400 -300 2400 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -130 0 0 {name=C1_5b model=cap_mim_m3_1 W=1.12 L=1.12 MF=16 spiceprefix=X}
N 2400 -200 2400 -180 {lab=Z5b_1}
N 2400 -180 2400 -160 {lab=Z5b_1}
N 2400 -180 2500 -180 {lab=Z5b_1}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -150 0 0 {name=MB1_5b
W=0.42
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -120 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 -150 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 -150 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 2400 -100 2400 -20 {lab=Y5b}
N 2400 -20 2420 -20 {lab=Y5b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 10 0 0 {name=MS5b
W=0.42
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 40 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 10 0 0 {name=l42 sig_type=std_logic lab=Q5}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {chain h, 1 unit} 2810 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -230 0 0 {name=C0_h model=cap_mim_m3_1 W=1.31 L=1.31 MF=1 spiceprefix=X}
N 2800 -300 2800 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -130 0 0 {name=C1_h model=cap_mim_m3_1 W=1.31 L=1.31 MF=1 spiceprefix=X}
N 2800 -200 2800 -180 {lab=Zh_1}
N 2800 -180 2800 -160 {lab=Zh_1}
N 2800 -180 2900 -180 {lab=Zh_1}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -150 0 0 {name=MB1_h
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
C {devices/lab_pin.sym} 2900 -120 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 -150 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 -150 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2800 -100 2800 -20 {lab=Yh}
N 2800 -20 2820 -20 {lab=Yh}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 10 0 0 {name=MSh
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 2820 40 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 10 0 0 {name=l48 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 2820 10 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 2800 -300 3200 -300 {lab=X}
N 3200 -300 3200 -260 {lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -230 0 0 {name=CF model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 3200 -200 3200 -170 {lab=VSS}
C {devices/lab_pin.sym} 3200 -170 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {fixed, 3 um} 3210 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 210 0 0 {name=MPI0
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 180 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 210 0 0 {name=l52 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 20 210 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 310 0 0 {name=MNI0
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
C {devices/lab_pin.sym} 20 340 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 310 0 0 {name=l55 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 20 310 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 20 240 20 260 {lab=Q0}
N 20 260 20 280 {lab=Q0}
C {devices/lab_pin.sym} 20 260 0 1 {name=l57 sig_type=std_logic lab=Q0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 210 0 0 {name=MPI1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 180 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 210 0 0 {name=l59 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 420 210 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 310 0 0 {name=MNI1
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
C {devices/lab_pin.sym} 420 340 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 310 0 0 {name=l62 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 420 310 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 420 240 420 260 {lab=Q1}
N 420 260 420 280 {lab=Q1}
C {devices/lab_pin.sym} 420 260 0 1 {name=l64 sig_type=std_logic lab=Q1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 210 0 0 {name=MPI2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 180 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 210 0 0 {name=l66 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 210 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 310 0 0 {name=MNI2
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
C {devices/lab_pin.sym} 820 340 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 310 0 0 {name=l69 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 310 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 820 240 820 260 {lab=Q2}
N 820 260 820 280 {lab=Q2}
C {devices/lab_pin.sym} 820 260 0 1 {name=l71 sig_type=std_logic lab=Q2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 210 0 0 {name=MPI3
W=3.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 210 0 0 {name=l73 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 310 0 0 {name=MNI3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 310 0 0 {name=l76 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 1220 240 1220 260 {lab=Q3}
N 1220 260 1220 280 {lab=Q3}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l78 sig_type=std_logic lab=Q3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 210 0 0 {name=MPI4
W=6.72
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 210 0 0 {name=l80 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 310 0 0 {name=MNI4
W=3.36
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
C {devices/lab_pin.sym} 1620 340 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 310 0 0 {name=l83 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l84 sig_type=std_logic lab=VSS}
N 1620 240 1620 260 {lab=Q4}
N 1620 260 1620 280 {lab=Q4}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l85 sig_type=std_logic lab=Q4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 210 0 0 {name=MPI5
W=13.44
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 210 0 0 {name=l87 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 310 0 0 {name=MNI5
W=6.72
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
C {devices/lab_pin.sym} 2020 340 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 310 0 0 {name=l90 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 2020 240 2020 260 {lab=Q5}
N 2020 260 2020 280 {lab=Q5}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l92 sig_type=std_logic lab=Q5}
T {Bit drivers: hvt pfets keep the leakage low at fast.} 0 620 0 0 0.2 0.2 {}
