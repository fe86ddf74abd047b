* cesint_ctrl on the kit's cells

* build/logic/cesint_ctrl_gates.spice comes from make logic

.include $ROOT/build/logic/cesint_ctrl_gates.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt ctrl_gates VDD VSS CLK EN DEC RST SEL COND S1 S2 INJ CMP CLR BEN HALF READY ABOVE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xlogic VDD VSS CLK EN DEC RST SEL COND S1 S2 INJ CMP CLR BEN HALF READY ABOVE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 cesint_ctrl
.ends ctrl_gates
