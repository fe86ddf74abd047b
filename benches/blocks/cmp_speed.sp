comparator decision time, hold, tail headroom and power
* The common mode is COL's level 25 ns after a lit reset, from a front-end
* run at the same corner. The tail current at that common mode, with CMP
* held high and the integration nodes loaded, is compared with its current
* at a 0.3 V common mode. At code 32 a bisection finds the threshold, and
* four strobes at 2.5 MHz with the threshold -1, +1, -1, +1 mV give the
* decision time and the hold through each reset.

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
let itail = 0
let ifull = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let k = 0
let vdec = 0
let thr = 0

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

* tail current at the common mode and at 0.3 V, CMP high
alterparam ck0 = $&vdd
alterparam rl = 1k
reset
op
let itail = (v(xp) + v(xn))/1k
destroy $curplot
alterparam vcm = 0.3
reset
op
let ifull = (v(xp) + v(xn))/1k
destroy $curplot
let ratio = itail/ifull
let itail_ua = 1e6*itail
let ifull_ua = 1e6*ifull
echo "tail_ua = $&itail_ua"
echo "tail_full_ua = $&ifull_ua"
echo "tail_ratio = $&ratio"
alterparam vcm = $&vcol
alterparam ck0 = 0
alterparam rl = 1T

* threshold at code 32, 14 strobes
save v(dec)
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
let thr = (lo + hi)/2
let thr_mv = 1000*thr
echo "thr_c32_mv = $&thr_mv"

* four strobes at 2.5 MHz, 1 mV either side of the threshold
alterparam vd = $&thr
alterparam od = 1m
alterparam tck = 300n
reset
save v(dec) v(cmp) v(inp) v(inn) i(vcc)
tran 0.02n 1650n
meas tran t2 trig v(cmp) val=$&half rise=2 targ v(dec) val=$&half td=700n rise=1
meas tran t3 trig v(cmp) val=$&half rise=3 targ v(dec) val=$&half td=1100n fall=1
meas tran t4 trig v(cmp) val=$&half rise=4 targ v(dec) val=$&half td=1500n rise=1
let tdec = t2
if t3 > tdec
  let tdec = t3
end
if t4 > tdec
  let tdec = t4
end
let tdec = 1e9*tdec
echo "tdec_ns = $&tdec"

* DEC after each strobe, and held through each reset
meas tran d1max max v(dec) from=360n to=700n
meas tran d2min min v(dec) from=760n to=1100n
meas tran d3max max v(dec) from=1160n to=1500n
let ok1 = d1max lt 0.1*vdd
let ok2 = d2min gt 0.9*vdd
let ok3 = d3max lt 0.1*vdd
let hold = ok1*ok2*ok3
echo "dec_hold_ok = $&hold"

* kickback on the inputs when CMP rises (strobe 2)
meas tran vp0 find v(inp) at=699n
meas tran vn0 find v(inn) at=699n
meas tran vpmax max v(inp) from=699n to=750n
meas tran vpmin min v(inp) from=699n to=750n
let kp = 1000*((vpmax - vp0) gt (vp0 - vpmin))*(vpmax - vp0) + 1000*((vpmax - vp0) le (vp0 - vpmin))*(vp0 - vpmin)
let vdiff = v(inp) - v(inn)
meas tran dmax max vdiff from=699n to=750n
meas tran dmin min vdiff from=699n to=750n
let d0 = vp0 - vn0
let kd = 1000*((dmax - d0) gt (d0 - dmin))*(dmax - d0) + 1000*((dmax - d0) le (d0 - dmin))*(d0 - dmin)
echo "kick_inp_mv = $&kp"
echo "kick_diff_mv = $&kd"

* power at 2.5 MHz strobing, and the bias alone
meas tran iavg avg i(vcc) from=650n to=1050n
meas tran ibias avg i(vcc) from=1200n to=1290n
let pw = 1e6*iavg*vdd
let pb = 1e6*ibias*vdd
echo "power_uw = $&pw"
echo "bias_power_uw = $&pb"
destroy $curplot
.endc
.end
