* cesint analog top

* The logic sits beside this subcircuit in a bench (ctrl_cosim or ctrl_gates),
* so its pins are ports here: RST_L to BEN_L come from cesint_ctrl, DEC goes back.
.include cesint_core.spice

.subckt cesint VDD VSS PD IBIAS VSP RST_L CLR_L SEL_L COND_L BEN_L S1_L S2_L INJ_L CMP_L
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DEC

* switch drivers
xdrst VDD VSS RST_L RST rstb driver
xdclr VDD VSS CLR_L CLR clrb driver
xdsel VDD VSS SEL_L SEL selb driver
xdcnd VDD VSS COND_L COND CONDB driver
xdben VDD VSS BEN_L BEN BENB driver
xdinj VDD VSS INJ_L INJ INJB driver
xdcmp VDD VSS CMP_L CMP CMPB driver
xds1 VDD VSS S1_L S1 S1B driver
xds2 VDD VSS S2_L S2 S2B driver

xcore VDD VSS PD IBIAS VSP RST CLR SEL COND CONDB BEN BENB S1 S1B S2 S2B INJB
+ VSS CMP CMPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DEC cesint_core

.ends
