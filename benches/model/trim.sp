cesint model: comparator threshold about mid-scale
* Bisection of INP - INN at codes 31, 32 and 33, one CMP strobe a step, at
* COL's level 25 ns after a lit reset from a front-end run at the corner.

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
foreach code 31 32 33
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
  * bisection over +/-20 mV, 12 strobes
  let lo = -20m
  let hi = 20m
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
  let t = 1000*(lo + hi)/2
  * a threshold at either end of the search is no threshold
  if abs(t) < 19.9
    echo "thr_c{$code}_mv = $&t"
  end
end
.endc
.end
