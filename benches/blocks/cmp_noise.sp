comparator input-referred noise, an estimate
* ngspice has no periodic noise and its devices are silent in transient, so
* this is an estimate. A strobe first gives the integration time T: CMP rising
* to the output common mode up 0.1 V, where the cross-coupled pair takes over.
* Then CMP is held high, the integration nodes are held near 20 mV by
* noiseless loads, and .noise gives the input-referred density S(f). The
* integrator's response over T is sinc(pi f T), so
*   sigma^2 = integral of S(f) sinc^2(pi f T) df, which is S/(2T) for white S.
* The common mode is COL's level 25 ns after a lit reset, from a front-end
* run at the same corner.

.include $ROOT/benches/parts.spice
.include $ROOT/benches/blocks/cmp_frontend.spice
.csparam vdd = vdd

.param vcm = 0.9 vd = 0 ck0 = 0 rl = 1T
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 b5 = 1

* supply, comparator current through VCC
VDD vdd 0 {vdd}
VCC vdd vddc 0

* CMP strobe through a driver
VCK cks 0 PULSE({ck0} {vdd} 5n 0.2n 0.2n 40n 400n)
RCK cks ckin 1k
XDCK vdd 0 ckin cmp cmpb driver

* inputs: source, noiseless 10 ohm, 0.6 pF MIM hold
VINP sp 0 DC {vcm + vd/2} AC 1
VINN sn 0 {vcm - vd/2}
RINP sp inp 10 noisy=0
RINN sn inn 10 noisy=0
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

* loads that hold the integration nodes near the start of evaluation
RLP xp 0 {rl} noisy=0
RLN xn 0 {rl} noisy=0

* comparator and its trim arrays, PB from the front end's sink
XDUT vddc 0 inp inn cmpb pb xp xn dec comparator
XTRP vddc 0 xp 0 t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 trim_array
XTRN vddc 0 xn 0 tb0 tb1 tb2 tb3 tb4 tb5 td0 td1 td2 td3 td4 td5 trim_array
CL dec 0 5f

.control
set num_threads=1
let vs = vdd
let h = vdd/2
let vcol = 0
let tint = 0
let tint_ns = 0

* common mode from the front end
save v(fecol) v(ferst)
tran 0.1n 480n
meas tran trstf when v(ferst)=$&h fall=1 from=400n
let tcm = trstf + 25n
meas tran colv find v(fecol) at=$&tcm
let vcol = colv
destroy $curplot
echo "vcm_v = $&vcol"
alterparam vcm = $&vcol

* integration time from one strobe
reset
save v(cmp) v(xdut.outp) v(xdut.outn)
tran 0.01n 40n
let ocm = (v(xdut.outp) + v(xdut.outn))/2
meas tran tm trig v(cmp) val=$&h rise=1 targ ocm val=0.1 rise=1
let tint = tm
let tint_ns = 1e9*tm
echo "tint_ns = $&tint_ns"
destroy $curplot

* evaluation bias, CMP high, integration nodes held near 20 mV
alterparam ck0 = $&vs
alterparam rl = 2k
reset
op
let vxp = 1000*v(xp)
let itail = 1e6*(v(xp) + v(xn))/2k
echo "noise_bias_xp_mv = $&vxp"
echo "noise_bias_tail_ua = $&itail"
destroy $curplot
noise v(xn, xp) vinp dec 40 1k 100g
setplot noise1
let f = frequency
let s = inoise_spectrum^2
let x = pi*f*tint
let w = s*(sin(x)/x)^2
* trapezoid sum
let n = length(f)
let acc = 0
let k = 1
while k < n
  let acc = acc + 0.5*(w[k] + w[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let sig = 1000*sqrt(acc)
echo "cmp_noise_mv = $&sig"
* 10 MHz is point 160 of 40 a decade from 1 kHz
let d10 = 1e9*inoise_spectrum[160]
echo "noise_density_10mhz_nv = $&d10"
.endc
.end
