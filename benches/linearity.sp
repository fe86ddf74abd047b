cesint linear range

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice
.csparam vdd = vdd

* supplies and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibias 0 bias_mirror
vvsp vsps 0 0.94
rvsp vsps vsp 1k

* controls in place of the logic
* soft reset for 100 ns, S1 opens after it, B tracks COL through the ramp
vrst rsts 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rrst rsts rstl 100
rs1 rsts s1l 100
vhi his 0 {vdd}
rsel his sell 100
rben his benl 100
rs2 his s2l 100
rt5 his trim5 100
vlo los 0 0
rclr los clrl 100
rcnd los condl 100
rinj los injl 100
rcmp los cmpl 100
rhalf los halfl 100
rt0 los trim0 100
rt1 los trim1 100
rt2 los trim2 100
rt3 los trim3 100
rt4 los trim4 100

* photodiode at 2 uA, a slow ramp of 0.8 V
xpd pd 0 photodiode
iph pd 0 2u

xdut vdd 0 pd ibias vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec cesint

.control
set num_threads=1
save v(pd) v(xdut.xcore.col) v(xdut.s1)
tran 0.5n 900n 0 1n
let half = vdd/2
meas tran ts1 when v(xdut.s1)=$&half fall=1
echo "# iph = 2e-6" > ramp.txt
echo "# tstart = $&ts1" >> ramp.txt
linearize v(pd) v(xdut.xcore.col)
set appendwrite
set wr_singlescale
wrdata ramp.txt v(pd) v(xdut.xcore.col)
.endc

.end
