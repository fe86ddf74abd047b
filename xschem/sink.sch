v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sink: bias mirror for column, conditioning and comparator tail} -400 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=BEN}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=BENB}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=COND}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=SNK}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=PD}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=PB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MBEN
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BEN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=NB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBIAS series switch, a blocked pin draws nothing;
lvt and wide: its source sits at VGS of the diode} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MOFF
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=BENB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {grounds the mirror gates when off} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MCSW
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=PD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=COND}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=NC}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {conditioning switch, small for
little injection and leakage} 860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 310 0 0 {name=MD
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
C {devices/lab_pin.sym} -80 280 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} -120 310 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} -80 340 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 310 0 1 {name=l16 lab=VSS}
T {diode, 5 uA in: L 4 for output resistance,
W/L for Vdsat about 0.1 V at slow} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 310 0 0 {name=MS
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
C {devices/lab_pin.sym} 320 280 0 1 {name=l17 lab=SNK}
C {devices/lab_pin.sym} 280 310 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 320 340 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 310 0 1 {name=l20 lab=VSS}
T {column sink 5 uA, 1:1; one device,
so its area sets its mismatch} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 310 0 0 {name=MC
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
C {devices/lab_pin.sym} 720 280 0 1 {name=l21 lab=NC}
C {devices/lab_pin.sym} 680 310 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 720 340 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 310 0 1 {name=l24 lab=VSS}
T {conditioning 2 uA} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 310 0 0 {name=MP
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
C {devices/lab_pin.sym} 1120 280 0 1 {name=l25 lab=PB}
C {devices/lab_pin.sym} 1080 310 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l28 lab=VSS}
T {comparator tail bias 2.5 uA} 1160 260 0 0 0.2 0.2 {}
