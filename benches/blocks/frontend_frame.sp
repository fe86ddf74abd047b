front end over four frames
* frame 0 and 1: normal, 2 uA; frame 2: calibration, COND 2 uA, dark;
* frame 3: dark, S2 on from slot 1, 30 fC packet on PD at 1390 ns for settling

* supplies: pixel, other cells and drivers apart, bench on vddb
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddd vddd 0 {vdd}
Vddb vddb 0 {vdd}

* photodiode: 1110 um2, 133 um perimeter gives 1.00 pF at 1.1 V (tt)
Xph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=1110 perim=133
Iph pd 0 pwl(0 2u 799.9n 2u 800.1n 0 1389.9n 0 1390n 100u 1390.2n 100u 1390.3n 0)

* cells under test
Xpix vddp 0 pd rst clr sel col snk pixel
Vsnk snk snkc 0
Vcm pd pdc 0
Xsnk vdd 0 ibias ben benb cond snkc pdc pb sink
Xsam vdd 0 col a b s1 s1b s2 s2b inj injb vsp sampler

* comparator inputs, estimate
Cina a 0 20f
Cinb b 0 20f

* comparator tail-bias diode stand-in
Vpb vddb pbd 0
Xpbd pb pb pbd vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1

* bias: 5 uA reference into a kit pfet mirror
Iref pref 0 5u
Xpr pref pref vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
Xpo ibias pref vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1

* set point
Vsp vsp0 0 0.55
Rsp vsp0 vsp 1k

* drivers
Xdrst vddd 0 rst_in rst rstb driver
Xdclr vddd 0 clr_in clr clrb driver
Xdsel vddd 0 sel_in sel selb driver
Xdcond vddd 0 cond_in cond condb driver
Xdinj vddd 0 inj_in inj injb driver
Xdben vddd 0 ben_in ben benb driver
Xds1 vddd 0 s1_in s1 s1b driver
Xds2 vddd 0 s2_in s2 s2b driver

* logic outputs, 0.2 ns edges through 1k
Vrst rst_s 0 pwl(0 {vdd} 49.9n {vdd} 50.1n 0 349.9n 0 350.1n {vdd} 449.9n {vdd} 450.1n 0 749.9n 0 750.1n {vdd} 849.9n {vdd} 850.1n 0 1149.9n 0 1150.1n {vdd} 1249.9n {vdd} 1250.1n 0 1549.9n 0 1550.1n {vdd})
Vs1 s1_s 0 pwl(0 {vdd} 49.9n {vdd} 50.1n 0 349.9n 0 350.1n {vdd} 449.9n {vdd} 450.1n 0 749.9n 0 750.1n {vdd} 1049.9n {vdd} 1050.1n 0 1149.9n 0 1150.1n {vdd} 1249.9n {vdd} 1250.1n 0 1549.9n 0 1550.1n {vdd})
Vs2 s2_s 0 pwl(0 0 149.9n 0 150.1n {vdd} 249.9n {vdd} 250.1n 0 549.9n 0 550.1n {vdd} 649.9n {vdd} 650.1n 0 799.9n 0 800.1n {vdd} 1049.9n {vdd} 1050.1n 0 1149.9n 0 1150.1n {vdd} 1199.9n {vdd} 1200.1n 0 1249.9n 0 1250.1n {vdd} 1449.9n {vdd} 1450.1n 0)
Vinj inj_s 0 pwl(0 0 249.9n 0 250.1n {vdd} 349.9n {vdd} 350.1n 0 649.9n 0 650.1n {vdd} 749.9n {vdd} 750.1n 0 1449.9n 0 1450.1n {vdd} 1549.9n {vdd} 1550.1n 0)
Vcond cond_s 0 pwl(0 0 799.9n 0 800.1n {vdd} 1199.9n {vdd} 1200.1n 0)
Vsel sel_s 0 {vdd}
Vben ben_s 0 {vdd}
Vclr clr_s 0 0
Rrst rst_s rst_in 1k
Rs1 s1_s s1_in 1k
Rs2 s2_s s2_in 1k
Rinj inj_s inj_in 1k
Rcond cond_s cond_in 1k
Rsel sel_s sel_in 1k
Rben ben_s ben_in 1k
Rclr clr_s clr_in 1k

.control
set num_threads=1
tran 0.05n 1600n
meas tran vddv find v(vdd) at=1n
let h = vddv/2

* reset level and samples, frame 1
meas tran reset_v find v(pd) at=449.5n
meas tran col_reset_v find v(col) at=449.5n
meas tran va0 find v(a) at=649n
meas tran vsp0 find v(vsp) at=649n
meas tran va1 find v(a) at=700n
meas tran vb1 find v(b) at=700n
meas tran va_v find v(a) at=745n
meas tran vb_v find v(b) at=745n
let k_inj = (va0 - va1)/vsp0
let ab_mv = (va_v - vb_v)*1e3
let ab_signal_mv = (va0 - vb1)*1e3
meas tran vac find v(a) at=1100n
meas tran vbc find v(b) at=1100n
let ab_cal_mv = (vac - vbc)*1e3
echo "reset_v = $&reset_v"
echo "col_reset_v = $&col_reset_v"
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "ab_mv = $&ab_mv"
echo "ab_signal_mv = $&ab_signal_mv"
echo "k_inj = $&k_inj"
echo "ab_cal_mv = $&ab_cal_mv"

* mirror outputs, frame 1
meas tran isnk avg i(Vsnk) from=500n to=600n
meas tran ipb avg i(Vpb) from=500n to=600n
let snk_ua = isnk*1e6
let pb_ua = ipb*1e6
echo "snk_ua = $&snk_ua"
echo "pb_ua = $&pb_ua"

* gain and COND current, calibration frame, both hold caps on
meas tran c1 find v(col) at=940n
meas tran c2 find v(col) at=960n
meas tran p1 find v(pd) at=940n
meas tran p2 find v(pd) at=960n
let gain = (c2 - c1)/(p2 - p1)
meas tran icm avg i(Vcm) from=900n to=1000n
let cond_ua = icm*1e6
meas tran icmoff avg i(Vcm) from=1300n to=1380n
let cond_off_na = icmoff*1e9
echo "gain = $&gain"
echo "cond_ua = $&cond_ua"
echo "cond_off_na = $&cond_off_na"

* settling of B after a charge packet, frame 3
meas tran b0 find v(b) at=1389.5n
meas tran bf find v(b) at=1445n
let step = bf - b0
let b10 = b0 + 0.1*step
let b90 = b0 + 0.9*step
let b99 = b0 + 0.99*step
meas tran t10 when v(b)=b10 cross=1 from=1389.5n
meas tran t90 when v(b)=b90 cross=1 from=1389.5n
meas tran t99 when v(b)=b99 cross=1 from=1389.5n
let tau_ns = (t90 - t10)/2.197*1e9
let settle_ns = (t99 - 1390e-9)*1e9
let step_mv = step*1e3
echo "step_mv = $&step_mv"
echo "tau_ns = $&tau_ns"
echo "settle_ns = $&settle_ns"

* drivers: RST plain, S1 delayed, frame 1 opening edges
meas tran trin when v(rst_in)=h fall=2
meas tran trst when v(rst)=h fall=2
meas tran ts1in when v(s1_in)=h fall=2
meas tran ts1 when v(s1)=h fall=2
meas tran ts1r_in when v(s1_in)=h rise=2
meas tran ts1r when v(s1)=h rise=2
let d_plain_ns = (trst - trin)*1e9
let d_delay_ns = (ts1 - ts1in)*1e9
let d_delay_rise_ns = (ts1r - ts1r_in)*1e9
let s1_after_rst_ns = (ts1 - trst)*1e9
echo "d_plain_ns = $&d_plain_ns"
echo "d_delay_ns = $&d_delay_ns"
echo "d_delay_rise_ns = $&d_delay_rise_ns"
echo "s1_after_rst_ns = $&s1_after_rst_ns"
let v9 = 0.9*vddv
let v1 = 0.1*vddv
meas tran rst_fall trig v(rst) val=v9 fall=2 targ v(rst) val=v1 fall=2
meas tran s1_fall trig v(s1) val=v9 fall=2 targ v(s1) val=v1 fall=2
meas tran s1b_rise trig v(s1b) val=v1 rise=2 targ v(s1b) val=v9 rise=2
let edge_rst_ns = rst_fall*1e9
let edge_s1_ns = s1_fall*1e9
let edge_s1b_ns = s1b_rise*1e9
echo "edge_rst_ns = $&edge_rst_ns"
echo "edge_s1_ns = $&edge_s1_ns"
echo "edge_s1b_ns = $&edge_s1b_ns"

* power of the cells, frame 1
meas tran idd avg i(Vdd) from=400n to=800n
meas tran iddp avg i(Vddp) from=400n to=800n
meas tran iddd avg i(Vddd) from=400n to=800n
let power_pixel_uw = -iddp*vddv*1e6
let power_drivers_uw = -iddd*vddv*1e6
let power_uw = -(idd + iddp + iddd)*vddv*1e6
echo "power_pixel_uw = $&power_pixel_uw"
echo "power_drivers_uw = $&power_drivers_uw"
echo "power_uw = $&power_uw"
.endc
.end
