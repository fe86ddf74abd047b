v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {setpoint: set-point charge onto the integrating node} -240 -220 0 0 0.5 0.5 {}
T {Csp 0.4 pF, 0.42 pF as extracted: trip
Csp VSP / T, 1.97 uA at VSP 0.94 V; a 14 um
square keeps the edge term small against
the area term; BP on the bottom plate,
which it drives} 30 -150 0 0 0.2 0.2 {}
T {BP to VSP while INJ is high: the lvt pair
passes 0.3 to 1.5 V, the nfet low VSP (L 0.15
for its R_on), the pfet high VSP; R_on is
worst near 0.9 V, where both halves are weak,
1.89 kOhm at slow (sp_ron bench, drawn set
point)} 640 -40 0 0 0.2 0.2 {}
T {BP to VSS while HOLD is high; HOLD and the
gate never conduct together (driver_bbm)} 440 110 0 0 0.2 0.2 {}
N -200 -60 0 -60 {lab=PD}
N 0 -60 0 -30 {lab=PD}
N 0 30 0 80 {lab=BP}
N 0 80 320 80 {lab=BP}
N 320 80 500 80 {lab=BP}
N 320 50 320 110 {lab=BP}
N 500 50 500 80 {lab=BP}
N 320 -10 320 -100 {lab=VSP}
N 500 -10 500 -100 {lab=VSP}
N 320 -100 520 -100 {lab=VSP}
N -200 220 320 220 {lab=VSS}
N 320 170 320 220 {lab=VSS}
C {devices/iopin.sym} -200 -120 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 220 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -60 0 1 {name=p3 lab=PD}
C {devices/iopin.sym} 520 -100 0 0 {name=p4 lab=VSP}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=INJ}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=INJB}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=HOLD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 20 0 0 {name=MSP
W=12
L=0.35
nf=2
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
C {devices/lab_pin.sym} 280 20 0 0 {name=l1 lab=INJB}
C {devices/lab_pin.sym} 320 20 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 20 0 0 {name=MSN
W=8
L=0.15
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
C {devices/lab_pin.sym} 460 20 0 0 {name=l6 lab=INJ}
C {devices/lab_pin.sym} 500 20 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MSG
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
C {devices/lab_pin.sym} 280 140 0 0 {name=l3 lab=HOLD}
C {devices/lab_pin.sym} 320 140 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 lab=BP}
