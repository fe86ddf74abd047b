comparator strobe history
* The common mode is COL's level 25 ns after a lit reset, from a front-end
* run at the same corner. At code 8, where a part with a 20 mV offset is
* trimmed, a bisection finds the threshold, and four more find the
* threshold of a strobe that follows one 400 ns earlier with +200 mV, 0,
* -200 mV or a common mode 400 mV lower on the inputs.

.include $ROOT/benches/parts.spice
.include $ROOT/benches/blocks/cmp_frontend.spice
.csparam vdd = vdd

.param vcm = 0.9 vd = 0 od = 0 hist = 0 hcm = 0 tck = 5n tsw = 1u
.param ck0 = 0 rl = 1T rs = 100k
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 b5 = 1

* supply, comparator current through VCC
VDD vdd 0 {vdd}
VCC vdd vddc 0

* CMP strobe through a driver
VCK cks 0 PULSE({ck0} {vdd} {tck} 0.2n 0.2n 49.8n 400n)
RCK cks ckin 1k
XDCK vdd 0 ckin cmp cmpb driver

* inputs: level, strobe pattern, history, then source and 0.6 pF MIM hold
VINP sp 0 {vcm + vd/2}
VINN sn 0 {vcm - vd/2}
VOP op sp PWL(0 {-od/2} 350n {-od/2} 351n {od/2} 750n {od/2} 751n {-od/2} 1150n {-od/2} 1151n {od/2})
VON on sn PWL(0 {od/2} 350n {od/2} 351n {-od/2} 750n {-od/2} 751n {od/2} 1150n {od/2} 1151n {-od/2})
VHP hp op PWL(0 {hcm + hist/2} {tsw} {hcm + hist/2} {tsw + 0.2n} 0)
VHN hn on PWL(0 {hcm - hist/2} {tsw} {hcm - hist/2} {tsw + 0.2n} 0)
RINP hp inp {rs}
RINN hn inn {rs}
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

* integration node loads for the tail current, open otherwise
RLP xp 0 {rl}
RLN xn 0 {rl}

.control
set num_threads=1
let half = vdd/2
let vcol = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let k = 0
let vdec = 0
let thr8 = 0
let hthr = vector(4)

* common mode from the front end
save v(fecol) v(ferst)
tran 0.1n 480n
meas tran trstf when v(ferst)=$&half fall=1 from=400n
let tcm = trstf + 25n
meas tran colv find v(fecol) at=$&tcm
let vcol = colv
destroy $curplot
let headroom = vdd - vcol
echo "vcm_v = $&vcol"
echo "headroom_v = $&headroom"
alterparam vcm = $&vcol

* threshold at code 8, 12 strobes
alterparam od = 0
alterparam tck = 5n
alterparam b3 = 1
alterparam b5 = 0
save v(dec)
let lo = -80m
let hi = 80m
let n = 0
while n < 12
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
let thr8 = (lo + hi)/2
let thr8_mv = 1000*thr8
echo "thr_c8_mv = $&thr8_mv"

* strobe history at code 8: the inputs step to the test level 25 ns before
* the second strobe; 0.2 ns steps give the threshold of 0.05 ns steps
alterparam tsw = 380n
alterparam rs = 1k
let k = 0
foreach case 1 2 3 4
  alterparam hist = 0
  alterparam hcm = 0
  if $case = 1
    alterparam hist = 200m
  end
  if $case = 3
    alterparam hist = -200m
  end
  if $case = 4
    alterparam hcm = -400m
  end
  let lo = thr8 - 1.5m
  let hi = thr8 + 1.5m
  let n = 0
  while n < 7
    let mid = (lo + hi)/2
    alterparam vd = $&mid
    reset
    tran 0.2n 450n
    let vdec = v(dec)[length(v(dec)) - 1]
    if vdec > half
      let hi = mid
    else
      let lo = mid
    end
    destroy $curplot
    let n = n + 1
  end
  let hthr[k] = 1000*(lo + hi)/2
  let k = k + 1
end
let hpos = hthr[0]
let hzero = hthr[1]
let hneg = hthr[2]
let hlow = hthr[3]
echo "thr_after_pos_mv = $&hpos"
echo "thr_after_zero_mv = $&hzero"
echo "thr_after_neg_mv = $&hneg"
echo "thr_after_low_cm_mv = $&hlow"
let dev = abs(hthr - hzero)
let hist_mv = vecmax(dev)
echo "history_mv = $&hist_mv"
.endc
.end
