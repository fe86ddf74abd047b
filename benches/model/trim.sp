cesint model: trim weights
* Calibration frames on the core at mid-scale code 32, at each code that
* differs from it in one bit, and at code 32 with HALF high. The model sums
* the weights of the bits from these thresholds, so a slip in the drawn
* arrays reaches its calibration as it would reach the chip's.

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint_core.spice

.include $ROOT/benches/calibration_frame.spice

.control
set num_threads=1
let ok = 1
let u = 1e-3
let p = 1
let m = 0
let pred = 0
let centre = 0
let free = 0
let jfree = 0
let sfree = 0
let sumw = 0
let sumu = 0
let wt = 0*vector(6)
let known = 0*vector(6)
let thr = 0*vector(8)
let codes = 0*vector(8)
let halfs = 0*vector(8)
let codes[0] = 32
let codes[1] = 33
let codes[2] = 34
let codes[3] = 36
let codes[4] = 40
let codes[5] = 48
let codes[6] = 31
let codes[7] = 32
let halfs[7] = 1
let tend = 100*frame
.include $ROOT/benches/calibration_start.control

* nominal binary weights of 1 mV a unit until each bit is measured
let kbit = 0
while kbit < 6
  let wt[kbit] = p*u
  let p = 2*p
  let kbit = kbit + 1
end

let k = 0
while k < 8
  let c = codes[k]
  let h = halfs[k]
.include $ROOT/benches/calibration_code.control

  * prediction from the weights so far, against mid-scale
  let pred = thr[0] - 0.5*u*h
  let free = 0
  let rest = c
  let kbit = 0
  let p = 1
  while kbit < 6
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let m = 0
    if kbit = 5
      let m = 1
    end
    let pred = pred + (bit - m)*wt[kbit]
    if abs(bit - m) > 0.5
      if known[kbit] = 0
        let free = free + 1
        let jfree = kbit
        let sfree = bit - m
      end
    end
    let kbit = kbit + 1
  end

  * span about the prediction
  if k = 0
    let centre = d0
    let mid = d0
    let w = 12e-3
    let n = 9
  else
    let centre = thr[0]
    let mid = pred
    let w = 2e-3 + 0.1*abs(pred - thr[0])
    let n = 6
    if w > 3e-3
      let n = 7
    end
  end
  let lo = mid - w
  let hi = mid + w
  let hlo = -1
  let hhi = -1
.include $ROOT/benches/calibration_bisect.control

  * A prediction that misses, as a slip in the arrays makes it, is followed
  * by one bisection over the whole range.
  let t = 0
  if hhi = -1
    let t = 1
  end
  if hlo = -1
    let t = 1
  end
  if t = 1
    echo "model trim: code $&c outside its predicted span, bisecting the whole range"
    let lo = centre - 50e-3
    let hi = centre + 50e-3
    let n = 11
    let hlo = -1
    let hhi = -1
.include $ROOT/benches/calibration_bisect.control
  end

  * threshold between the last frames on each side, on the measured A - B
  if hhi = -1
    echo "model trim: code $&c never decided high"
    let ok = 0
  else
    if hlo = -1
      echo "model trim: code $&c never decided low"
      let ok = 0
    else
      let thr[k] = (hlo + hhi)/2
    end
  end

  * the one bit not yet measured that this code flips takes the rest
  if k > 0
    if h = 0
      if free = 1
        let wt[jfree] = wt[jfree] + (thr[k] - pred)/sfree
        let known[jfree] = 1
        let sumw = 0
        let sumu = 0
        let p = 1
        let kbit = 0
        while kbit < 6
          if known[kbit] = 1
            let sumw = sumw + wt[kbit]
            let sumu = sumu + p
          end
          let p = 2*p
          let kbit = kbit + 1
        end
        let u = abs(sumw/sumu)
        let p = 1
        let kbit = 0
        while kbit < 6
          if known[kbit] = 0
            let wt[kbit] = p*u
          end
          let p = 2*p
          let kbit = kbit + 1
        end
      end
    end
  end
  let k = k + 1
end

* figures, if every code found its threshold and every frame stopped where
* it was meant to
if broken = 1
  echo "model trim: a frame did not stop where it was meant to, so its A, B and DEC are stale"
  let ok = 0
end
if ok = 1
  echo "vcm_v = $&vcm"
  let k = 0
  while k < 8
    let c = codes[k]
    let t = 1000*thr[k]
    if halfs[k] = 1
      echo "thr_c{$&c}_half_mv = $&t"
    else
      echo "thr_c{$&c}_mv = $&t"
    end
    let k = k + 1
  end
end
.endc

.end
