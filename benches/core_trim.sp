cesint core trim thresholds
* Calibration frames on the core, the trim code and HALF driven by the
* bench. A window current sets A - B; each frame's DEC bisects the
* comparator's threshold at A - B, measured on A and B.

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint_core.spice

.param frame = 400n
.csparam frame = frame
.csparam vdd = vdd

* supplies and bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibias 0 bias_mirror
vvsp vsps 0 0.94
rvsp vsps vsp 1k

* calibration frame: RST and COND in slots 7 and 0, S1 open at 75 ns, S2
* closed from just after S1 opens to 275 ns, CMP in slot 6, INJ off
vrst rsts 0 pulse({vdd} 0 50n 0.2n 0.2n 299.8n 400n)
rrst rsts rstl 100
rcnd rsts condl 100
vs1 s1s 0 pulse({vdd} 0 75n 0.2n 0.2n 299.8n 400n)
rs1 s1s s1l 100
vs2 s2s 0 pulse(0 {vdd} 75.5n 0.2n 0.2n 199.3n 400n)
rs2 s2s s2l 100
vcmp cmps 0 pulse(0 {vdd} 300n 0.2n 0.2n 49.8n 400n)
rcmp cmps cmpl 100
vhi his 0 {vdd}
vlo los 0 0
rsel his sell 100
rben his benl 100
rclr los clrl 100
rinj los injl 100
vhalf halfs 0 0
rhalf halfs halfl 100

* switch drivers, as in the top level
xdrst vdd 0 rstl rst rstb driver
xdclr vdd 0 clrl clr clrb driver
xdsel vdd 0 sell sel selb driver
xdcnd vdd 0 condl cond condb driver
xdben vdd 0 benl ben benb driver
xdinj vdd 0 injl inj injb hold driver_bbm
xdcmp vdd 0 cmpl cmp cmpb driver
xds1 vdd 0 s1l s1 s1b driver
xds2 vdd 0 s2l s2 s2b driver
xdhalf vdd 0 halfl half halfb driver

* trim code
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 {vdd}
rt0 t0s trim0 100
rt1 t1s trim1 100
rt2 t2s trim2 100
rt3 t3s trim3 100
rt4 t4s trim4 100
rt5 t5s trim5 100

* photodiode: dark in the window but for the bench's current, which sets A - B
xpd pd 0 photodiode
vwin win 0 pulse(0 1 50.5n 0.2n 0.2n 299n 400n)
vlev lev 0 dc 0
biph pd 0 i = 1e-6*v(lev)*v(win)

xdut vdd 0 pd ibias vsp rst clr sel cond condb ben benb s1 s1b s2 s2b inj injb hold
+ half cmp cmpb trim0 trim1 trim2 trim3 trim4 trim5 dec cesint_core
cdec dec 0 10f

* At the default reltol of 1e-3 a bisected threshold moved by up to 0.1 mV
* with the path that reached it, as much as HALF's margin; 1e-4 holds a
* repeated code within 0.02 mV and doubles the run time.
.options reltol=1e-4

.control
set num_threads=1
save v(dec) v(xdut.a) v(xdut.b)
let half = vdd/2
let f = 0
let ts = 0
let ta = 0
let tq = 0
let dab = 0
let vdec = 0
let d0 = 0
let d1 = 0
let slope = 0
let lv = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let c = 0
let bit = 0
let rest = 0
let kbit = 0
let w = 0
let k = 0
let hlo = 0
let hhi = 0
let t = 0
let tnow = 0
let broken = 0
let thr = 0*vector(8)
let codes = 0*vector(8)
let halfs = 0*vector(8)
let codes[0] = 32
let codes[1] = 33
let codes[2] = 31
let codes[3] = 16
let codes[4] = 48
let codes[5] = 0
let codes[6] = 63
let codes[7] = 32
let halfs[7] = 1

* frames 0 and 1 settle the bias and the node, frames 2 and 3 give A - B
* per microampere of window current
let tend = 80*frame
let ts = 2*frame + 360n
stop when time > $&ts
tran 0.5n $&tend
let f = 2
let ta = f*frame + 290n
meas tran va find v(xdut.a) at=$&ta
meas tran vb find v(xdut.b) at=$&ta
let d0 = va - vb
let lv = 0.5
alter vlev dc = $&lv
let f = 3
let ts = f*frame + 360n
delete all
stop when time > $&ts
resume
let tnow = time[length(time) - 1]
if tnow > ts + 1n
  let broken = 1
end
let ta = f*frame + 290n
meas tran va find v(xdut.a) at=$&ta
meas tran vb find v(xdut.b) at=$&ta
let d1 = va - vb
let slope = (d1 - d0)/0.5
let t = slope*1000
echo "mv_per_ua = $&t"

* per code: code and HALF set in the reset, then a bisection of the window
* current over a span about the threshold that the codes so far predict
let k = 0
while k < 8
  let c = codes[k]
  let rest = c
  let kbit = 0
  while kbit < 6
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let t = bit*vdd
    if kbit = 0
      alter vt0 dc = $&t
    end
    if kbit = 1
      alter vt1 dc = $&t
    end
    if kbit = 2
      alter vt2 dc = $&t
    end
    if kbit = 3
      alter vt3 dc = $&t
    end
    if kbit = 4
      alter vt4 dc = $&t
    end
    if kbit = 5
      alter vt5 dc = $&t
    end
    let kbit = kbit + 1
  end
  let t = halfs[k]*vdd
  alter vhalf dc = $&t

  * span about the prediction
  if k = 0
    let mid = d0
    let w = 12e-3
    let n = 9
  else
    let mid = thr[0] + (c - 32)*1e-3
    let w = 4e-3
    let n = 7
    if k > 2
      let mid = thr[0] + (c - 32)*(thr[1] - thr[2])/2
      let w = 4e-3 + 0.25*abs(c - 32)*abs(thr[1] - thr[2])/2
      let n = 9
    end
    if k = 7
      let mid = thr[0]
      let w = 4e-3
      let n = 7
    end
  end
  let lo = mid - w
  let hi = mid + w
  let hlo = -1
  let hhi = -1
  while n > 0
    let mid = (lo + hi)/2
    let lv = 0.5*(mid - d0)/(d1 - d0)
    alter vlev dc = $&lv
    let f = f + 1
    let ta = f*frame + 290n
    let tq = f*frame + 345n
    let ts = f*frame + 360n
    delete all
    stop when time > $&ts
    resume
    let tnow = time[length(time) - 1]
    if tnow > ts + 1n
      let broken = 1
    end
    meas tran va find v(xdut.a) at=$&ta
    meas tran vb find v(xdut.b) at=$&ta
    meas tran vdec find v(dec) at=$&tq
    let dab = va - vb
    if vdec > half
      let hi = mid
      let hhi = dab
    else
      let lo = mid
      let hlo = dab
    end
    let n = n - 1
  end

  * threshold between the last frames on each side, on the measured A - B
  if hhi = -1
    echo "core_trim: code $&c never decided high within its span"
    let thr[k] = 1
  else
    if hlo = -1
      echo "core_trim: code $&c never decided low within its span"
      let thr[k] = 1
    else
      let thr[k] = (hlo + hhi)/2
    end
  end
  let t = 1000*thr[k]
  if halfs[k] = 1
    echo "thr_c{$&c}_half_mv = $&t"
  else
    echo "thr_c{$&c}_mv = $&t"
  end
  let k = k + 1
end

* figures, if every code found its threshold and every frame stopped where
* it was meant to
let ok = 1
if broken = 1
  echo "core_trim: a frame ran past its stop, so its A, B and DEC are stale"
  let ok = 0
end
let k = 0
while k < 8
  if thr[k] = 1
    let ok = 0
  end
  let k = k + 1
end
if ok = 1
  let offset = 1000*(thr[2] + thr[0])/2
  let smid = 1000*(thr[1] - thr[2])/2
  let scarry = 1000*(thr[0] - thr[2])
  let slo = 1000*(thr[3] - thr[5])/16
  let shi = 1000*(thr[6] - thr[4])/15
  let rneg = offset - 1000*thr[5]
  let rpos = 1000*thr[6] - offset
  let hshift = 1000*(thr[7] - thr[0])
  let hsteps = hshift/smid
  echo "offset_mv = $&offset"
  echo "step_mid_mv = $&smid"
  echo "step_carry_mv = $&scarry"
  echo "step_low_mv = $&slo"
  echo "step_high_mv = $&shi"
  echo "range_neg_mv = $&rneg"
  echo "range_pos_mv = $&rpos"
  echo "half_shift_mv = $&hshift"
  echo "half_shift_steps = $&hsteps"
end
.endc

.end
