* bench parts

* photodiode junction
* n+ on p-well, 1.0 pF at the 1.2 V reset level of tt; the photocurrent is a
* separate source from PD to VSS in each bench
.subckt photodiode PD VSS
xd VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=1130 perim=134.5
.ends

* bias current source
* kit PMOS mirror from its own supply VDDB, so a blocked IBIAS pin just
* saturates the output and draws nothing from the receiver's VDD
.subckt bias_mirror VDDB IOUT VSS iref=5u
xmref g g VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmout IOUT g VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
iref g VSS {iref}
.ends
