* cesint calibration frame on the core

* At the default reltol of 1e-3 a bisected threshold moved by up to 0.1 mV
* with the path that reached it, as much as HALF's margin; 1e-4 holds a
* repeated code within 0.02 mV and doubles the run time of each deck that
* includes this frame.
.options reltol=1e-4

.param frame = 400n
.csparam frame = frame
.csparam vdd = vdd

* supplies and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibias 0 bias_mirror
vvsp vsps 0 0.94
rvsp vsps vsp 1k

* calibration frame: RST and COND in slots 7 and 0, S1 open at 75 ns, S2
* closed from just after S1 opens to 275 ns, CMP in slot 6, INJ off
vrst rsts 0 pulse({vdd} 0 50n 0.2n 0.2n 299.8n 400n)
rrst rsts rstl 100
rcnd rsts condl 100
vs1 s1s 0 pulse({vdd} 0 75n 0.2n 0.2n 299.8n 400n)
rs1 s1s s1l 100
vs2 s2s 0 pulse(0 {vdd} 75.5n 0.2n 0.2n 199.3n 400n)
rs2 s2s s2l 100
vcmp cmps 0 pulse(0 {vdd} 300n 0.2n 0.2n 49.8n 400n)
rcmp cmps cmpl 100
vhi his 0 {vdd}
vlo los 0 0
rsel his sell 100
rben his benl 100
rclr los clrl 100
rinj los injl 100
vhalf halfs 0 0
rhalf halfs halfl 100

* switch drivers, as in the top level
xdrst vdd 0 rstl rst rstb driver
xdclr vdd 0 clrl clr clrb driver
xdsel vdd 0 sell sel selb driver
xdcnd vdd 0 condl cond condb driver
xdben vdd 0 benl ben benb driver
xdinj vdd 0 injl inj injb hold driver_bbm
xdcmp vdd 0 cmpl cmp cmpb driver
xds1 vdd 0 s1l s1 s1b driver
xds2 vdd 0 s2l s2 s2b driver
xdhalf vdd 0 halfl half halfb driver

* trim code
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 {vdd}
rt0 t0s trim0 100
rt1 t1s trim1 100
rt2 t2s trim2 100
rt3 t3s trim3 100
rt4 t4s trim4 100
rt5 t5s trim5 100

* photodiode: dark in the window but for the bench's current, which sets A - B
xpd pd 0 photodiode
vwin win 0 pulse(0 1 50.5n 0.2n 0.2n 299n 400n)
vlev lev 0 dc 0
biph pd 0 i = 1e-6*v(lev)*v(win)

xdut vdd 0 pd ibias vsp rst clr sel cond condb ben benb s1 s1b s2 s2b inj injb hold
+ half cmp cmpb trim0 trim1 trim2 trim3 trim4 trim5 dec cesint_core
cdec dec 0 10f
