* bench parts

* photodiode junction
* n+ on p-well, cpd pF at the 1.2 V reset level of tt; the photocurrent is a
* separate source from PD to VSS in each bench. The junction is drawn as area
* alone, 5 fF larger in place of a 134 um perimeter, because the kit model's
* sidewall charge steps at 0.1 V of forward bias (php 0.2 V), where an
* overloaded node goes, and the step stops a transient whose time step is
* held below about 0.1 ns.
.subckt photodiode PD VSS cpd=1
xd VSS PD sky130_fd_pr__diode_pw2nd_05v5 area={1135.5*cpd} perim=0
.ends

* bias current source
* kit PMOS mirror from its own supply VDDB, so a blocked IBIAS pin just
* saturates the output and draws nothing from the receiver's VDD
.subckt bias_mirror VDDB IOUT VSS iref=5u
xmref g g VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmout IOUT g VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
iref g VSS {iref}
.ends
