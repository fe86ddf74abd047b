cesint model: front-end block runs

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice
.csparam vdd = vdd

.param vsp = 0.94 vstep = 0.45
.csparam vset = vsp
.csparam vstep = vstep

* supplies, bias and set point
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibias 0 bias_mirror
vvsp vsps 0 {vsp}
rvsp vsps vsp 1k

* controls in place of the logic
* RST high from 1 to 100 ns, INJ high from 110 ns; SEL, BEN and S2 high, so
* B's hold capacitor loads COL as in the window; trim at mid-scale
vrst rsts 0 pwl(0 0 1n 0 1.2n {vdd} 100n {vdd} 100.2n 0)
rrst rsts rstl 100
vinj injs 0 pwl(0 0 110n 0 110.2n {vdd})
rinj injs injl 100
vhi his 0 {vdd}
rsel his sell 100
rben his benl 100
rs2 his s2l 100
rt5 his trim5 100
vlo los 0 0
rs1 los s1l 100
rclr los clrl 100
rcnd los condl 100
rcmp los cmpl 100
rhalf los halfl 100
rt0 los trim0 100
rt1 los trim1 100
rt2 los trim2 100
rt3 los trim3 100
rt4 los trim4 100

* lit receiver: photodiode at 2 uA from 2 ns, node floating
xpdl pdl 0 photodiode
iph pdl 0 pwl(0 0 1n 0 2n 2u)
xlit vdd 0 pdl ibias vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 decl cesint

* held receiver: photodiode, node driven through 10 Ohm at 1.0 V, the whole
* bench's held level, and stepped down by vstep at 220 ns
xpd pd 0 photodiode
vpdx pdx pdy dc 1.0 ac 1
vpdt pdy 0 pwl(0 0 220n 0 221n {-vstep})
rpdx pdx pd 10
xdut vdd 0 pd ibias vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec cesint

* sink leaf alone, its output held at 0.3 V
xbsk vddb ibsk 0 bias_mirror
xsnk vdd 0 ibsk his los los snkm his his his sink
vsnkm snkm 0 0.3

.control
set num_threads=1

* follower transfer, written for the post fit
* Each analysis starts from a reset circuit: after a transient, ngspice's dc
* sweep of this deck left PD well away from the source that drives it.
save v(pd) v(xdut.xcore.col)
dc vpdx 0 $&vdd 0.01
wrdata follower_dc.txt v(xdut.xcore.col)
destroy all

* lit soft reset; set-point charge into the held node and COL's slew
reset
save v(pdl) v(xlit.xcore.col) v(xdut.xcore.col) i(vpdx)
tran 0.5n 340n
meas tran reset_v find v(pdl) at=99n
meas tran col_reset_v find v(xlit.xcore.col) at=99n
echo "reset_v = $&reset_v"
echo "col_reset_v = $&col_reset_v"
set vreset = "$&reset_v"

* charge of the INJ edge at 110 ns, off the running integral, since meas
* integ depends on the time step across the switch's edge
let qrun = integ(i(vpdx))
meas tran qa find qrun at=104n
meas tran qb find qrun at=200n
let qsp_pc = (qb - qa)*1e12
let c_sp_pf = qsp_pc/vset
echo "vsp_v = $&vset"
echo "qsp_pc = $&qsp_pc"
echo "c_sp_pf = $&c_sp_pf"

* slew after the node steps down by vstep at 220 ns
meas tran col_hi find v(xdut.xcore.col) at=219n
meas tran col_lo find v(xdut.xcore.col) at=338n
let v20 = col_hi - 0.2*(col_hi - col_lo)
let v60 = col_hi - 0.6*(col_hi - col_lo)
meas tran t20 when v(xdut.xcore.col)=$&v20 fall=1 from=220n
meas tran t60 when v(xdut.xcore.col)=$&v60 fall=1 from=220n
let slew_v_per_us = 0.4*(col_hi - col_lo)/(t60 - t20)*1e-6
echo "col_step_v = $&col_hi $&col_lo"
echo "slew_v_per_us = $&slew_v_per_us"
destroy all

* node capacitance and follower bandwidth, 80 mV into the window
reset
let vmid = $vreset - 0.08
alter vpdx dc = $&vmid
save v(pd) v(xdut.xcore.col) i(vpdx)
ac lin 1 1meg 1meg
let c_node_pf = abs(imag(i(vpdx)))/(2*pi*1e6)*1e12
let ac_gain = mag(v(xdut.xcore.col)/v(pd))
echo "c_node_pf = $&c_node_pf"
echo "ac_gain = $&ac_gain"
destroy all
ac dec 40 100k 10g
let g = mag(v(xdut.xcore.col)/v(pd))
let g3 = g[0]/sqrt(2)
meas ac f3db when g=$&g3 fall=1
let tau_ns = 1e9/(2*pi*f3db)
echo "tau_ns = $&tau_ns"
destroy all

* sink current
reset
save i(vsnkm)
op
let i_sink_ua = abs(i(vsnkm))*1e6
echo "i_sink_ua = $&i_sink_ua"
.endc

.end
