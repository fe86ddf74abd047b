comparator idle and power-down current
* CMP low. First with PB biased (idle between strobes), then with the PB
* mirror off so that PB rises to VDD (power-down). Currents are averaged
* over a transient, after the nodes have settled.

.param vcm = {vdd < 1.7 ? 0.35 : (vdd < 1.9 ? 0.9 : 1.4)}
.param vd = 0 iref = 2.5u rpd = 1T
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 b5 = 1

* supply, comparator current through VCC
VDD vdd 0 {vdd}
VCC vdd vddc 0

* CMP strobe through an inverter pair
VCK ck 0 0
XI1P cmpb ck vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XI1N cmpb ck 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XI2P cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XI2N cmp cmpb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* PB bias: nfet mirror sinking 2.5 uA, or off with its gates grounded for
* power-down, as the sink does
IREF vdd nref {iref}
RPD nref 0 {rpd}
XMR0 nref nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
XMR1 pb nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2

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

XDUT vddc 0 inp inn cmp cmpb pb t0 t1 t2 t3 t4 t5 dec comparator
CL dec 0 5f

.control
set num_threads=1
save i(vcc) v(pb) v(vdd)
* idle, PB biased
tran 1n 4u
meas tran iidle avg i(vcc) from=3u to=4u
let idle = 1e6*iidle
let extra = 1e6*(iidle - 2.5u)
echo "idle_ua = $&idle"
echo "idle_above_bias_ua = $&extra"
destroy $curplot
* power-down, PB at VDD
alterparam iref = 0
alterparam rpd = 1k
reset
tran 1n 4u
meas tran ipd avg i(vcc) from=3u to=4u
meas tran vpb find v(pb) at=4u
let pd = 1e6*ipd
let pbv = 1000*(v(vdd)[0] - vpb)
echo "powerdown_pb_below_vdd_mv = $&pbv"
echo "powerdown_ua = $&pd"
.endc
.end
