v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sampler: double sampling on A and B} -400 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=COL}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=A}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=B}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=S1}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=S1B}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=S2}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=S2B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
W=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=COL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=S1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {lvt gates pass COL from 0.4 V (nfet) to 1.3 V (pfet);
W 2 keeps tracking tau under 8 ns with the follower;
equal n and p gate area cancel injection} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP1
W=2
L=0.35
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
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=COL}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=S1B}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=A}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MN2
W=2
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=COL}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=S2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=B}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {same gate as A so that injection
is alike on A and B} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 150 0 0 {name=MP2
W=2
L=0.35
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
C {devices/lab_pin.sym} 520 120 0 1 {name=l13 lab=COL}
C {devices/lab_pin.sym} 480 150 0 0 {name=l14 lab=S2B}
C {devices/lab_pin.sym} 520 180 0 1 {name=l15 lab=B}
C {devices/lab_pin.sym} 520 150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=CHA model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 320 0 1 {name=l17 lab=A}
C {devices/lab_pin.sym} 0 380 0 1 {name=l18 lab=VSS}
T {hold 0.4 pF: kTC 0.14 mV on A - B} 50 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 350 0 0 {name=CHB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 320 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 500 380 0 1 {name=l20 lab=VSS}
T {hold 0.4 pF, as A} 550 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 350 0 0 {name=CWA
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 320 0 1 {name=l21 lab=A}
C {devices/lab_pin.sym} 900 380 0 1 {name=l22 lab=VSS}
T {estimated wire load} 940 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 550 0 0 {name=CWB
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 520 0 1 {name=l23 lab=B}
C {devices/lab_pin.sym} 900 580 0 1 {name=l24 lab=VSS}
T {estimated wire load} 940 560 0 0 0.2 0.2 {}
