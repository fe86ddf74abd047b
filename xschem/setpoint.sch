v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {setpoint: set-point charge onto the integrating node} -400 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VSP}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=INJB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=PD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=BP}
T {Csp 0.4 pF: trip Csp VSP / T, 2.0 uA at VSP 1.0 V;
a 14 um square keeps the edge term small
against the area term; BP on the bottom plate} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MSV
W=1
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=VSP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=INJB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=BP}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 lab=VDD}
T {BP to VSP while INJ is high: lvt, on at slow with
its source at 1 V and body at VDD; tau 5 ns} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MSG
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l7 lab=BP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l8 lab=INJB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l10 lab=VSS}
T {BP to VSS otherwise} 460 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=CWBP
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l11 lab=BP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l12 lab=VSS}
T {estimated wire load} 840 10 0 0 0.2 0.2 {}
