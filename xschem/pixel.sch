v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pixel: soft reset, integration node, native follower} -240 -260 0 0 0.5 0.5 {}
T {soft reset, gate at VDD: W/L sets
the level, 0.90 V slow, 1.33 V fast
at 2 uA} 150 -110 0 0 0.2 0.2 {}
T {native follower, 5 uA: L 0.9 keeps
the gain at 0.85 up to PD 1.5 V;
W 16 for gm about 0.1 mS} 460 -110 0 0 0.2 0.2 {}
T {select on the sink side; lvt, so it
drops about 10 mV at 5 uA down to
COL 0.3 V} 460 160 0 0 0.2 0.2 {}
T {1 pF integration cap
(the photodiode adds 1 pF)} 140 100 0 0 0.2 0.2 {}
T {power-down clamp: sinks a
lit PD's 2 uA at a few mV,
so MRST stays off} -190 170 0 0 0.2 0.2 {}
N -200 -140 120 -140 {lab=VDD}
N 120 -140 420 -140 {lab=VDD}
N 120 -140 120 -90 {lab=VDD}
N 420 -140 420 -30 {lab=VDD}
N 120 -30 120 60 {lab=PD}
N -200 60 0 60 {lab=PD}
N 0 60 120 60 {lab=PD}
N 120 60 380 60 {lab=PD}
N 380 0 380 60 {lab=PD}
N 0 60 0 90 {lab=PD}
N 120 60 120 90 {lab=PD}
N 420 30 420 120 {lab=COL}
N 420 120 420 150 {lab=COL}
N 420 120 760 120 {lab=COL}
N 420 210 420 260 {lab=SNK}
N 420 260 640 260 {lab=SNK}
N -200 300 0 300 {lab=VSS}
N 0 300 120 300 {lab=VSS}
N 0 150 0 300 {lab=VSS}
N 120 150 120 300 {lab=VSS}
C {devices/iopin.sym} -200 -140 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 300 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 60 0 1 {name=p3 lab=PD}
C {devices/ipin.sym} -200 -60 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=CLR}
C {devices/ipin.sym} -200 220 0 0 {name=p6 lab=SEL}
C {devices/opin.sym} 760 120 0 0 {name=p7 lab=COL}
C {devices/iopin.sym} 640 260 0 0 {name=p8 lab=SNK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=MRST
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
C {devices/lab_pin.sym} 80 -60 0 0 {name=l1 lab=RST}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 120 0 0 {name=CINT model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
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
C {devices/lab_pin.sym} 420 0 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 180 0 0 {name=MSEL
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
C {devices/lab_pin.sym} 380 180 0 0 {name=l4 lab=SEL}
C {devices/lab_pin.sym} 420 180 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 120 0 0 {name=MCLR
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
C {devices/lab_pin.sym} -40 120 0 0 {name=l6 lab=CLR}
C {devices/lab_pin.sym} 0 120 0 1 {name=l7 lab=VSS}
