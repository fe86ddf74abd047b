v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {driver_bbm: break-before-make drive of the set-point switches} -100 -340 0 0 0.5 0.5 {}
T {MN1 0.42/4 delays the make edge alone:
HOLD falls only once S1 has opened, so
that BP moves after A is held (a_vsp
bench, fast to slow: 0.43 to 0.48 ns
after S1 opens on the same logic edge)} -100 -300 0 0 0.2 0.2 {}
T {HOLD rises only once INJ is low;
pfets L 0.5 hold it back further} 260 -300 0 0 0.2 0.2 {}
T {the gate closes only once HOLD is low:
weak pfets (0.42/0.8) close it 0.76 to
1.7 ns after HOLD falls, 1.5 to 2.9 ns
after S2 closes on the same logic edge
(a_vsp bench, fast to slow)} 560 -300 0 0 0.2 0.2 {}
T {INJB first, INJ last, so HOLD's
NOR waits for both halves to open;
pfet L 0.25 for power-down leakage} 880 -300 0 0 0.2 0.2 {}
N -100 -200 1120 -200 {lab=VDD}
N -100 140 1120 140 {lab=VSS}
N -100 0 80 0 {lab=IN}
N 80 -60 80 60 {lab=IN}
N 120 -200 120 -90 {lab=VDD}
N 120 90 120 140 {lab=VSS}
N 120 -30 120 30 {lab=INB}
N 120 0 180 0 {lab=INB}
N 180 -60 180 60 {lab=INB}
N 220 -200 220 -90 {lab=VDD}
N 220 90 220 140 {lab=VSS}
N 220 -30 220 30 {lab=IND}
N 220 0 260 0 {lab=IND}
N 320 -200 320 -150 {lab=VDD}
N 320 -30 320 30 {lab=HOLD}
N 320 30 420 30 {lab=HOLD}
N 320 0 460 0 {lab=HOLD}
N 320 90 320 140 {lab=VSS}
N 420 90 420 140 {lab=VSS}
N 620 -200 620 -150 {lab=VDD}
N 620 -30 620 30 {lab=MAKE}
N 620 30 720 30 {lab=MAKE}
N 620 0 880 0 {lab=MAKE}
N 620 90 620 140 {lab=VSS}
N 720 90 720 140 {lab=VSS}
N 880 -60 880 60 {lab=MAKE}
N 920 -200 920 -90 {lab=VDD}
N 920 90 920 140 {lab=VSS}
N 920 -30 920 30 {lab=INJB}
N 920 0 1080 0 {lab=INJB}
N 1080 -60 1080 60 {lab=INJB}
N 1120 -200 1120 -90 {lab=VDD}
N 1120 90 1120 140 {lab=VSS}
N 1120 -30 1120 30 {lab=INJ}
N 1120 0 1200 0 {lab=INJ}
C {devices/iopin.sym} -100 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 140 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 1200 0 0 0 {name=p4 lab=INJ}
C {devices/opin.sym} 1200 80 0 0 {name=p5 lab=INJB}
C {devices/opin.sym} 1200 160 0 0 {name=p6 lab=HOLD}
C {devices/lab_pin.sym} 150 0 0 1 {name=l1 lab=INB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l27 lab=IND}
C {devices/lab_pin.sym} 460 0 0 1 {name=l2 lab=HOLD}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l3 lab=INJB}
C {devices/lab_pin.sym} 800 0 0 1 {name=l26 lab=MAKE}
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
C {devices/lab_pin.sym} 120 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MN1
W=0.42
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
C {devices/lab_pin.sym} 120 60 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP8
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
C {devices/lab_pin.sym} 220 -60 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN8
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
C {devices/lab_pin.sym} 220 60 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MP2
W=0.84
L=0.5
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
C {devices/lab_pin.sym} 280 -120 0 0 {name=l6 lab=IND}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP3
W=0.84
L=0.5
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
C {devices/lab_pin.sym} 280 -60 0 0 {name=l8 lab=INJ}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l9 lab=VDD}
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
C {devices/lab_pin.sym} 280 60 0 0 {name=l10 lab=IND}
C {devices/lab_pin.sym} 320 60 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN3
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
C {devices/lab_pin.sym} 380 60 0 0 {name=l12 lab=INJ}
C {devices/lab_pin.sym} 420 60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP4
W=0.42
L=0.8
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
C {devices/lab_pin.sym} 580 -120 0 0 {name=l14 lab=INB}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP5
W=0.42
L=0.8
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
C {devices/lab_pin.sym} 580 -60 0 0 {name=l16 lab=HOLD}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN4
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
C {devices/lab_pin.sym} 580 60 0 0 {name=l18 lab=INB}
C {devices/lab_pin.sym} 620 60 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MN5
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
C {devices/lab_pin.sym} 680 60 0 0 {name=l20 lab=HOLD}
C {devices/lab_pin.sym} 720 60 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP6
W=1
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
C {devices/lab_pin.sym} 920 -60 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN6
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
C {devices/lab_pin.sym} 920 60 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=MP7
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
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1120 60 0 1 {name=l25 lab=VSS}
