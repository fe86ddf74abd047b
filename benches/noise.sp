cesint decision noise estimate

* ngspice has no periodic noise and its devices are silent in transient, so
* sigma_mv is an estimate from two .noise runs at the operating points of a
* decision. The sampled noise of A is weighted by the double sampling,
* 4 sin^2(pi f T) with T = 200 ns, which counts A and B. The comparator is
* linearised as at the start of evaluation and weighted by sinc^2(pi f Tint),
* Tint being its integration time from one strobe. Two terms of the node are
* added from quantities that an .ac run of the same front end measures: the
* photocurrent's shot noise over the window at the trip current, and the kT/C
* of the set-point switches that hold BP while A and while B is sampled.

.include $ROOT/benches/parts.spice
.include $ROOT/spice/cesint.spice
.csparam vdd = vdd

* node and input levels of a decision at each corner
.param vpd = {vdd < 1.7 ? 0.80 : (vdd < 1.9 ? 1.02 : 1.23)}
.param vcm = {vdd < 1.7 ? 0.35 : (vdd < 1.9 ? 0.9 : 1.4)}
.param ck0 = 0 rl = 1T
.param vsp = 0.94 window = 200n
.csparam vset = vsp
.csparam window = window

* front end
* PD held at its mid-window level, S1 closed so A tracks COL
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb ibias 0 bias_mirror
vvsp vsps 0 {vsp}
rvsp vsps vsp 1k
vpd pd 0 {vpd} ac 1
xpd pd 0 photodiode
vhi his 0 {vdd}
rsel his sell 100
rben his benl 100
rs1 his s1l 100
rt5 his trim5 100
vlo los 0 0
rrst los rstl 100
rclr los clrl 100
rcnd los condl 100
rs2 los s2l 100
rinj los injl 100
rcmp los cmpl 100
rhalf los halfl 100
rt0 los trim0 100
rt1 los trim1 100
rt2 los trim2 100
rt3 los trim3 100
rt4 los trim4 100
xdut vdd 0 pd ibias vsp rstl clrl sell condl benl s1l s2l injl cmpl halfl
+ trim0 trim1 trim2 trim3 trim4 trim5 dec cesint

* set-point capacitance
* a second setpoint with BP held at VSS, its PD driven like the node
vpdq pdq 0 {vpd} ac 1
rinjq los injq 100
rinjbq his injbq 100
rholdq his holdq 100
xspq vdd 0 pdq vsp injq injbq holdq setpoint

* simulation temperature, for kT
btemp tempc 0 v = temper
rtemp tempc 0 1meg

* comparator alone
* strobed once for its integration time, then held in evaluation with its
* integration nodes loaded near the start of a decision
vddc vddc 0 {vdd}
vck ck 0 pulse({ck0} {vdd} 5n 0.2n 0.2n 40n 400n)
xdck vddc 0 ck cmpc cmpcb driver
xbc vddb pbs 0 bias_mirror iref=2.5u
xmc pbs pbs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmo pbc pbs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vinp sp 0 {vcm} ac 1
vinn sn 0 {vcm}
rinp sp inp 10 noisy=0
rinn sn inn 10 noisy=0
xchp inp 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 mf=1 m=1
xchn inn 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 mf=1 m=1
rlp xcnp 0 {rl} noisy=0
rln xcnn 0 {rl} noisy=0
xcn vddc 0 inp inn cmpcb pbc xcnp xcnn dnc comparator
xcntp vddc 0 xcnp los los los los los los his tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 trim_array
xcntn vddc 0 xcnn los tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcd0 tcd1 tcd2 tcd3 tcd4 tcd5 trim_array

.control
set num_threads=1

* integration time
save v(cmpc) v(xcn.outp) v(xcn.outn)
tran 0.01n 40n
let half = vdd/2
let ocm = (v(xcn.outp) + v(xcn.outn))/2
meas tran tint trig v(cmpc) val=$&half rise=1 targ ocm val=0.1 rise=1
let tint_ns = tint*1e9
echo "tint_ns = $&tint_ns"
set tint_s = "$&tint"

* evaluation bias
alterparam ck0 = $&vdd
alterparam rl = 2k
reset
op

* comparator
noise v(xcnn, xcnp) vinp dec 40 1k 100g
setplot noise1
let f = frequency
let x = pi*f*$tint_s
let w = inoise_spectrum^2*(sin(x)/x)^2
let n = length(f)
let acc = 0
let k = 1
while k < n
  let acc = acc + 0.5*(w[k] + w[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let cmp = sqrt(acc)*1e3
echo "cmp_mv = $&cmp"
set cmp_s = "$&cmp"

* sampled difference
noise v(xdut.xcore.a) vpd dec 40 1k 100g
setplot noise3
let f = frequency
let x = pi*f*200e-9
let w = onoise_spectrum^2*4*sin(x)^2
let n = length(f)
let acc = 0
let k = 1
while k < n
  let acc = acc + 0.5*(w[k] + w[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let sampled = sqrt(acc)*1e3
echo "sampled_mv = $&sampled"
set sampled_s = "$&sampled"

* node and set-point capacitance, follower gain at 1 MHz
save v(tempc) i(vpd) i(vpdq) v(xdut.xcore.a)
op
let kelvin = v(tempc) + 273.15
set kelvin_s = "$&kelvin"
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cnode = abs(imag(i(vpd)))/w
let csp = abs(imag(i(vpdq)))/w
let gain = mag(v(xdut.xcore.a))
let cnode_pf = cnode*1e12
let csp_pf = csp*1e12
echo "c_node_pf = $&cnode_pf"
echo "c_sp_pf = $&csp_pf"
echo "follower_gain = $&gain"

* photocurrent shot noise
* q I T of charge over the window, I being the trip current C_sp VSP / T
let itrip = csp*vset/window
let shot = gain*sqrt(1.602e-19*itrip*window)/cnode*1e3
echo "shot_mv = $&shot"

* set-point switches' kT/C
* BP sees Csp in series with the rest of the node; the switch to VSS holds it
* while A is sampled and the switch to VSP while B is, so the two add. This
* is an upper bound, since the follower and the sampler filter it further.
let cbp = csp*(cnode - csp)/cnode
let setpoint = gain*csp/cnode*sqrt(2*1.381e-23*$kelvin_s/cbp)*1e3
echo "setpoint_ktc_mv = $&setpoint"

let sigma = sqrt($sampled_s^2 + $cmp_s^2 + shot^2 + setpoint^2)
echo "noise: sigma_mv is an estimate from .noise and from kT/C and shot noise, not a transient noise run"
echo "sigma_mv = $&sigma"
.endc

.end
