v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sink: bias mirror for the column, the conditioning and the comparator tail} -300 -420 0 0 0.5 0.5 {}
T {IBIAS series switch: a blocked pin
draws nothing; lvt and wide, since its
source sits at VGS of the diode} 50 -160 0 0 0.2 0.2 {}
T {grounds the mirror
gates when off} -290 -20 0 0 0.2 0.2 {}
T {diode, 5 uA in: L 4 for
output resistance, W/L for
Vdsat about 0.1 V at slow} -60 150 0 0 0.2 0.2 {}
T {comparator tail
bias 2.5 uA} 160 150 0 0 0.2 0.2 {}
T {column sink 5 uA, 1:1;
one device, so its area
sets its mismatch} 320 150 0 0 0.2 0.2 {}
T {conditioning 2 uA} 500 150 0 0 0.2 0.2 {}
T {conditioning switch, small
for little injection and leakage} 600 -30 0 0 0.2 0.2 {}
T {steers the 2 uA to VDD while COND is
low: cutting it swung NC and kicked the
shared mirror gate, which moved COL by
2.5 mV just before A was held} 770 20 0 0 0.2 0.2 {}
N -300 -160 20 -160 {lab=IBIAS}
N 20 -160 20 -130 {lab=IBIAS}
N 20 -70 20 -50 {lab=NB}
N 20 -50 20 -30 {lab=NB}
N -20 -50 20 -50 {lab=NB}
N -140 -50 -20 -50 {lab=NB}
N -140 -50 -140 -30 {lab=NB}
N -20 -50 -20 0 {lab=NB}
N -20 0 -20 60 {lab=NB}
N -20 60 180 60 {lab=NB}
N 180 60 340 60 {lab=NB}
N 340 60 500 60 {lab=NB}
N 180 0 180 60 {lab=NB}
N 340 0 340 60 {lab=NB}
N 500 0 500 60 {lab=NB}
N 220 -30 220 -260 {lab=PB}
N 220 -260 1000 -260 {lab=PB}
N 380 -30 380 -200 {lab=SNK}
N 380 -200 1000 -200 {lab=SNK}
N 540 -30 540 -50 {lab=NC}
N 540 -50 720 -50 {lab=NC}
N 720 -50 880 -50 {lab=NC}
N 720 -70 720 -50 {lab=NC}
N 880 -70 880 -50 {lab=NC}
N 720 -130 720 -160 {lab=PD}
N 720 -160 1000 -160 {lab=PD}
N -300 120 -140 120 {lab=VSS}
N -140 120 20 120 {lab=VSS}
N 20 120 220 120 {lab=VSS}
N 220 120 380 120 {lab=VSS}
N 380 120 540 120 {lab=VSS}
N -140 30 -140 120 {lab=VSS}
N 20 30 20 120 {lab=VSS}
N 220 30 220 120 {lab=VSS}
N 380 30 380 120 {lab=VSS}
N 540 30 540 120 {lab=VSS}
C {devices/iopin.sym} -300 -320 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 120 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -160 0 1 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -300 -100 0 0 {name=p4 lab=BEN}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=BENB}
C {devices/ipin.sym} -300 -220 0 0 {name=p6 lab=COND}
C {devices/iopin.sym} 1000 -200 0 0 {name=p7 lab=SNK}
C {devices/iopin.sym} 1000 -160 0 0 {name=p8 lab=PD}
C {devices/iopin.sym} 1000 -260 0 0 {name=p9 lab=PB}
C {devices/ipin.sym} -300 -250 0 0 {name=p10 lab=CONDB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MBEN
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
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=BEN}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 0 {name=MOFF
W=0.42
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
C {devices/lab_pin.sym} -180 0 0 0 {name=l3 lab=BENB}
C {devices/lab_pin.sym} -140 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MCSW
W=0.42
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
C {devices/lab_pin.sym} 680 -100 0 0 {name=l5 lab=COND}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 -100 0 0 {name=MCSV
W=0.42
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
C {devices/lab_pin.sym} 840 -100 0 0 {name=l7 lab=CONDB}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD
W=10
L=4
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
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MP
W=5
L=4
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
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MS
W=10
L=4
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
C {devices/lab_pin.sym} 380 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MC
W=4
L=4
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
C {devices/lab_pin.sym} 540 0 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 880 -50 0 1 {name=l15 lab=NC}
