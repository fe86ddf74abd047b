v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sampler: double sampling on A and B} -240 -300 0 0 0.5 0.5 {}
T {lvt gates pass COL from 0.4 V (nfet)
to 1.3 V (pfet); W 2 keeps the tracking
tau under 8 ns with the follower; equal
n and p gate area cancel the injection} 20 -250 0 0 0.2 0.2 {}
T {as A, so that the injection
is alike on A and B} 420 -250 0 0 0.2 0.2 {}
T {hold 0.4 pF:
kTC 0.14 mV on A - B} 210 120 0 0 0.2 0.2 {}
T {hold 0.4 pF, as A} 530 120 0 0 0.2 0.2 {}
N -200 -80 600 -80 {lab=COL}
N 120 -80 120 -30 {lab=COL}
N 280 -80 280 -30 {lab=COL}
N 440 -80 440 -30 {lab=COL}
N 600 -80 600 -30 {lab=COL}
N -200 80 280 80 {lab=A}
N 120 30 120 80 {lab=A}
N 280 30 280 80 {lab=A}
N 200 80 200 120 {lab=A}
N 440 80 760 80 {lab=B}
N 440 30 440 80 {lab=B}
N 600 30 600 80 {lab=B}
N 520 80 520 120 {lab=B}
N -200 220 520 220 {lab=VSS}
N 200 180 200 220 {lab=VSS}
N 520 180 520 220 {lab=VSS}
C {devices/iopin.sym} -200 -160 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 220 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -80 0 1 {name=p3 lab=COL}
C {devices/opin.sym} -200 80 0 1 {name=p4 lab=A}
C {devices/opin.sym} 760 80 0 0 {name=p5 lab=B}
C {devices/ipin.sym} -200 -40 0 0 {name=p6 lab=S1}
C {devices/ipin.sym} -200 -10 0 0 {name=p7 lab=S1B}
C {devices/ipin.sym} -200 20 0 0 {name=p8 lab=S2}
C {devices/ipin.sym} -200 50 0 0 {name=p9 lab=S2B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MN1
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
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=S1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP1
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
C {devices/lab_pin.sym} 240 0 0 0 {name=l3 lab=S1B}
C {devices/lab_pin.sym} 280 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MN2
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
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 lab=S2}
C {devices/lab_pin.sym} 440 0 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=MP2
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
C {devices/lab_pin.sym} 560 0 0 0 {name=l7 lab=S2B}
C {devices/lab_pin.sym} 600 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=CHA model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 150 0 0 {name=CHB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
