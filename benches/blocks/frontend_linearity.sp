front end integration linearity
* one soft reset, then 2 uA for 800 ns with S2 tracking; V(COL) against
* the integrated charge, best straight line from the level where S1 opens

* supplies: cells on vdd, bench mirror and comparator stand-in on vddb
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* photodiode: 1110 um2, 133 um perimeter gives 1.00 pF at 1.1 V (tt)
Xph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=1110 perim=133
Iph pd 0 2u

* cells under test
Xpix vdd 0 pd rst clr sel col snk pixel
Vsnk snk snkc 0
Xsnk vdd 0 ibias ben benb cond snkc pd pb sink
Xsam vdd 0 col a b s1 s1b s2 s2b inj injb vsp sampler

* comparator inputs, estimate
Cina a 0 20f
Cinb b 0 20f

* comparator tail-bias diode stand-in
Xpbd pb pb vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1

* bias: 5 uA reference into a kit pfet mirror
Iref pref 0 5u
Xpr pref pref vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
Xpo ibias pref vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1

* set point
Vsp vsp0 0 0.55
Rsp vsp0 vsp 1k

* drivers
Xdrst vdd 0 rst_in rst rstb driver
Xdclr vdd 0 clr_in clr clrb driver
Xdsel vdd 0 sel_in sel selb driver
Xdcond vdd 0 cond_in cond condb driver
Xdinj vdd 0 inj_in inj injb driver
Xdben vdd 0 ben_in ben benb driver
Xds1 vdd 0 s1_in s1 s1b driver
Xds2 vdd 0 s2_in s2 s2b driver

* logic outputs: reset and S1 for 100 ns, S2 on throughout
Vrst rst_s 0 pwl(0 {vdd} 99.9n {vdd} 100.1n 0)
Vs1 s1_s 0 pwl(0 {vdd} 99.9n {vdd} 100.1n 0)
Vs2 s2_s 0 {vdd}
Vinj inj_s 0 0
Vcond cond_s 0 0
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
tran 1n 900n
meas tran vddv find v(vdd) at=1n
let h = vddv/2
meas tran t0 when v(s1)=h fall=1
set t0s = $&t0

* sink current over the 0.35 V the specification asks for
meas tran vpd0 find v(pd) at=$&t0
let v35 = vpd0 - 0.35
meas tran t35 when v(pd)=v35 fall=1
meas tran is0 find i(Vsnk) at=$&t0
meas tran is35 find i(Vsnk) at=$&t35
meas tran col35_v find v(col) at=$&t35
let snk_start_ua = is0*1e6
let snk_end_ua = is35*1e6
echo "snk_start_ua = $&snk_start_ua"
echo "snk_end_ua = $&snk_end_ua"
echo "col_end_v = $&col35_v"
linearize v(col) v(pd)
let tt = time
let col = v(col)
let pd = v(pd)
let q = 2e-6*(tt - $t0s)
let n = length(tt)

* first sample after S1 opens
let i0 = 0
while tt[i0] < $t0s
  let i0 = i0 + 1
end

* widest window whose deviation from the best line is within 2% of its swing
let range_v = 0
let err035_pct = 0
let k = i0 + 20
while k < n
  let x = q[i0,k]
  let y = col[i0,k]
  let mx = mean(x)
  let my = mean(y)
  let slope = mean((x - mx)*(y - my))/mean((x - mx)*(x - mx))
  let dev = vecmax(abs(y - my - slope*(x - mx)))
  let swing = abs(y[0] - y[length(y) - 1])
  let node = pd[i0] - pd[k]
  if dev <= 0.02*swing
    let range_v = node
  end
  if node < 0.35
    let err035_pct = 100*dev/swing
  end
  let k = k + 5
end
let start_v = pd[i0]
let col_start_v = col[i0]
echo "start_v = $&start_v"
echo "col_start_v = $&col_start_v"
echo "range_v = $&range_v"
echo "err035_pct = $&err035_pct"
.endc
.end
