v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pixel: soft reset, integration node, native follower} -400 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=CLR}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=SEL}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=COL}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=SNK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MRST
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=PD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {soft reset, gate at VDD: W/L sets the level,
0.90 V slow, 1.33 V fast at 2 uA} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CINT model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l5 lab=PD}
C {devices/lab_pin.sym} 0 230 0 1 {name=l6 lab=VSS}
T {1 pF integration cap
(photodiode adds 1 pF)} 50 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=MF
W=16
L=0.9
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=PD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=COL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=VSS}
T {native follower, 5 uA: L 0.9 keeps the gain
at 0.85 up to PD 1.5 V; W 16 for gm ~0.1 mS} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MSEL
W=1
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l11 lab=COL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l12 lab=SEL}
C {devices/lab_pin.sym} 420 230 0 1 {name=l13 lab=SNK}
C {devices/lab_pin.sym} 420 200 0 1 {name=l14 lab=VSS}
T {select on the sink side; lvt so it
drops ~10 mV at 5 uA down to COL 0.3 V} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MCLR
W=1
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l15 lab=PD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16 lab=CLR}
C {devices/lab_pin.sym} 20 430 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l18 lab=VSS}
T {power-down clamp: sinks a lit PD's
2 uA at a few mV, so MRST stays off} 60 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 420 0 0 {name=CWPD
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 390 0 1 {name=l19 lab=PD}
C {devices/lab_pin.sym} 400 450 0 1 {name=l20 lab=VSS}
T {estimated wire load} 440 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 420 0 0 {name=CWCOL
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 390 0 1 {name=l21 lab=COL}
C {devices/lab_pin.sym} 560 450 0 1 {name=l22 lab=VSS}
T {estimated wire load} 600 430 0 0 0.2 0.2 {}
