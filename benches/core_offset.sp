cesint offset before trim

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice

* frame timing
* frame k starts at k*400 ns; frame 0 only settles the node
.param frame = 400n
.param vsp = 0.94
.param vheld = 1.0
.func tf(k) {k*frame - 45n}
.csparam frame = frame
.csparam vdd = vdd

* supplies and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibias 0 bias_mirror
vvsp vsps 0 {vsp}
rvsp vsps vsp 1k

* decision frames in place of the logic, trim at mid-scale
* RST high in slots 7 and 0, S1 until 75 ns, S2 from 75 to 275 ns, INJ from
* 75 to 350 ns, CMP in slot 6; the drivers order S1, S2 and INJ at 75 ns
vrst rsts 0 pulse({vdd} 0 50n 0.2n 0.2n 299.8n 400n)
rrst rsts rstl 100
vs1 s1s 0 pulse({vdd} 0 75n 0.2n 0.2n 299.8n 400n)
rs1 s1s s1l 100
vs2 s2s 0 pulse(0 {vdd} 75n 0.2n 0.2n 199.8n 400n)
rs2 s2s s2l 100
vinj injs 0 pulse(0 {vdd} 75n 0.2n 0.2n 274.8n 400n)
rinj injs injl 100
vcmp cmps 0 pulse(0 {vdd} 300n 0.2n 0.2n 49.8n 400n)
rcmp cmps cmpl 100
vhi his 0 {vdd}
rsel his sell 100
rben his benl 100
rt5 his trim5 100
vlo los 0 0
rclr los clrl 100
rcnd los condl 100
rhalf los halfl 100
rt0 los trim0 100
rt1 los trim1 100
rt2 los trim2 100
rt3 los trim3 100
rt4 los trim4 100

* photodiode
* 2.4 and 1.6 uA set the centre, then three frames at the centre and seven
* that bisect the trip from +/-24 mV at the sampled difference down to
* 0.375 mV
xpd pd 0 photodiode
vabs iabs 0 pwl(0 2 {tf(1)} 2 {tf(1)+1n} 2.4 {tf(2)} 2.4 {tf(2)+1n} 1.6 {tf(3)} 1.6 {tf(3)+1n} 0)
vmask mask 0 pwl(0 0 {tf(3)} 0 {tf(3)+1n} 1)
vcen cen 0 dc 2.0
vstep step 0 dc 0.00625
vlev lev 0 dc 0
biph pd 0 i = 1e-6*(v(iabs) + v(mask)*(v(cen) + v(step)*v(lev)))

* set-point charge on a held node
xdq vdd 0 injl injq injbq holdq driver_bbm
xspq vdd 0 pdq vsp injq injbq holdq setpoint
vheld held 0 {vheld}
vqsp held pdq 0

xdut vdd 0 pd ibias vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec cesint
cdec dec 0 10f

.control
set num_threads=1
save v(dec) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.s1) v(xdut.s2) i(vqsp)
let half = vdd/2
let tcentre = 2*frame + 300e-9
let tend = 13*frame

* centre of the staircase
stop when time = $&tcentre
tran 0.5n $&tend
let k = 1
while k < 3
  let tp = k*frame + 290e-9
  meas tran apost find v(xdut.xcore.a) at=$&tp
  meas tran bpost find v(xdut.xcore.b) at=$&tp
  if k = 1
    let dh = apost - bpost
  else
    let dl = apost - bpost
  end
  let k = k + 1
end
let centre = 1.6 - 0.8*dl/(dh - dl)
echo "centre_ua = $&centre"
alter vcen dc = $&centre
let stepua = 0.5e-3*0.8/(dh - dl)
alter vstep dc = $&stepua

* bisection of the trip, frames 6 to 12, in steps of 0.5 mV: DEC is read
* 345 ns into a frame, before the light changes for the next one
let lo = -48
let hi = 48
let levs = vector(7)
let j = 0
while j < 7
  let lv = (lo + hi)/2
  let levs[j] = lv
  alter vlev dc = $&lv
  let ts = (6 + j)*frame + 345e-9
  stop when time = $&ts
  resume
  let dj = v(dec)[length(v(dec)) - 1]
  if dj > half
    let hi = lv
  else
    let lo = lv
  end
  let j = j + 1
end
resume

* window and set-point charge, frame 1
let ts1 = -1
let ts2 = -1
meas tran ts1 when v(xdut.s1)=$&half fall=1 from=400n
meas tran ts2 when v(xdut.s2)=$&half fall=1 from=600n
let window = 0
if ts2 > ts1
  if ts1 > 400e-9
    let window = (ts2 - ts1)*1e9
  end
end
* running integral, since meas integ depends on the time step across the
* switch's edge
let qrun = integ(i(vqsp))
meas tran qa find qrun at=460n
meas tran qb find qrun at=650n
let qsp = -(qb - qa)*1e12

* frame table for the post script
echo "qsp_pc $&qsp" > frames.txt
if window > 0
  echo "window_ns $&window" >> frames.txt
end
echo "frame kind iph_ua delta_v above" >> frames.txt
let k = 1
while k < 13
  let tp = k*frame + 290e-9
  let tq = k*frame + 360e-9
  meas tran apost find v(xdut.xcore.a) at=$&tp
  meas tran bpost find v(xdut.xcore.b) at=$&tp
  meas tran vdec find v(dec) at=$&tq
  let delta = apost - bpost
  if k = 1
    echo "$&k decide_hi 2.4 $&delta $&vdec" >> frames.txt
  end
  if k = 2
    echo "$&k decide_lo 1.6 $&delta $&vdec" >> frames.txt
  end
  if k > 2
    if k < 6
      echo "$&k warm $&centre $&delta $&vdec" >> frames.txt
    end
  end
  if k > 5
    let iph = centre + levs[k - 6]*stepua
    echo "$&k search $&iph $&delta $&vdec" >> frames.txt
  end
  let k = k + 1
end
.endc

.end
