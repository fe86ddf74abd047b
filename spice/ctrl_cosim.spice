* cesint_ctrl through Icarus

* Outputs are ideal sources with the typical delay and edges of the gate
* netlist; build/logic/cesint_ctrl.vvp comes from make logic.

.subckt ctrl_cosim VDD VSS CLK EN DEC RST SEL COND S1 S2 INJ CMP CLR BEN HALF READY ABOVE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* input bridges
* One threshold: a band between in_low and in_high gives x on every edge,
* and Verilog takes 0-x-1 as two rising edges.
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
ain [%vd(CLK VSS) %vd(EN VSS) %vd(DEC VSS)] [clk_d en_raw dec_d] ctrl_in

* power-on
* An input that starts low gives Icarus no edge, so the registers would stay
* x. EN is held unknown for the first 2 ns; its fall to 0 resets them.
vpor por VSS pwl(0 {0.5*vdd} 2n {0.5*vdd} 2.1n 0)
.model ctrl_por adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model ctrl_or d_or rise_delay=1p fall_delay=1p input_load=1f
apor [%vd(por VSS)] [por_d] ctrl_por
aen [en_raw por_d] en_d ctrl_or

* logic; ports are big-endian, trim[5] first
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cesint_ctrl.vvp"] delay=0.6n
actrl [clk_d en_d dec_d]
+ [rst_d sel_d cond_d s1_d s2_d inj_d cmp_d clr_d ben_d half_d ready_d above_d
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] ctrl_vvp

* output bridges
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=0.2n t_fall=0.2n
aout [rst_d sel_d cond_d s1_d s2_d inj_d cmp_d clr_d ben_d half_d ready_d above_d
+  trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d]
+ [%vd(RST VSS) %vd(SEL VSS) %vd(COND VSS) %vd(S1 VSS) %vd(S2 VSS) %vd(INJ VSS) %vd(CMP VSS)
+  %vd(CLR VSS) %vd(BEN VSS) %vd(HALF VSS) %vd(READY VSS) %vd(ABOVE VSS)
+  %vd(TRIM0 VSS) %vd(TRIM1 VSS) %vd(TRIM2 VSS) %vd(TRIM3 VSS) %vd(TRIM4 VSS) %vd(TRIM5 VSS)] ctrl_out

.ends ctrl_cosim
