cesint active power

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice
.include $ROOT/spice/ctrl_gates_wrap.spice

* frame timing: EN rises at 200 ns, and the first frame starts 110 ns later
.param tstart = 310n
.param frame = 400n
.csparam tstart = tstart
.csparam frame = frame
.csparam vdd = vdd

* supplies
* the IP's VDD carries the receiver and the logic; IBIAS is counted apart
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibiass 0 bias_mirror
vib ibiass ibias 0

* clock, enable and set point
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clk 100
ven ens 0 pwl(0 0 200n 0 200.5n {vdd})
ren ens en 100
vvsp vsps 0 0.94
rvsp vsps vsp 1k

* photodiode at 2 uA
xpd pd 0 photodiode
iph pd 0 2u

xdut vdd 0 pd ibias vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec cesint
xlog vdd 0 clk en dec rstl sell condl s1l s2l injl cmpl clrl benl halfl ready above
+ trim0 trim1 trim2 trim3 trim4 trim5 ctrl_gates
cready ready 0 20f
cabove above 0 20f

.control
set num_threads=1
save i(vdd) i(vib) v(ready)
let tend = tstart + 10*frame
* steps up to 2 ns between the clock edges
tran 0.5n $&tend 0 2n
* two normal frames after calibration
let ta = tstart + 8*frame
meas tran qvdd integ i(vdd) from=$&ta to=$&tend
meas tran qib integ i(vib) from=$&ta to=$&tend
let active = vdd*(qib - qvdd)/(tend - ta)*1e6
echo "active_uw = $&active"
.endc

.end
