front end in power-down
* EN low with a lit photodiode: RST, SEL, BEN, S1, S2, INJ, COND low,
* CLR high; supply current of the cells from a transient

* supplies: pixel, other cells and drivers apart, bench on vddb
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddd vddd 0 {vdd}
Vddb vddb 0 {vdd}

* photodiode: 1110 um2, 133 um perimeter gives 1.00 pF at 1.1 V (tt)
Xph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=1110 perim=133
Iph pd 0 2u

* cells under test
Xpix vddp 0 pd rst clr sel col snk pixel
Xsnk vdd 0 ibias ben benb cond snk pd pb sink
Xsam vdd 0 col a b s1 s1b s2 s2b inj injb vsp sampler

* comparator inputs, estimate
Cina a 0 20f
Cinb b 0 20f

* comparator tail-bias diode stand-in
Xpbd pb pb vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1

* bias: 5 uA reference into a kit pfet mirror
Iref pref 0 5u
Xpr pref pref vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
Vib ibias_o ibias 0
Xpo ibias_o pref vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1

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

* logic outputs in power-down
Vclr clr_in 0 {vdd}
Vrst rst_in 0 0
Vs1 s1_in 0 0
Vs2 s2_in 0 0
Vinj inj_in 0 0
Vcond cond_in 0 0
Vsel sel_in 0 0
Vben ben_in 0 0

.control
set num_threads=1
tran 1n 3u
meas tran ic avg i(Vdd) from=2u to=3u
meas tran ip avg i(Vddp) from=2u to=3u
meas tran id avg i(Vddd) from=2u to=3u
meas tran ib avg i(Vib) from=2u to=3u
meas tran vpd avg v(pd) from=2u to=3u
meas tran vcol avg v(col) from=2u to=3u
let pd_pixel_na = -ip*1e9
let pd_cells_na = -(ic + ip)*1e9
let pd_drivers_na = -id*1e9
let pd_total_na = -(ic + ip + id)*1e9
let ibias_na = ib*1e9
let pd_mv = vpd*1e3
echo "pd_pixel_na = $&pd_pixel_na"
echo "pd_cells_na = $&pd_cells_na"
echo "pd_drivers_na = $&pd_drivers_na"
echo "pd_total_na = $&pd_total_na"
echo "ibias_na = $&ibias_na"
echo "pd_mv = $&pd_mv"
echo "col_v = $&vcol"
.endc
.end
