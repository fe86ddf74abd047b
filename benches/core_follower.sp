cesint_core follower gain

.include $ROOT/benches/parts.spice
.csparam vdd = vdd

* supplies and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibias 0 bias_mirror
vvsp vsps 0 0.94
rvsp vsps vsp 1k

* controls as the drivers leave them: soft reset for 100 ns, select and
* bias on, both hold capacitors tracking COL, set point and strobe off
vrst rsts 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rrst rsts rst 100
vhi his 0 {vdd}
vlo los 0 0
rsel his sel 100
rben his ben 100
rbenb los benb 100
rcnd los cond 100
rcndb his condb 100
rclr los clr 100
rs1 his s1 100
rs1b los s1b 100
rs2 his s2 100
rs2b los s2b 100
rinj los inj 100
rinjb his injb 100
rhold his hold 100
rcmp los cmp 100
rcmpb his cmpb 100
rt0 los trim0 100
rt1 los trim1 100
rt2 los trim2 100
rt3 los trim3 100
rt4 los trim4 100
rt5 his trim5 100

* photodiode at 2 uA, DEC into a logic input
xpd pd 0 photodiode
iph pd 0 2u
cdec dec 0 2f

xdut vdd 0 pd ibias vsp rst clr sel cond condb ben benb s1 s1b s2 s2b inj injb hold
+ los cmp cmpb trim0 trim1 trim2 trim3 trim4 trim5 dec cesint_core

.control
set num_threads=1
save v(pd) v(xdut.col)
tran 0.2n 320n
* slope ratio halfway through the window
meas tran pd1 find v(pd) at=190n
meas tran pd2 find v(pd) at=210n
meas tran col1 find v(xdut.col) at=190n
meas tran col2 find v(xdut.col) at=210n
meas tran reset find v(pd) at=100n
let gain = (col2 - col1)/(pd2 - pd1)
echo "gain = $&gain"
echo "reset_v = $&reset"
.endc

.end
