comparator threshold against trim code
* Bisection of INP - INN at each code, one CMP strobe a step. The common
* mode is COL's level 25 ns after a lit reset, from a front-end run at the
* same corner.

.include $ROOT/benches/parts.spice
.include $ROOT/benches/blocks/cmp_frontend.spice
.csparam vdd = vdd

.param vcm = 0.9 vd = 0 cwire = 95f
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 b5 = 1

* supply, comparator current through VCC
VDD vdd 0 {vdd}
VCC vdd vddc 0

* CMP strobe through a driver
VCK cks 0 PULSE(0 {vdd} 5n 0.2n 0.2n 40n 400n)
RCK cks ckin 1k
XDCK vdd 0 ckin cmp cmpb driver

* inputs: source, 100 k, 0.6 pF MIM hold
VINP sp 0 {vcm + vd/2}
VINN sn 0 {vcm - vd/2}
RINP sp inp 100k
RINN sn inn 100k
XCHP inp 0 sky130_fd_pr__cap_mim_m3_1 W=17.1 L=17.1 MF=1
XCHN inn 0 sky130_fd_pr__cap_mim_m3_1 W=17.1 L=17.1 MF=1

* trim code
VT0 t0s 0 {b0*vdd}
VT1 t1s 0 {b1*vdd}
VT2 t2s 0 {b2*vdd}
VT3 t3s 0 {b3*vdd}
VT4 t4s 0 {b4*vdd}
VT5 t5s 0 {b5*vdd}
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k

* comparator and its trim arrays, PB from the front end's sink
XDUT vddc 0 inp inn cmpb pb xp xn dec comparator
XTRP vddc 0 xp 0 t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 trim_array
XTRN vddc 0 xn 0 tb0 tb1 tb2 tb3 tb4 tb5 td0 td1 td2 td3 td4 td5 trim_array
CL dec 0 5f

* wiring on XP and XN, which the leaf schematics lack: an estimate from the
* extracted core (see the core trim bench)
CWP xp 0 {cwire}
CWN xn 0 {cwire}

.control
set num_threads=1
let half = vdd/2
let vcol = 0
let tcm = 0
let thr = vector(7)
let k = 0
let c = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let t = 0
let vdec = 0

* common mode from the front end
save v(fecol) v(ferst)
tran 0.1n 480n
meas tran trstf when v(ferst)=$&half fall=1 from=400n
let tcm = trstf + 25n
meas tran colv find v(fecol) at=$&tcm
let vcol = colv
echo "vcm_v = $&vcol"
destroy $curplot
alterparam vcm = $&vcol

save v(dec)
foreach code 0 16 31 32 33 48 63
  * code bits
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit4 = floor(c/16) - 2*floor(c/32)
  let bit5 = floor(c/32)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  * bisection, 14 strobes
  let lo = -80m
  let hi = 80m
  let n = 0
  while n < 14
    let mid = (lo + hi)/2
    alterparam vd = $&mid
    reset
    tran 0.05n 44n
    let vdec = v(dec)[length(v(dec)) - 1]
    if vdec > half
      let hi = mid
    else
      let lo = mid
    end
    destroy $curplot
    let n = n + 1
  end
  let thr[k] = (lo + hi)/2
  let codes[k] = c
  let t = 1000*thr[k]
  echo "thr_c{$code}_mv = $&t"
  let k = k + 1
end
* common mode: thresholds at codes 16, 32 and 48, 50 mV below and 120 mV
* above the calibration common mode
let cms = vector(3)
let cms[1] = -50m
let cms[2] = 120m
let thrcm = vector(9)
let j = 0
foreach code 16 32 48
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit4 = floor(c/16) - 2*floor(c/32)
  let bit5 = floor(c/32)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  let m = 1
  while m < 3
    let cm = vcol + cms[m]
    alterparam vcm = $&cm
    let lo = -80m
    let hi = 80m
    let n = 0
    while n < 14
      let mid = (lo + hi)/2
      alterparam vd = $&mid
      reset
      tran 0.05n 44n
      let vdec = v(dec)[length(v(dec)) - 1]
      if vdec > half
        let hi = mid
      else
        let lo = mid
      end
      destroy $curplot
      let n = n + 1
    end
    let thrcm[j] = (lo + hi)/2
    let j = j + 1
    let m = m + 1
  end
end
alterparam vcm = $&vcol

* worst movement of the threshold over the span, against the calibration
* common mode, in mV/mV
let cmslope = 0
let j = 0
foreach ref 1 3 5
  let r = $ref
  let m = 1
  while m < 3
    let sl = abs(thrcm[j] - thr[r])/abs(cms[m])
    if sl > cmslope
      let cmslope = sl
    end
    let j = j + 1
    let m = m + 1
  end
end
echo "cm_slope_mv_per_mv = $&cmslope"

* thresholds at codes 0 16 31 32 33 48 63
let offset = 1000*(thr[2] + thr[3])/2
let step = 1000*(thr[6] - thr[0])/63
let s_lo = 1000*(thr[1] - thr[0])/16
let s_mid = 1000*(thr[4] - thr[2])/2
let s_hi = 1000*(thr[6] - thr[5])/15
let s_msb = 1000*(thr[3] - thr[2])
let rneg = offset - 1000*thr[0]
let rpos = 1000*thr[6] - offset
echo "offset_mv = $&offset"
echo "step_mv = $&step"
echo "step_low_mv = $&s_lo"
echo "step_mid_mv = $&s_mid"
echo "step_high_mv = $&s_hi"
echo "step_msb_mv = $&s_msb"
echo "range_neg_mv = $&rneg"
echo "range_pos_mv = $&rpos"
.endc
.end
