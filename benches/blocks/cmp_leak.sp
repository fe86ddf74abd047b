comparator idle and power-down current
* CMP low, code 32, inputs at COL's level 25 ns after a lit reset from a
* front-end run at the same corner. First with PB biased by the sink (idle
* between strobes), then with the sink's enable low, so that PB rises to
* VDD (power-down). Currents are averaged over a transient, after the nodes
* have settled.

.include $ROOT/benches/parts.spice
.include $ROOT/benches/blocks/cmp_frontend.spice
.csparam vdd = vdd

.param vcm = 0.9

* supply, comparator current through VCC
VDD vdd 0 {vdd}
VCC vdd vddc 0

* CMP low through a driver
VCK cks 0 0
RCK cks ckin 1k
XDCK vdd 0 ckin cmp cmpb driver

* inputs: source, 100 k, 0.6 pF MIM hold
VINP sp 0 {vcm}
VINN sn 0 {vcm}
RINP sp inp 100k
RINN sn inn 100k
XCHP inp 0 sky130_fd_pr__cap_mim_m3_1 W=17.1 L=17.1 MF=1
XCHN inn 0 sky130_fd_pr__cap_mim_m3_1 W=17.1 L=17.1 MF=1

* trim code 32
VT1 t1s 0 {vdd}
RT0 0 t0 1k
RT1 0 t1 1k
RT2 0 t2 1k
RT3 0 t3 1k
RT4 0 t4 1k
RT5 t1s t5 1k

* comparator and its trim arrays, PB from the front end's sink
VPB pbc pb 0
XDUT vddc 0 inp inn cmpb pbc xp xn dec comparator
XTRP vddc 0 xp 0 t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 trim_array
XTRN vddc 0 xn 0 tb0 tb1 tb2 tb3 tb4 tb5 td0 td1 td2 td3 td4 td5 trim_array
CL dec 0 5f

.control
set num_threads=1
let half = vdd/2
let vcol = 0

* common mode from the front end
save v(fecol) v(ferst)
tran 0.1n 480n
meas tran trstf when v(ferst)=$&half fall=1 from=400n
let tcm = trstf + 25n
meas tran colv find v(fecol) at=$&tcm
let vcol = colv
destroy $curplot
echo "vcm_v = $&vcol"
alterparam vcm = $&vcol

* idle, PB biased
reset
save i(vcc) i(vpb)
tran 1n 4u
meas tran iidle avg i(vcc) from=3u to=4u
meas tran ipb avg i(vpb) from=3u to=4u
let idle = 1e6*iidle
let bias = 1e6*ipb
let extra = 1e6*(iidle - ipb)
echo "idle_ua = $&idle"
echo "pb_bias_ua = $&bias"
echo "idle_above_bias_ua = $&extra"
destroy $curplot

* power-down, sink disabled, PB at VDD
alterparam feon = 0
reset
save i(vcc) v(pbc)
tran 1n 4u
meas tran ipd avg i(vcc) from=3u to=4u
meas tran vpb find v(pbc) at=4u
let pd = 1e6*ipd
let pbv = 1000*(vdd - vpb)
echo "powerdown_pb_below_vdd_mv = $&pbv"
echo "powerdown_ua = $&pd"
.endc
.end
