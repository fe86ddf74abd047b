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
pfets L 0.5 hold it back further} 460 -300 0 0 0.2 0.2 {}
T {the gate closes only once HOLD is low:
weak pfets (0.42/0.8) close it 0.76 to
1.7 ns after HOLD falls, 1.5 to 2.9 ns
after S2 closes on the same logic edge
(a_vsp bench, fast to slow)} 760 -300 0 0 0.2 0.2 {}
T {INJB first, INJ last, so HOLD's
NOR waits for both halves to open;
pfet L 0.25 for power-down leakage} 1080 -300 0 0 0.2 0.2 {}
N -100 -200 1320 -200 {lab=VDD}
N -100 140 1320 140 {lab=VSS}
N -100 0 80 0 {lab=IN}
N 80 -60 80 60 {lab=IN}
N 120 -200 120 -90 {lab=VDD}
N 120 90 120 140 {lab=VSS}
N 120 -30 120 30 {lab=INB}
N 120 0 280 0 {lab=INB}
N 280 -60 280 60 {lab=INB}
N 320 -200 320 -90 {lab=VDD}
N 320 90 320 140 {lab=VSS}
N 320 -30 320 30 {lab=IND}
N 320 0 460 0 {lab=IND}
N 520 -200 520 -150 {lab=VDD}
N 520 -30 520 30 {lab=HOLD}
N 520 30 620 30 {lab=HOLD}
N 520 0 660 0 {lab=HOLD}
N 520 90 520 140 {lab=VSS}
N 620 90 620 140 {lab=VSS}
N 820 -200 820 -150 {lab=VDD}
N 820 -30 820 30 {lab=MAKE}
N 820 30 920 30 {lab=MAKE}
N 820 0 1080 0 {lab=MAKE}
N 820 90 820 140 {lab=VSS}
N 920 90 920 140 {lab=VSS}
N 1080 -60 1080 60 {lab=MAKE}
N 1120 -200 1120 -90 {lab=VDD}
N 1120 90 1120 140 {lab=VSS}
N 1120 -30 1120 30 {lab=INJB}
N 1120 0 1280 0 {lab=INJB}
N 1280 -60 1280 60 {lab=INJB}
N 1320 -200 1320 -90 {lab=VDD}
N 1320 90 1320 140 {lab=VSS}
N 1320 -30 1320 30 {lab=INJ}
N 1320 0 1400 0 {lab=INJ}
C {devices/iopin.sym} -100 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 140 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 1400 0 0 0 {name=p4 lab=INJ}
C {devices/opin.sym} 1400 80 0 0 {name=p5 lab=INJB}
C {devices/opin.sym} 1400 160 0 0 {name=p6 lab=HOLD}
C {devices/lab_pin.sym} 150 0 0 1 {name=l1 lab=INB}
C {devices/lab_pin.sym} 460 0 0 1 {name=l27 lab=IND}
C {devices/lab_pin.sym} 660 0 0 1 {name=l2 lab=HOLD}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l3 lab=INJB}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l26 lab=MAKE}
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP8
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
C {devices/lab_pin.sym} 320 -60 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN8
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
C {devices/lab_pin.sym} 320 60 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 0 {name=MP2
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
C {devices/lab_pin.sym} 480 -120 0 0 {name=l6 lab=IND}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MP3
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
C {devices/lab_pin.sym} 480 -60 0 0 {name=l8 lab=INJ}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MN2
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
C {devices/lab_pin.sym} 480 60 0 0 {name=l10 lab=IND}
C {devices/lab_pin.sym} 520 60 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN3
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
C {devices/lab_pin.sym} 580 60 0 0 {name=l12 lab=INJ}
C {devices/lab_pin.sym} 620 60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP4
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
C {devices/lab_pin.sym} 780 -120 0 0 {name=l14 lab=INB}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MP5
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
C {devices/lab_pin.sym} 780 -60 0 0 {name=l16 lab=HOLD}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MN4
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
C {devices/lab_pin.sym} 780 60 0 0 {name=l18 lab=INB}
C {devices/lab_pin.sym} 820 60 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN5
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
C {devices/lab_pin.sym} 880 60 0 0 {name=l20 lab=HOLD}
C {devices/lab_pin.sym} 920 60 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=MP6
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
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1120 60 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=MP7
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
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1320 60 0 1 {name=l25 lab=VSS}
