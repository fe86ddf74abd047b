comparator decision time, hold, kickback and power
* Code 32. A bisection finds the threshold; then four strobes at 2.5 MHz with
* the threshold -1, +1, -1, +1 mV. The common mode follows the corner:
* 0.35 V slow, 0.9 V tt, 1.4 V fast.

.param vcm = {vdd < 1.7 ? 0.35 : (vdd < 1.9 ? 0.9 : 1.4)}
.param vd = 0 od = 0 tck = 5n
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 b5 = 1

* supply, comparator current through VCC
VDD vdd 0 {vdd}
VCC vdd vddc 0

* CMP strobe through an inverter pair
VCK ck 0 PULSE(0 {vdd} {tck} 0.2n 0.2n 49.8n 400n)
XI1P cmpb ck vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XI1N cmpb ck 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XI2P cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XI2N cmp cmpb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* PB bias: nfet mirror sinking 2.5 uA
IREF vdd nref 2.5u
XMR0 nref nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
XMR1 pb nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2

* inputs: source, 100 k, 0.6 pF MIM hold
VINP sp 0 PWL(0 {vcm + vd/2 - od/2} 350n {vcm + vd/2 - od/2} 351n {vcm + vd/2 + od/2}
+ 750n {vcm + vd/2 + od/2} 751n {vcm + vd/2 - od/2} 1150n {vcm + vd/2 - od/2} 1151n {vcm + vd/2 + od/2})
VINN sn 0 PWL(0 {vcm - vd/2 + od/2} 350n {vcm - vd/2 + od/2} 351n {vcm - vd/2 - od/2}
+ 750n {vcm - vd/2 - od/2} 751n {vcm - vd/2 + od/2} 1150n {vcm - vd/2 + od/2} 1151n {vcm - vd/2 - od/2})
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

XDUT vddc 0 inp inn cmp cmpb pb t0 t1 t2 t3 t4 t5 dec comparator
CL dec 0 5f

.control
set num_threads=1
save v(dec) v(vdd)
let lo = -80m
let hi = 80m
let mid = 0
let n = 0
let vdec = 0
let vsup = 0
* threshold at code 32, 14 strobes
while n < 14
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 0.05n 44n
  let vdec = v(dec)[length(v(dec)) - 1]
  let vsup = v(vdd)[0]
  if vdec > 0.5*vsup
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
save v(dec) v(vdd) v(cmp) v(inp) v(inn) i(vcc)
tran 0.02n 1650n
let h = 0.5*v(vdd)[0]
meas tran t2 trig v(cmp) val=$&h rise=2 targ v(dec) val=$&h td=700n rise=1
meas tran t3 trig v(cmp) val=$&h rise=3 targ v(dec) val=$&h td=1100n fall=1
meas tran t4 trig v(cmp) val=$&h rise=4 targ v(dec) val=$&h td=1500n rise=1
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
meas tran d1min min v(dec) from=360n to=700n
meas tran d1max max v(dec) from=360n to=700n
meas tran d2min min v(dec) from=760n to=1100n
meas tran d2max max v(dec) from=760n to=1100n
meas tran d3min min v(dec) from=1160n to=1500n
meas tran d3max max v(dec) from=1160n to=1500n
let vs = v(vdd)[0]
let ok1 = d1max lt 0.1*vs
let ok2 = d2min gt 0.9*vs
let ok3 = d3max lt 0.1*vs
let hold = ok1*ok2*ok3
echo "dec_hold_ok = $&hold"

* kickback on the inputs when CMP rises (strobe 2)
meas tran vp0 find v(inp) at=699n
meas tran vn0 find v(inn) at=699n
meas tran vpmax max v(inp) from=699n to=750n
meas tran vpmin min v(inp) from=699n to=750n
meas tran vnmax max v(inn) from=699n to=750n
meas tran vnmin min v(inn) from=699n to=750n
let kp = 1000*((vpmax - vp0) gt (vp0 - vpmin))*(vpmax - vp0) + 1000*((vpmax - vp0) le (vp0 - vpmin))*(vp0 - vpmin)
let kn = 1000*((vnmax - vn0) gt (vn0 - vnmin))*(vnmax - vn0) + 1000*((vnmax - vn0) le (vn0 - vnmin))*(vn0 - vnmin)
let vdiff = v(inp) - v(inn)
meas tran dmax max vdiff from=699n to=750n
meas tran dmin min vdiff from=699n to=750n
let d0 = vp0 - vn0
let kd = 1000*((dmax - d0) gt (d0 - dmin))*(dmax - d0) + 1000*((dmax - d0) le (d0 - dmin))*(d0 - dmin)
echo "kick_inp_mv = $&kp"
echo "kick_inn_mv = $&kn"
echo "kick_diff_mv = $&kd"

* power at 2.5 MHz strobing, and the bias alone
meas tran iavg avg i(vcc) from=650n to=1050n
meas tran ibias avg i(vcc) from=1200n to=1290n
let pw = 1e6*iavg*vs
let pb = 1e6*ibias*vs
echo "power_uw = $&pw"
echo "bias_power_uw = $&pb"
.endc
.end
