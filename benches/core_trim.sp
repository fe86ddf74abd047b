cesint core trim thresholds
* Calibration frames on the core, the trim code and HALF driven by the
* bench. A window current sets A - B; each frame's DEC bisects the
* comparator's threshold at A - B, measured on A and B.

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint_core.spice

.include $ROOT/benches/calibration_frame.spice

.control
set num_threads=1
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
let tend = 80*frame
.include $ROOT/benches/calibration_start.control

* per code: code and HALF set in the reset, then a bisection of the window
* current over a span about the threshold that the codes so far predict
let k = 0
while k < 8
  let c = codes[k]
  let h = halfs[k]
.include $ROOT/benches/calibration_code.control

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
.include $ROOT/benches/calibration_bisect.control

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
