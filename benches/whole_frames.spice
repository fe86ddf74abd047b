* whole-circuit frames

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice
.include $ROOT/spice/ctrl_cosim.spice

* frame timing
* EN rises at 1 us between clock edges; the first frame starts two gated
* clock cycles plus one edge later, at 1.11 us
.param tstart = 1110n
.param frame = 400n
.param vsp = 0.94
.param vheld = 1.0

* decisions at 1.2 and 0.8 times the set point, 2 uA at VSP = 0.94 V
.param iset = {2.0*vsp/0.94}
.param ihi = {1.2*iset}
.param ilo = {0.8*iset}
.func tf(k) {tstart + k*frame - 45n}
.func tr(k) {tstart + k*frame + 51n}
.csparam tstart = tstart
.csparam frame = frame
.csparam vdd = vdd
.csparam ihi = ihi
.csparam ilo = ilo

* supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clock and enable
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clk 100
ven ens 0 pwl(0 0 1000n 0 1000.5n {vdd})
ren ens en 100

* set point and bias
* VSP through 1 kOhm with 1 nF of decoupling at the pin, the source that
* the datasheet allows: the 0.4 pC a frame then moves the pin 0.4 mV
vvsp vsps 0 {vsp}
rvsp vsps vsp 1k
cvsp vsp 0 1n
xbias vddb ibias 0 bias_mirror

* photodiode
* Current in uA: two frames at ihi and two at ilo, then seven frames that
* bisect the trip about the centre that those frames set, from +/-4 mV at the
* sampled difference down to 0.06 mV, then a dark frame, a 50 uA frame and an
* ilo frame right after it. The light comes on at 50 ns, once the logic
* wrapper has left its power-on state; lit from t = 0, PD starts forward
* biased and d_cosim stalls the transient.
xpd pd 0 photodiode cpd={cpd}
vabs iabs 0 pwl(0 0 50n 0 51n 2 1000n 2 1001n 0 {tf(8)} 0 {tf(8)+1n} {ihi} {tf(10)} {ihi} {tf(10)+1n} {ilo}
+ {tf(12)} {ilo} {tf(12)+1n} 0 {tf(20)} 0 {tf(20)+1n} 50 {tf(21)} 50 {tf(21)+1n} {ilo} {tf(22)} {ilo} {tf(22)+1n} 0)
vmask mask 0 pwl(0 0 {tf(12)} 0 {tf(12)+1n} 1 {tf(19)} 1 {tf(19)+1n} 0)
vcen cen 0 dc 2.0
vstep step 0 dc 0.00625
vlev lev 0 dc 0
biph pd 0 i = 1e-6*(v(iabs) + v(mask)*(v(cen) + v(step)*v(lev)))

* set-point charge
* A second setpoint, driven from the same logic output, into a held node:
* its charge a frame is the set point that the offset is measured against.
xdq vdd 0 injl injq injbq holdq driver_bbm
xspq vdd 0 pdq vsp injq injbq holdq setpoint
vheld held 0 {vheld}
vqsp held pdq 0

* set-point linearity
* three more, each from its own VSP source, on a driver of their own
xdl vdd 0 injl injlin injblin holdlin driver_bbm
vvlo vslo 0 0.3
rvlo vslo vsplo 1k
cvlo vsplo 0 1n
xsplo vdd 0 pdlo vsplo injlin injblin holdlin setpoint
vqlo held pdlo 0
vvmid vsmid 0 0.94
rvmid vsmid vspmid 1k
cvmid vspmid 0 1n
xspmid vdd 0 pdmid vspmid injlin injblin holdlin setpoint
vqmid held pdmid 0
vvhi vshi 0 1.5
rvhi vshi vsphi 1k
cvhi vsphi 0 1n
xsphi vdd 0 pdhi vsphi injlin injblin holdlin setpoint
vqhi held pdhi 0

* receiver and logic
xdut vdd 0 pd ibias vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec cesint
xlog vdd 0 clk en dec rstl sell condl s1l s2l injl cmpl clrl benl halfl ready above
+ trim0 trim1 trim2 trim3 trim4 trim5 ctrl_cosim

* output loads
cready ready 0 20f
cabove above 0 20f

.control
set num_threads=1
save v(en) v(ready) v(above) v(dec) v(xdut.rst) v(xdut.s1) v(xdut.s2) v(xdut.xcore.a) v(xdut.xcore.b) i(vqsp)
+ v(xdut.s1b) v(xdut.s2b) v(xdut.inj) v(xdut.injb)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vqlo) i(vqmid) i(vqhi) v(vsp) v(xdut.xcore.xsp_bp)
let half = vdd/2
let tcentre = tstart + 11*frame + 300e-9
let tend = tstart + 22*frame + 60e-9

* decisions, centre and step of the search
stop when time = $&tcentre
tran 0.5n $&tend
let k = 8
let dh = 0
let dl = 0
while k < 12
  let tp = tstart + k*frame + 290e-9
  meas tran apost find v(xdut.xcore.a) at=$&tp
  meas tran bpost find v(xdut.xcore.b) at=$&tp
  if k < 10
    let dh = dh + (apost - bpost)/2
  else
    let dl = dl + (apost - bpost)/2
  end
  let k = k + 1
end
let centre = ilo - (ihi - ilo)*dl/(dh - dl)
let stepua = 0.5e-3*(ihi - ilo)/(dh - dl)
echo "centre_ua = $&centre"
echo "search_step_ua = $&stepua"
alter vcen dc = $&centre
alter vstep dc = $&stepua

* bisection of the trip, frames 12 to 18, from steps of 0.5 mV: DEC is read
* 345 ns into a frame, before the light changes for the next one
let lo = -8
let hi = 8
let levs = vector(7)
let j = 0
while j < 7
  let lv = (lo + hi)/2
  let levs[j] = lv
  alter vlev dc = $&lv
  let ts = tstart + (12 + j)*frame + 345e-9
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

* start-up
let ten = -1
let tready = -1
meas tran ten when v(en)=$&half rise=1
meas tran tready when v(ready)=$&half rise=1
if tready > ten
  if ten > 0
    let startup = (tready - ten)*1e6
    echo "startup_us = $&startup"
  end
end

* window and sampling delay, frame 8
let t8 = tstart + 8*frame
let trst = -1
let ts1 = -1
let ts2 = -1
meas tran trst when v(xdut.rst)=$&half fall=1 from=$&t8
meas tran ts1 when v(xdut.s1)=$&half fall=1 from=$&t8
let t8b = t8 + 200e-9
meas tran ts2 when v(xdut.s2)=$&half fall=1 from=$&t8b
let window = 0
if ts1 > trst
  if trst > t8
    let s1_delay = (ts1 - trst)*1e9
    echo "s1_delay_ns = $&s1_delay"
  end
end
if ts2 > ts1
  if ts1 > t8
    let window = (ts2 - ts1)*1e9
  end
end

* order of S1 opening, S2 closing and INJ rising, frame 8
* S1 is open once both its gates have crossed half the supply; S2 starts to
* close, and INJ's gate to turn on, at the first gate of each to cross it,
* while S2 has closed only once both of its gates have.
let t8a = t8 + 60e-9
let s1n = -1
let s1p = -1
let s2n = -1
let s2p = -1
let injn = -1
let injp = -1
meas tran s1n when v(xdut.s1)=$&half fall=1 from=$&t8a
meas tran s1p when v(xdut.s1b)=$&half rise=1 from=$&t8a
meas tran s2n when v(xdut.s2)=$&half rise=1 from=$&t8a
meas tran s2p when v(xdut.s2b)=$&half fall=1 from=$&t8a
meas tran injn when v(xdut.inj)=$&half rise=1 from=$&t8a
meas tran injp when v(xdut.injb)=$&half fall=1 from=$&t8a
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
if s1n > t8a
  if s1p > t8a
    if s2_start > t8a
      let s2_after_s1 = (s2_start - s1_open)*1e9
      echo "s2_after_s1_ns = $&s2_after_s1"
      if inj_start > t8a
        let inj_after_s2 = (inj_start - s2_closed)*1e9
        echo "inj_after_s2_ns = $&inj_after_s2"
      end
    end
  end
end

* set-point charge, frame 8, from the reset's end to before B's hold
* meas integ lost up to 10% of the charge across the switch's edge, with the
* result depending on the time step, so the charge is read off the running
* integral of each current instead
let tqa = t8 + 55e-9
let tqb = t8 + 250e-9
let qrun = integ(i(vqsp))
let qrunlo = integ(i(vqlo))
let qrunmid = integ(i(vqmid))
let qrunhi = integ(i(vqhi))
meas tran qa find qrun at=$&tqa
meas tran qb find qrun at=$&tqb
meas tran qalo find qrunlo at=$&tqa
meas tran qblo find qrunlo at=$&tqb
meas tran qamid find qrunmid at=$&tqa
meas tran qbmid find qrunmid at=$&tqb
meas tran qahi find qrunhi at=$&tqa
meas tran qbhi find qrunhi at=$&tqb
let qsp = -(qb - qa)*1e12
let qlo = -(qblo - qalo)*1e12
let qmid = -(qbmid - qamid)*1e12
let qhi = -(qbhi - qahi)*1e12

* BP against VSP at B's hold, last search frame
* the extracted core names the set point's BP xsp_bp
let tbp = tstart + 18*frame + 274e-9
meas tran vspb find v(vsp) at=$&tbp
meas tran bpb find v(xdut.xcore.xsp_bp) at=$&tbp
let bpdrop = (vspb - bpb)*1e3
echo "bp_drop_mv = $&bpdrop"

* trim code
let tcode = tend - 5e-9
meas tran vt0 find v(trim0) at=$&tcode
meas tran vt1 find v(trim1) at=$&tcode
meas tran vt2 find v(trim2) at=$&tcode
meas tran vt3 find v(trim3) at=$&tcode
meas tran vt4 find v(trim4) at=$&tcode
meas tran vt5 find v(trim5) at=$&tcode
let code = (vt0 gt half) + 2*(vt1 gt half) + 4*(vt2 gt half) + 8*(vt3 gt half) + 16*(vt4 gt half) + 32*(vt5 gt half)
echo "trim_code = $&code"

* trim code and READY at the end of each calibration frame, for the datasheet
echo "frame time_us trim_code ready" > calibration.txt
let k = 0
while k < 9
  let tq = tstart + (k+1)*frame + 30e-9
  meas tran vt0 find v(trim0) at=$&tq
  meas tran vt1 find v(trim1) at=$&tq
  meas tran vt2 find v(trim2) at=$&tq
  meas tran vt3 find v(trim3) at=$&tq
  meas tran vt4 find v(trim4) at=$&tq
  meas tran vt5 find v(trim5) at=$&tq
  meas tran vrdy find v(ready) at=$&tq
  let ck = (vt0 gt half) + 2*(vt1 gt half) + 4*(vt2 gt half) + 8*(vt3 gt half) + 16*(vt4 gt half) + 32*(vt5 gt half)
  let rk = vrdy gt half
  let tus = (tq - ten)*1e6
  echo "$&k $&tus $&ck $&rk" >> calibration.txt
  let k = k + 1
end

* frame table for the post script
echo "qsp_pc $&qsp" > frames.txt
echo "qsp_ref 0.94 $&qmid" >> frames.txt
echo "qsp_at 0.3 $&qlo" >> frames.txt
echo "qsp_at 1.5 $&qhi" >> frames.txt
if window > 0
  echo "window_ns $&window" >> frames.txt
end
echo "frame kind iph_ua delta_v above" >> frames.txt
let k = 0
while k < 22
  let tp = tstart + k*frame + 290e-9
  let tq = tstart + (k+1)*frame + 30e-9
  meas tran apost find v(xdut.xcore.a) at=$&tp
  meas tran bpost find v(xdut.xcore.b) at=$&tp
  meas tran vab find v(above) at=$&tq
  let delta = apost - bpost
  let iph = 0
  set kind = warm
  if k > 7
    let iph = ihi
    set kind = decide_hi
  end
  if k > 9
    let iph = ilo
    set kind = decide_lo
  end
  if k > 11
    if k < 19
      let iph = centre + levs[k - 12]*stepua
      set kind = search
    end
  end
  if k > 18
    let iph = 0
    set kind = dark
  end
  if k > 19
    let iph = 50
    set kind = overload
  end
  if k > 20
    let iph = ilo
    set kind = recover_lo
  end
  echo "$&k $kind $&iph $&delta $&vab" >> frames.txt
  let k = k + 1
end
.endc
