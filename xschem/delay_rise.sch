v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {delay_rise: inverter pair that delays rising edges} -100 -260 0 0 0.5 0.5 {}
T {MN1 3 um long: MID falls slowly,
so S2 closes 0.6 to 1.8 ns after
S1 opens (switch_order bench,
corners and crossings); MP1 pulls MID up at
once, so OUT falls with two gate
delays} -60 -220 0 0 0.2 0.2 {}
T {MC1 gate, about 17 fF, loads
MID, so the delay rests on
devices rather than wiring} 340 -220 0 0 0.2 0.2 {}
N -100 -120 120 -120 {lab=VDD}
N 120 -120 320 -120 {lab=VDD}
N 120 -120 120 -90 {lab=VDD}
N 320 -120 320 -90 {lab=VDD}
N -100 120 120 120 {lab=VSS}
N 120 120 320 120 {lab=VSS}
N 120 90 120 120 {lab=VSS}
N 320 90 320 120 {lab=VSS}
N -100 0 80 0 {lab=IN}
N 80 -60 80 0 {lab=IN}
N 80 0 80 60 {lab=IN}
N 120 -30 120 0 {lab=MID}
N 120 0 120 30 {lab=MID}
N 120 0 200 0 {lab=MID}
N 200 0 280 0 {lab=MID}
N 280 -60 280 0 {lab=MID}
N 280 0 280 60 {lab=MID}
N 320 -30 320 0 {lab=OUT}
N 320 0 320 30 {lab=OUT}
N 320 0 460 0 {lab=OUT}
N 200 0 200 190 {lab=MID}
N 240 190 240 220 {lab=VSS}
N 240 220 240 250 {lab=VSS}
C {devices/iopin.sym} -100 -120 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 120 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 460 0 0 0 {name=p4 lab=OUT}
C {devices/lab_pin.sym} 200 0 0 1 {name=l1 lab=MID}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MP1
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
C {devices/lab_pin.sym} 120 -60 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MN1
W=0.42
L=3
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
C {devices/lab_pin.sym} 120 60 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2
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
C {devices/lab_pin.sym} 320 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2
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
C {devices/lab_pin.sym} 320 60 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 190 0 0 {name=MC1
W=2
L=1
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
C {devices/lab_pin.sym} 240 160 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 240 250 0 1 {name=l7 lab=VSS}
