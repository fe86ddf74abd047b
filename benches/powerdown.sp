cesint power-down current

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice
.include $ROOT/spice/ctrl_gates_wrap.spice
.csparam vdd = vdd

* two receivers held off with the clock running, one dark and one lit
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clk 100
ven ens 0 0
ren ens en 100
vvsp vsps 0 0.94
rvsp vsps vsp 1k
vddb vddb 0 {vdd}

* dark
vddd vddd 0 {vdd}
xbiasd vddb ibiasd 0 bias_mirror
vibd ibiasd ibd 0
xpdd pdd 0 photodiode
xdutd vddd 0 pdd ibd vsp rstd clrd seld condd bend s1d s2d injd cmpd halfd
+ td0 td1 td2 td3 td4 td5 decd cesint
xlogd vddd 0 clk en decd rstd seld condd s1d s2d injd cmpd clrd bend halfd readyd aboved
+ td0 td1 td2 td3 td4 td5 ctrl_gates

* lit at 2 uA
vddl vddl 0 {vdd}
xbiasl vddb ibiasl 0 bias_mirror
vibl ibiasl ibl 0
xpdl pdl 0 photodiode
iphl pdl 0 2u
xdutl vddl 0 pdl ibl vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ tl0 tl1 tl2 tl3 tl4 tl5 decl cesint
xlogl vddl 0 clk en decl rstl sell condl s1l s2l injl cmpl clrl benl halfl readyl abovel
+ tl0 tl1 tl2 tl3 tl4 tl5 ctrl_gates

.control
set num_threads=1
save i(vddd) i(vibd) i(vddl) i(vibl)
tran 0.5n 1.5u
* average over the last microsecond
meas tran qd integ i(vddd) from=0.5u to=1.5u
meas tran qbd integ i(vibd) from=0.5u to=1.5u
meas tran ql integ i(vddl) from=0.5u to=1.5u
meas tran qbl integ i(vibl) from=0.5u to=1.5u
let dark = (qbd - qd)/1u*1e6
let lit = (qbl - ql)/1u*1e6
let worst = dark
if lit > dark
  let worst = lit
end
echo "dark_ua = $&dark"
echo "lit_ua = $&lit"
echo "current_ua = $&worst"
.endc

.end
