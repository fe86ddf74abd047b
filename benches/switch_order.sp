cesint switch order

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice
.csparam vdd = vdd

* supplies, bias and set point
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibias 0 bias_mirror
vvsp vsps 0 0.94
rvsp vsps vsp 1k

* controls in place of the logic
* One decision frame at 2 uA: RST high until 50 ns; S1 opens, S2 closes and
* INJ rises on one edge at 75 ns, as the logic drives them; S2 opens at
* 275 ns and INJ falls at 350 ns. Edges of 0.2 ns through 100 ohm.
vrst rsts 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rrst rsts rstl 100
vs1 s1s 0 pwl(0 {vdd} 75n {vdd} 75.2n 0)
rs1 s1s s1l 100
vs2 s2s 0 pwl(0 0 75n 0 75.2n {vdd} 275n {vdd} 275.2n 0)
rs2 s2s s2l 100
vinj injs 0 pwl(0 0 75n 0 75.2n {vdd} 350n {vdd} 350.2n 0)
rinj injs injl 100
vhi his 0 {vdd}
rsel his sell 100
rben his benl 100
rt5 his trim5 100
vlo los 0 0
rclr los clrl 100
rcnd los condl 100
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
save v(xdut.s1) v(xdut.s1b) v(xdut.s2) v(xdut.s2b) v(xdut.inj) v(xdut.injb)
tran 0.05n 290n 60n
let half = vdd/2

* gate crossings of half the supply
let s1n = -1
let s1p = -1
let s2n = -1
let s2p = -1
let injn = -1
let injp = -1
let s1o = -1
let s2o = -1
meas tran s1n when v(xdut.s1)=$&half fall=1
meas tran s1p when v(xdut.s1b)=$&half rise=1
meas tran s2n when v(xdut.s2)=$&half rise=1
meas tran s2p when v(xdut.s2b)=$&half fall=1
meas tran injn when v(xdut.inj)=$&half rise=1
meas tran injp when v(xdut.injb)=$&half fall=1
meas tran s2o when v(xdut.s2)=$&half fall=1

* S1 is open once both its gates have crossed; S2 starts to close, and
* INJ's gate to turn on, at the first gate of each to cross, while S2 has
* closed only once both of its gates have
let s1_open = s1n
if s1p > s1n
  let s1_open = s1p
end
let s2_start = s2n
let s2_closed = s2p
if s2p < s2n
  let s2_start = s2p
  let s2_closed = s2n
end
let inj_start = injn
if injp < injn
  let inj_start = injp
end
if s1n > 0
  if s1p > 0
    if s2_start > 0
      let s2_after_s1 = (s2_start - s1_open)*1e9
      echo "s2_after_s1_ns = $&s2_after_s1"
      if inj_start > 0
        let inj_after_s2 = (inj_start - s2_closed)*1e9
        echo "inj_after_s2_ns = $&inj_after_s2"
      end
      if s2o > s2_closed
        let window = (s2o - s1n)*1e9
        echo "window_ns = $&window"
      end
    end
  end
end
.endc

.end
