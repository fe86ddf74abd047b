v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: PMOS-input StrongARM, reset tail, NOR SR latch} -800 -1440 0 0 0.5 0.5 {}
T {The trim arrays sit outside on XP and XN (cell trim_array). CMPB is low while CMP is high;
the tail switch, the tail reset and the node resets all run from it.} -800 -1380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -800 -1300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -1270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -1240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -800 -1210 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -800 -1180 0 0 {name=p5 lab=CMPB}
C {devices/iopin.sym} -800 -1150 0 0 {name=p6 lab=PB}
C {devices/iopin.sym} 2400 -1300 0 1 {name=p7 lab=XP}
C {devices/iopin.sym} 2400 -1270 0 1 {name=p8 lab=XN}
C {devices/opin.sym} 2400 -1240 0 0 {name=p9 lab=DEC}

T {Tail} -400 -1180 0 0 0.3 0.3 {}
N -400 -1100 -280 -1100 {lab=VDD}
N -280 -1100 -80 -1100 {lab=VDD}
C {devices/lab_pin.sym} -400 -1100 0 0 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1000 0 0 {name=MPB
W=10
L=2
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
N -280 -1100 -280 -1030 {lab=VDD}
C {devices/lab_pin.sym} -280 -1000 0 1 {name=l2 lab=VDD}
N -280 -970 -280 -940 {lab=PB}
N -280 -940 -340 -940 {lab=PB}
N -340 -940 -340 -1000 {lab=PB}
N -340 -1000 -320 -1000 {lab=PB}
N -280 -940 -160 -940 {lab=PB}
N -160 -940 -160 -1000 {lab=PB}
N -160 -1000 -120 -1000 {lab=PB}
C {devices/lab_pin.sym} -340 -940 0 0 {name=l3 lab=PB}
T {PB diode: the sink draws 2.5 uA.
W 10 L 2 as each tail unit,
so the units mirror it 1:1} -640 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1000 0 0 {name=MT
W=10
L=2
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -80 -1100 -80 -1030 {lab=VDD}
C {devices/lab_pin.sym} -80 -1000 0 1 {name=l4 lab=VDD}
N -80 -970 -80 -940 {lab=TS}
N -80 -940 -80 -910 {lab=TS}
C {devices/lab_pin.sym} -80 -940 0 1 {name=l5 lab=TS}
T {tail, 11 units of the diode (mult 11, their matching does not matter): 27.5 uA.
W/L 5: at slow the units keep 95% of their current down to about 0.12 V across them.
L 2: the tail current moves by about 1% over the common-mode range.
11 units set I/gm of the pair, so the trim step, and the decision time.} 20 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -880 0 0 {name=MSW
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -880 0 0 {name=l6 lab=CMPB}
C {devices/lab_pin.sym} -80 -880 0 1 {name=l7 lab=VDD}
N -80 -850 -80 -800 {lab=TAIL}
T {tail switch, on while CMP is high. hvt: with the tail reset to VSS
its drain sees all of VDD between strobes, and it leaks 1 nA at fast.
W 8: 20 to 50 mV at slow.} 20 -930 0 0 0.2 0.2 {}

T {StrongARM core} -400 -830 0 0 0.3 0.3 {}
N -280 -800 -80 -800 {lab=TAIL}
N -80 -800 120 -800 {lab=TAIL}
N 120 -800 420 -800 {lab=TAIL}
N -280 -800 -280 -750 {lab=TAIL}
N 120 -800 120 -750 {lab=TAIL}
C {devices/lab_pin.sym} -280 -800 0 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 400 -770 0 0 {name=MRT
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
C {devices/lab_pin.sym} 380 -770 0 0 {name=l9 lab=CMPB}
C {devices/lab_pin.sym} 420 -740 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l11 lab=VSS}
T {tail reset, on while CMP is low: every strobe starts
from TAIL at VSS and TS at VDD, whatever the inputs did
before. No static path: MSW is off and the pair is cut off.
Minimum size: TAIL has a whole frame to discharge.} 600 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -720 0 0 {name=MIP
W=46
L=0.35
nf=4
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
N -320 -720 -400 -720 {lab=INP}
C {devices/lab_pin.sym} -400 -720 0 0 {name=l13 lab=INP}
C {devices/lab_pin.sym} -280 -720 0 1 {name=l14 lab=VDD}
T {input pair, lvt at its shortest L for the least |VGS|:
the tail holds 95% up to a 0.95 V common mode at slow
(COL is 0.70 V there) and 0.91 V at sf, 1.62 V, -40 C.
W L = 16 um2 as before, about 4.5 mV raw offset sigma.
Well on VDD: a well on TAIL would kick both inputs
as TAIL rises from VSS.} -800 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -720 0 1 {name=MIN
W=46
L=0.35
nf=4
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
N 160 -720 240 -720 {lab=INN}
C {devices/lab_pin.sym} 240 -720 0 1 {name=l15 lab=INN}
C {devices/lab_pin.sym} 120 -720 0 0 {name=l16 lab=VDD}
T {matched to MIP} 270 -710 0 0 0.2 0.2 {}

N -280 -690 -280 -660 {lab=XP}
N -280 -660 -280 -630 {lab=XP}
N -280 -660 -400 -660 {lab=XP}
C {devices/lab_pin.sym} -400 -660 0 0 {name=l17 lab=XP}
N 120 -690 120 -660 {lab=XN}
N 120 -660 120 -630 {lab=XN}
N 120 -660 240 -660 {lab=XN}
C {devices/lab_pin.sym} 240 -660 0 1 {name=l18 lab=XN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -600 0 0 {name=MLP
W=2
L=0.5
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
C {devices/lab_pin.sym} -280 -600 0 1 {name=l19 lab=XP}
T {cross-coupled pfet, lvt,
own well on its source:
on early at slow} -800 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -600 0 1 {name=MLN
W=2
L=0.5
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
C {devices/lab_pin.sym} 120 -600 0 0 {name=l20 lab=XN}
T {matched to MLP} 270 -610 0 0 0.2 0.2 {}

N -280 -570 -280 -540 {lab=OUTN}
N -280 -540 -280 -510 {lab=OUTN}
N -280 -540 -180 -540 {lab=OUTN}
C {devices/lab_pin.sym} -180 -540 0 1 {name=l21 lab=OUTN}
N 120 -570 120 -540 {lab=OUTP}
N 120 -540 120 -510 {lab=OUTP}
N 120 -540 20 -540 {lab=OUTP}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l22 lab=OUTP}
N -320 -600 -360 -600 {lab=OUTP}
N -360 -600 -360 -540 {lab=OUTP}
N -360 -540 -360 -480 {lab=OUTP}
N -360 -480 -320 -480 {lab=OUTP}
C {devices/lab_pin.sym} -360 -540 0 0 {name=l23 lab=OUTP}
N 160 -600 200 -600 {lab=OUTN}
N 200 -600 200 -540 {lab=OUTN}
N 200 -540 200 -480 {lab=OUTN}
N 200 -480 160 -480 {lab=OUTN}
C {devices/lab_pin.sym} 200 -540 0 1 {name=l24 lab=OUTN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -480 0 0 {name=MNP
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -280 -480 0 1 {name=l26 lab=VSS}
T {cross-coupled nfet, lvt at
its minimum L: regeneration
starts early at slow} -800 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -480 0 1 {name=MNN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l28 lab=VSS}
T {matched to MNP} 270 -490 0 0 0.2 0.2 {}

T {Node resets} 700 -830 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -720 0 0 {name=MRXP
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
C {devices/lab_pin.sym} 820 -750 0 1 {name=l29 lab=XP}
C {devices/lab_pin.sym} 780 -720 0 0 {name=l30 lab=CMPB}
C {devices/lab_pin.sym} 820 -690 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 -720 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MRXN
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
C {devices/lab_pin.sym} 820 -630 0 1 {name=l33 lab=XN}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l34 lab=CMPB}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=MROP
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
C {devices/lab_pin.sym} 820 -510 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l38 lab=CMPB}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -360 0 0 {name=MRON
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
C {devices/lab_pin.sym} 820 -390 0 1 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l42 lab=CMPB}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l44 lab=VSS}
T {reset low while CMP is low;
minimum size} 700 -290 0 0 0.2 0.2 {}

T {Output buffers} 1400 -1180 0 0 0.3 0.3 {}
N 1400 -940 1460 -940 {lab=OUTP}
C {devices/lab_pin.sym} 1400 -940 0 0 {name=l53 lab=OUTP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -1000 0 0 {name=MPB1S
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -880 0 0 {name=MNB1S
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
C {devices/lab_pin.sym} 1520 -850 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1520 -880 0 1 {name=l57 lab=VSS}
N 1480 -1000 1460 -1000 {lab=OUTP}
N 1460 -1000 1460 -940 {lab=OUTP}
N 1460 -940 1460 -880 {lab=OUTP}
N 1460 -880 1480 -880 {lab=OUTP}
N 1520 -970 1520 -940 {lab=OPB}
N 1520 -940 1520 -910 {lab=OPB}
N 1520 -940 1660 -940 {lab=OPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -1000 0 0 {name=MPB2S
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1030 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1720 -1000 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -880 0 0 {name=MNB2S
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
C {devices/lab_pin.sym} 1720 -850 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1720 -880 0 1 {name=l61 lab=VSS}
N 1680 -1000 1660 -1000 {lab=OPB}
N 1660 -1000 1660 -940 {lab=OPB}
N 1660 -940 1660 -880 {lab=OPB}
N 1660 -880 1680 -880 {lab=OPB}
N 1720 -970 1720 -940 {lab=S}
N 1720 -940 1720 -910 {lab=S}
N 1720 -940 1800 -940 {lab=S}
C {devices/lab_pin.sym} 1800 -940 0 1 {name=l62 lab=S}
T {buffer pairs: the core sees the same load
whatever the latch holds; hvt pfets for leakage} 1860 -1010 0 0 0.2 0.2 {}

N 1400 -640 1460 -640 {lab=OUTN}
C {devices/lab_pin.sym} 1400 -640 0 0 {name=l63 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -700 0 0 {name=MPB1R
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -580 0 0 {name=MNB1R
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
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1520 -580 0 1 {name=l67 lab=VSS}
N 1480 -700 1460 -700 {lab=OUTN}
N 1460 -700 1460 -640 {lab=OUTN}
N 1460 -640 1460 -580 {lab=OUTN}
N 1460 -580 1480 -580 {lab=OUTN}
N 1520 -670 1520 -640 {lab=ONB}
N 1520 -640 1520 -610 {lab=ONB}
N 1520 -640 1660 -640 {lab=ONB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -700 0 0 {name=MPB2R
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -580 0 0 {name=MNB2R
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
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1720 -580 0 1 {name=l71 lab=VSS}
N 1680 -700 1660 -700 {lab=ONB}
N 1660 -700 1660 -640 {lab=ONB}
N 1660 -640 1660 -580 {lab=ONB}
N 1660 -580 1680 -580 {lab=ONB}
N 1720 -670 1720 -640 {lab=R}
N 1720 -640 1720 -610 {lab=R}
N 1720 -640 1800 -640 {lab=R}
C {devices/lab_pin.sym} 1800 -640 0 1 {name=l72 lab=R}

T {NOR SR latch: holds DEC while the core resets both outputs low; hvt pfets for leakage} 1400 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -400 0 0 {name=MP1B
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l75 lab=QB}
N 1520 -370 1520 -330 {lab=N1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=MP1A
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l76 lab=VDD}
N 1520 -270 1520 -240 {lab=Q}
N 1520 -240 1520 -210 {lab=Q}
N 1520 -240 1680 -240 {lab=Q}
N 1680 -240 1680 -210 {lab=Q}
N 1680 -240 1760 -240 {lab=Q}
C {devices/lab_pin.sym} 1760 -240 0 1 {name=l77 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=MN1A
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
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -180 0 0 {name=MN1B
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
C {devices/lab_pin.sym} 1640 -180 0 0 {name=l80 lab=QB}
C {devices/lab_pin.sym} 1680 -150 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1680 -180 0 1 {name=l82 lab=VSS}
N 1480 -300 1440 -300 {lab=R}
N 1440 -300 1440 -240 {lab=R}
N 1440 -240 1440 -180 {lab=R}
N 1440 -180 1480 -180 {lab=R}
C {devices/lab_pin.sym} 1440 -240 0 0 {name=l83 lab=R}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -400 0 0 {name=MP2B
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l86 lab=Q}
N 2020 -370 2020 -330 {lab=N2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -300 0 0 {name=MP2A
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l87 lab=VDD}
N 2020 -270 2020 -240 {lab=QB}
N 2020 -240 2020 -210 {lab=QB}
N 2020 -240 2180 -240 {lab=QB}
N 2180 -240 2180 -210 {lab=QB}
N 2180 -240 2260 -240 {lab=QB}
C {devices/lab_pin.sym} 2260 -240 0 1 {name=l88 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=MN2A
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
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -180 0 0 {name=MN2B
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
C {devices/lab_pin.sym} 2140 -180 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 2180 -150 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2180 -180 0 1 {name=l93 lab=VSS}
N 1980 -300 1940 -300 {lab=S}
N 1940 -300 1940 -240 {lab=S}
N 1940 -240 1940 -180 {lab=S}
N 1940 -180 1980 -180 {lab=S}
C {devices/lab_pin.sym} 1940 -240 0 0 {name=l94 lab=S}

T {Output inverter and dummy} 1400 -30 0 0 0.3 0.3 {}
N 1400 60 1460 60 {lab=QB}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l95 lab=QB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=MPO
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=MNO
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
C {devices/lab_pin.sym} 1520 150 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l99 lab=VSS}
N 1480 0 1460 0 {lab=QB}
N 1460 0 1460 60 {lab=QB}
N 1460 60 1460 120 {lab=QB}
N 1460 120 1480 120 {lab=QB}
N 1520 30 1520 60 {lab=DEC}
N 1520 60 1520 90 {lab=DEC}
N 1520 60 1620 60 {lab=DEC}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l100 lab=DEC}
T {output inverter: keeps the DEC load off the latch} 1400 190 0 0 0.2 0.2 {}
N 1900 60 1960 60 {lab=Q}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l101 lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=MPD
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MND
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
C {devices/lab_pin.sym} 2020 150 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l105 lab=VSS}
N 1980 0 1960 0 {lab=Q}
N 1960 0 1960 60 {lab=Q}
N 1960 60 1960 120 {lab=Q}
N 1960 120 1980 120 {lab=Q}
N 2020 30 2020 60 {lab=QD}
N 2020 60 2020 90 {lab=QD}
N 2020 60 2120 60 {lab=QD}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l106 lab=QD}
T {dummy: balances the load of Q and QB} 1900 190 0 0 0.2 0.2 {}
