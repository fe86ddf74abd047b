* cesint analog top

* The logic sits beside this subcircuit in a bench (ctrl_cosim or ctrl_gates),
* so its pins are ports here: RST_L to HALF_L come from cesint_ctrl, DEC goes back.
.include cesint_core.spice

.subckt cesint VDD VSS PD IBIAS VSP RST_L CLR_L SEL_L COND_L BEN_L S1_L S2_L INJ_L CMP_L HALF_L
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DEC

* switch drivers
xdrst VDD VSS RST_L RST rstb driver
xdclr VDD VSS CLR_L CLR clrb driver
xdsel VDD VSS SEL_L SEL selb driver
xdcnd VDD VSS COND_L COND CONDB driver
xdben VDD VSS BEN_L BEN BENB driver
xdcmp VDD VSS CMP_L CMP CMPB driver
xds1 VDD VSS S1_L S1 S1B driver
xdhalf VDD VSS HALF_L HALF HALFB driver

* S2 closes after S1 opens
* S1 opens and S2 closes on one clock edge; delay_rise holds S2's closing
* back, by 0.58 ns or more in the switch_order bench, so A is never held
* with B's capacitor on COL.
xly2 VDD VSS S2_L S2_D delay_rise
xds2 VDD VSS S2_D S2 S2B driver

* INJ behind S2's delay, so that the set point's make edge comes a whole
* driver_bbm after S2's at every corner
xlyi VDD VSS INJ_L INJ_D delay_rise
xdinj VDD VSS INJ_D INJ INJB HOLD driver_bbm

xcore VDD VSS PD IBIAS VSP RST CLR SEL COND CONDB BEN BENB S1 S1B S2 S2B INJ INJB HOLD
+ HALF CMP CMPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DEC cesint_core

.ends
