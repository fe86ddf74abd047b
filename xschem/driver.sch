v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {driver: inverter pair for one switch gate} -400 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=OUTB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=0.84
L=0.25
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=OUTB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {small first stage: OUTB drives a pfet gate
and the second stage; pfet L 0.25 leaks
1000x less than L 0.15 at fast, 85 C} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=OUTB}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
W=2
L=0.25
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=OUTB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {edges under 0.3 ns into
~30 fF of gate and wire} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN2
W=1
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
C {devices/lab_pin.sym} 420 120 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 380 150 0 0 {name=l14 lab=OUTB}
C {devices/lab_pin.sym} 420 180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l16 lab=VSS}
