cesint_ctrl gate netlist on transistors, beside its Icarus model
* The sequence of logic_cosim: EN rises at 1 us and falls at 5.52 us, frame k starts at
* 1110 ns + k*400 ns, trim ends at 41. The model runs on its own supply and
* its outputs (m_...) are compared with the gates' at every mid-slot.

.include $ROOT/spice/ctrl_gates_wrap.spice
.include $ROOT/spice/ctrl_cosim.spice
.param vdd=1.8

* supplies
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}

* stimulus through 100 Ohm
vclk clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd} 5.52u {vdd} 5.5205u 0)
vdec dec_s 0 pwl(0 0 1815n 0 1815.5n {vdd} 2215n {vdd} 2215.5n 0 2615n 0 2615.5n {vdd}
+ 3015n {vdd} 3015.5n 0 3815n 0 3815.5n {vdd} 4615n {vdd} 4615.5n 0 5015n 0 5015.5n {vdd}
+ 5415n {vdd} 5415.5n 0)
rclk clk_s clk 100
ren en_s en 100
rdec dec_s dec 100

* gates and model
xctrl vdd 0 clk en dec rst sel cond s1 s2 inj cmp clr ben hlf ready above
+ trim0 trim1 trim2 trim3 trim4 trim5 ctrl_gates
xmodel vddm 0 clk en dec m_rst m_sel m_cond m_s1 m_s2 m_inj m_cmp m_clr m_ben m_hlf m_ready m_above
+ m_trim0 m_trim1 m_trim2 m_trim3 m_trim4 m_trim5 ctrl_cosim

* next-stage loads
crst rst 0 10f
csel sel 0 10f
ccond cond 0 10f
cs1 s1 0 10f
cs2 s2 0 10f
cinj inj 0 10f
ccmp cmp 0 10f
cclr clr 0 10f
cben ben 0 10f
chlf hlf 0 10f
cready ready 0 10f
cabove above 0 10f
ct0 trim0 0 10f
ct1 trim1 0 10f
ct2 trim2 0 10f
ct3 trim3 0 10f
ct4 trim4 0 10f
ct5 trim5 0 10f
cm_rst m_rst 0 10f
cm_sel m_sel 0 10f
cm_cond m_cond 0 10f
cm_s1 m_s1 0 10f
cm_s2 m_s2 0 10f
cm_inj m_inj 0 10f
cm_cmp m_cmp 0 10f
cm_clr m_clr 0 10f
cm_ben m_ben 0 10f
cm_hlf m_hlf 0 10f
cm_ready m_ready 0 10f
cm_above m_above 0 10f
cm_trim0 m_trim0 0 10f
cm_trim1 m_trim1 0 10f
cm_trim2 m_trim2 0 10f
cm_trim3 m_trim3 0 10f
cm_trim4 m_trim4 0 10f
cm_trim5 m_trim5 0 10f

.control
set num_threads=1
tran 0.5n 5.6u 0 0.5n
let half = 0.5*v(vdd)[0]

* start-up
meas tran t_en when v(en)=$&half rise=1
meas tran t_sel when v(sel)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let startup_us = (t_ready - t_en)*1e6
let td = t_ready - 10n
meas tran t_edge when v(clk)=$&half rise=1 td=$&td
let clk_to_out_ns = (t_ready - t_edge)*1e9
echo "startup_us = $&startup_us"
echo "clk_to_out_ns = $&clk_to_out_ns"
set f0 = $&t_sel

* samples on a 0.5 ns grid
* supply current: EN low with the clock running, then two normal frames
meas tran i_off avg i(vdd) from=0.4u to=0.9u
meas tran i_off_hi avg i(vdd) from=415n to=433n
meas tran i_off_lo avg i(vdd) from=440n to=458n
meas tran i_on avg i(vdd) from=4.4u to=5.2u
let powerdown_ua = -i_off*1e6
let clock_ua = -(i_off - (i_off_hi + i_off_lo)/2)*1e6
echo "clock_ua = $&clock_ua"
let active_uw = -i_on*v(vdd)[0]*1e6
echo "powerdown_ua = $&powerdown_ua"
echo "active_uw = $&active_uw"

linearize v(vdd) v(m_rst) v(m_sel) v(m_cond) v(m_s1) v(m_s2) v(m_inj) v(m_cmp) v(m_clr) v(m_ben) v(m_hlf) v(m_ready) v(m_above) v(m_trim0) v(m_trim1) v(m_trim2) v(m_trim3) v(m_trim4) v(m_trim5) v(rst) v(sel) v(cond) v(s1) v(s2) v(inj) v(cmp) v(clr) v(ben) v(hlf) v(ready) v(above) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
let half = 0.5*v(vdd)[0]
let f0 = $f0

* power-down before EN and after it falls at 5.52 us: all low but CLR
compose pd_at values 0.5u 5.58u
let pd_errors = 0
let n = 0
repeat 2
  let i = floor(pd_at[n]/0.5n + 0.5)
  let pd_errors = pd_errors + (v(rst)[i] gt half) + (v(sel)[i] gt half) + (v(cond)[i] gt half)
  let pd_errors = pd_errors + (v(s1)[i] gt half) + (v(s2)[i] gt half) + (v(inj)[i] gt half)
  let pd_errors = pd_errors + (v(cmp)[i] gt half) + (v(clr)[i] lt half) + (v(ben)[i] gt half)
  let pd_errors = pd_errors + (v(hlf)[i] gt half) + (v(ready)[i] gt half) + (v(above)[i] gt half)
  let pd_errors = pd_errors + (v(trim0)[i] gt half) + (v(trim1)[i] gt half) + (v(trim2)[i] gt half)
  let pd_errors = pd_errors + (v(trim3)[i] gt half) + (v(trim4)[i] gt half) + (v(trim5)[i] gt half)
  let n = n + 1
end

* frame tables by slot, first half
compose cal_rst  values 1 0 0 0 0 0 0 1
compose cal_s1   values 1 1 0 0 0 0 0 0
compose cal_s2   values 0 0 1 1 1 1 0 0
compose cal_inj  values 0 0 0 0 0 0 0 0
compose cal_cmp  values 0 0 0 0 0 0 1 0
compose cal_cond values 1 0 0 0 0 0 0 1
compose cal_half values 1 1 1 1 1 1 1 1
compose nor_rst  values 1 0 0 0 0 0 0 1
compose nor_s1   values 1 1 0 0 0 0 0 0
compose nor_s2   values 0 0 1 1 1 1 0 0
compose nor_inj  values 0 0 1 1 1 1 1 0
compose nor_cmp  values 0 0 0 0 0 0 1 0
compose nor_cond values 0 0 0 0 0 0 0 0
compose nor_half values 0 0 0 0 0 0 0 0

* calibration frame 2 and normal frame 9, 12.5 ns into each slot
let cal_errors = 0
let normal_errors = 0
let n = 0
repeat 8
  let i = floor((f0 + 2*400n + n*50n + 12.5n)/0.5n + 0.5)
  let cal_errors = cal_errors + ((v(rst)[i] gt half) ne cal_rst[n]) + ((v(s1)[i] gt half) ne cal_s1[n])
  let cal_errors = cal_errors + ((v(s2)[i] gt half) ne cal_s2[n]) + ((v(inj)[i] gt half) ne cal_inj[n])
  let cal_errors = cal_errors + ((v(cmp)[i] gt half) ne cal_cmp[n]) + ((v(cond)[i] gt half) ne cal_cond[n])
  let cal_errors = cal_errors + ((v(hlf)[i] gt half) ne cal_half[n])
  let cal_errors = cal_errors + (v(sel)[i] lt half) + (v(clr)[i] gt half) + (v(ben)[i] lt half)
  let i = floor((f0 + 9*400n + n*50n + 12.5n)/0.5n + 0.5)
  let normal_errors = normal_errors + ((v(rst)[i] gt half) ne nor_rst[n]) + ((v(s1)[i] gt half) ne nor_s1[n])
  let normal_errors = normal_errors + ((v(s2)[i] gt half) ne nor_s2[n]) + ((v(inj)[i] gt half) ne nor_inj[n])
  let normal_errors = normal_errors + ((v(cmp)[i] gt half) ne nor_cmp[n]) + ((v(cond)[i] gt half) ne nor_cond[n])
  let normal_errors = normal_errors + ((v(hlf)[i] gt half) ne nor_half[n])
  let normal_errors = normal_errors + (v(sel)[i] lt half) + (v(clr)[i] gt half) + (v(ben)[i] lt half)
  let n = n + 1
end

* trim after calibration, ABOVE in frames 8 to 10
let i = floor((f0 + 7*400n + 200n)/0.5n + 0.5)
let trim_code = (v(trim0)[i] gt half) + 2*(v(trim1)[i] gt half) + 4*(v(trim2)[i] gt half)
let trim_code = trim_code + 8*(v(trim3)[i] gt half) + 16*(v(trim4)[i] gt half) + 32*(v(trim5)[i] gt half)
compose above_want values 1 0 1
let above_errors = 0
let n = 0
repeat 3
  let i = floor((f0 + (8 + n)*400n + 200n)/0.5n + 0.5)
  let above_errors = above_errors + ((v(above)[i] gt half) ne above_want[n])
  let n = n + 1
end
let errors = pd_errors + cal_errors + normal_errors + above_errors + (trim_code ne 41)

* gates against model at every mid-slot from 0.7 us to 5.59 us
let disagreements = 0
let n = 0
repeat 98
  let i = floor((f0 - 400n + n*50n + 25n)/0.5n + 0.5)
  let disagreements = disagreements + ((v(rst)[i] gt half) ne (v(m_rst)[i] gt half))
  let disagreements = disagreements + ((v(sel)[i] gt half) ne (v(m_sel)[i] gt half))
  let disagreements = disagreements + ((v(cond)[i] gt half) ne (v(m_cond)[i] gt half))
  let disagreements = disagreements + ((v(s1)[i] gt half) ne (v(m_s1)[i] gt half))
  let disagreements = disagreements + ((v(s2)[i] gt half) ne (v(m_s2)[i] gt half))
  let disagreements = disagreements + ((v(inj)[i] gt half) ne (v(m_inj)[i] gt half))
  let disagreements = disagreements + ((v(cmp)[i] gt half) ne (v(m_cmp)[i] gt half))
  let disagreements = disagreements + ((v(clr)[i] gt half) ne (v(m_clr)[i] gt half))
  let disagreements = disagreements + ((v(ben)[i] gt half) ne (v(m_ben)[i] gt half))
  let disagreements = disagreements + ((v(hlf)[i] gt half) ne (v(m_hlf)[i] gt half))
  let disagreements = disagreements + ((v(ready)[i] gt half) ne (v(m_ready)[i] gt half))
  let disagreements = disagreements + ((v(above)[i] gt half) ne (v(m_above)[i] gt half))
  let disagreements = disagreements + ((v(trim0)[i] gt half) ne (v(m_trim0)[i] gt half))
  let disagreements = disagreements + ((v(trim1)[i] gt half) ne (v(m_trim1)[i] gt half))
  let disagreements = disagreements + ((v(trim2)[i] gt half) ne (v(m_trim2)[i] gt half))
  let disagreements = disagreements + ((v(trim3)[i] gt half) ne (v(m_trim3)[i] gt half))
  let disagreements = disagreements + ((v(trim4)[i] gt half) ne (v(m_trim4)[i] gt half))
  let disagreements = disagreements + ((v(trim5)[i] gt half) ne (v(m_trim5)[i] gt half))
  let n = n + 1
end
let errors = errors + disagreements

echo "trim_code = $&trim_code"
echo "powerdown_errors = $&pd_errors"
echo "cal_frame_errors = $&cal_errors"
echo "normal_frame_errors = $&normal_errors"
echo "above_errors = $&above_errors"
echo "disagreements = $&disagreements"
echo "errors = $&errors"
.endc
.end
