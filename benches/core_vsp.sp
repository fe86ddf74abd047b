cesint A against the set-point step

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice

* frame timing
* Receivers alike but for VSP (0 and 1.5 V) run the same frames. Frames 0
* and 1 settle with INJ held low; in frame 2 S1 opens, S2 closes and INJ
* rises on one edge at 75 ns, so the drivers alone set their order. The step
* that INJ puts on COL reaches A after its hold too, through about 2.2 fF
* of wiring to COL and B in the extracted core, which is a gain error
* common to the set point and the photocurrent. A second pair, whose INJ
* rises 25 ns after S1 opens, carries that part alone, so that A's hold
* against the step is judged apart from it.
.param frame = 400n
.param tinj = {2*frame + 75n}
.csparam frame = frame
.csparam vdd = vdd

* supplies and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias0 vddb ibias0 0 bias_mirror
xbias1 vddb ibias1 0 bias_mirror
xbias2 vddb ibias2 0 bias_mirror
xbias3 vddb ibias3 0 bias_mirror

* set points through 1 kOhm, 1 nF at each pin
vvsp0 vsps0 0 0
rvsp0 vsps0 vsp0 1k
cvsp0 vsp0 0 1n
vvsp1 vsps1 0 1.5
rvsp1 vsps1 vsp1 1k
cvsp1 vsp1 0 1n
vvsp2 vsps2 0 1.5
rvsp2 vsps2 vsp2 1k
cvsp2 vsp2 0 1n
vvsp3 vsps3 0 0
rvsp3 vsps3 vsp3 1k
cvsp3 vsp3 0 1n

* frame controls in place of the logic, trim at mid-scale
* RST high in slots 7 and 0, S1 until 75 ns, S2 from 75 to 275 ns, CMP in
* slot 6; INJ from 75 to 350 ns in frame 2 only
vrst rsts 0 pulse({vdd} 0 50n 0.2n 0.2n 299.8n 400n)
rrst rsts rstl 100
vs1 s1s 0 pulse({vdd} 0 75n 0.2n 0.2n 299.8n 400n)
rs1 s1s s1l 100
vs2 s2s 0 pulse(0 {vdd} 75n 0.2n 0.2n 199.8n 400n)
rs2 s2s s2l 100
vinj injs 0 pwl(0 0 {tinj} 0 {tinj+0.2n} {vdd} {tinj+275n} {vdd} {tinj+275.2n} 0)
rinj injs injl 100
vinjlate injlates 0 pwl(0 0 {tinj+25n} 0 {tinj+25.2n} {vdd} {tinj+275n} {vdd} {tinj+275.2n} 0)
rinjlate injlates injlatel 100
vcmp cmps 0 pulse(0 {vdd} 300n 0.2n 0.2n 49.8n 400n)
rcmp cmps cmpl 100
vhi his 0 {vdd}
rsel his sell 100
rben his benl 100
rt5 his trim5 100
vlo los 0 0
rclr los clrl 100
rcnd los condl 100
rt0 los trim0 100
rt1 los trim1 100
rt2 los trim2 100
rt3 los trim3 100
rt4 los trim4 100
rhalf los halfl 100

* photodiodes at 2 uA
xpd3 pd3 0 photodiode
ipd3 pd3 0 2u
xpd0 pd0 0 photodiode
ipd0 pd0 0 2u
xpd1 pd1 0 photodiode
ipd1 pd1 0 2u
xpd2 pd2 0 photodiode
ipd2 pd2 0 2u

* receivers
xdut0 vdd 0 pd0 ibias0 vsp0 rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec0 cesint
xdut1 vdd 0 pd1 ibias1 vsp1 rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec1 cesint
xdut2 vdd 0 pd2 ibias2 vsp2 rstl clrl sell condl benl s1l s2l injlatel cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec2 cesint
xdut3 vdd 0 pd3 ibias3 vsp3 rstl clrl sell condl benl s1l s2l injlatel cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec3 cesint
cdec0 dec0 0 10f
cdec3 dec3 0 10f
cdec1 dec1 0 10f
cdec2 dec2 0 10f

.control
set num_threads=1
save v(xdut0.xcore.a) v(xdut1.xcore.a) v(xdut2.xcore.a) v(xdut3.xcore.a) v(xdut1.s1) v(xdut1.s1b) v(xdut1.s2) v(xdut1.s2b)
+ v(xdut1.inj) v(xdut1.injb) v(xdut1.hold)
let half = vdd/2
let tend = 3*frame
tran 0.5n $&tend

* A held, frame 2: VSP = 1.5 V against 0 V, less the same with the late step
let ta = 2*frame + 270e-9
meas tran a0 find v(xdut0.xcore.a) at=$&ta
meas tran a1 find v(xdut1.xcore.a) at=$&ta
meas tran a2 find v(xdut2.xcore.a) at=$&ta
meas tran a3 find v(xdut3.xcore.a) at=$&ta
let amv = abs((a1 - a0) - (a2 - a3))*1e3
let athrough = abs(a2 - a3)*1e3
let atotal = abs(a1 - a0)*1e3
echo "a_vsp_mv = $&amv"
echo "a_feedthrough_mv = $&athrough"
echo "a_total_mv = $&atotal"

* edge order at the falling edge of frame 2: a TG is open once both of its
* gates have passed mid-rail, and closed once either has
let t2 = 2*frame
let ts1 = -1
let ts1b = -1
let ts2 = -1
let ts2b = -1
let tinjr = -1
let tinjbf = -1
let tholdf = -1
meas tran ts1 when v(xdut1.s1)=$&half fall=1 from=$&t2
meas tran ts1b when v(xdut1.s1b)=$&half rise=1 from=$&t2
meas tran ts2 when v(xdut1.s2)=$&half rise=1 from=$&t2
meas tran ts2b when v(xdut1.s2b)=$&half fall=1 from=$&t2
meas tran tinjr when v(xdut1.inj)=$&half rise=1 from=$&t2
meas tran tinjbf when v(xdut1.injb)=$&half fall=1 from=$&t2
meas tran tholdf when v(xdut1.hold)=$&half fall=1 from=$&t2
let found = (ts1 gt t2)*(ts1b gt t2)*(ts2 gt t2)*(ts2b gt t2)*(tinjr gt t2)*(tinjbf gt t2)*(tholdf gt t2)
if found gt 0
  let s1open = ts1
  if ts1b gt ts1
    let s1open = ts1b
  end
  let s2close = ts2
  if ts2b lt ts2
    let s2close = ts2b
  end
  let injclose = tinjr
  if tinjbf lt tinjr
    let injclose = tinjbf
  end
  let s2_after_s1 = (s2close - s1open)*1e9
  let inj_after_s2 = (injclose - s2close)*1e9
  let inj_after_s1 = (injclose - s1open)*1e9
  let hold_to_gate = (injclose - tholdf)*1e9
  let hold_after_s1 = (tholdf - s1open)*1e9
  echo "s2_after_s1_ns = $&s2_after_s1"
  echo "inj_after_s2_ns = $&inj_after_s2"
  echo "inj_after_s1_ns = $&inj_after_s1"
  echo "hold_to_gate_ns = $&hold_to_gate"
  echo "hold_after_s1_ns = $&hold_after_s1"
end
.endc

.end
