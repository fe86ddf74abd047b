cesint follower gain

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
* soft reset for 100 ns, then both hold capacitors track COL
vrst rsts 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rrst rsts rstl 100
vhi his 0 {vdd}
rsel his sell 100
rben his benl 100
rs1 his s1l 100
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

* photodiode at 2 uA
xpd pd 0 photodiode
iph pd 0 2u

xdut vdd 0 pd ibias vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec cesint

.control
set num_threads=1
save v(pd) v(xdut.xcore.col)
tran 0.2n 320n
* slope ratio halfway through the window
meas tran pd1 find v(pd) at=190n
meas tran pd2 find v(pd) at=210n
meas tran col1 find v(xdut.xcore.col) at=190n
meas tran col2 find v(xdut.xcore.col) at=210n
meas tran reset find v(pd) at=100n
meas tran colreset find v(xdut.xcore.col) at=100n
let gain = (col2 - col1)/(pd2 - pd1)
echo "gain = $&gain"
echo "reset_v = $&reset"
echo "col_reset_v = $&colreset"
.endc

.end
