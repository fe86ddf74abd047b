* cesint core

.subckt cesint_core VDD VSS PD IBIAS VSP RST CLR SEL COND CONDB BEN BENB S1 S1B S2 S2B INJ INJB HOLD
+ HALF CMP CMPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DEC

* pixel, set point and bias
xpix VDD VSS PD RST CLR SEL COL SNK pixel
xsp VDD VSS PD VSP INJ INJB HOLD setpoint
xsnk VDD VSS IBIAS BEN BENB COND SNK PD PB CONDB sink

* double sampler
xsam VDD VSS COL A B S1 S1B S2 S2B sampler

* decision
xcmp VDD VSS A B CMPB PB XP XN DEC comparator
xtrp VDD VSS XP HALF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRB0 TRB1 TRB2 TRB3 TRB4 TRB5 trim_array
xtrn VDD VSS XN VSS TRB0 TRB1 TRB2 TRB3 TRB4 TRB5 TRD0 TRD1 TRD2 TRD3 TRD4 TRD5 trim_array

.ends
