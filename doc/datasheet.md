# cesint datasheet

cesint is a monitor-photodiode receiver for the automatic power control of a
laser, on SKY130 (sky130A) at 1.62 to 1.98 V and -40 to 85 C. It integrates
the photodiode's current on a floating node for 200 ns, puts back a set-point
charge Csp VSP on the same node, samples the node twice through a source
follower, and decides once every 400 ns, 2.5 million times a second, whether
the photocurrent was above the set point. At every enable it first trims its
comparator's offset in seven calibration frames. The trip is Csp VSP / T,
1.958 uA at typical with VSP = 0.94 V, whatever the photodiode's capacitance
or the follower's gain.

![cesint_core layout, 210.3 x 109.2 um](cesint_core.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is the substrate and the photodiode's anode |
| EN | input | enable, active high |
| CLK | input | 20 MHz; one frame is 8 cycles |
| IBIAS | input | 5 uA sunk by the IP, blocked while EN is low |
| VSP | input | set-point voltage, 0.94 V for a 1.96 uA trip at typical |
| PD | analog | integrating node, to the photodiode's cathode |
| READY | output | high from the first valid decision until EN falls |
| ABOVE | output | 1 when the last frame's photocurrent was above the set point |
| TRIM[5:0] | output | calibrated trim code, for test |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Photodiode | 1 pF junction at the reset level (the trip with 2 pF moves by 0.02%) |
| EN | low while VDD ramps and for three clock cycles after: there is no power-on reset |
| VSP | 0.94 V as signed off; see the trip curve for other values |

## Timing

A frame is 8 clock periods. RST holds the node in reset in slots 7 and 0;
S1 holds A 25 ns after RST falls and S2 holds B four clock periods later, on
falling clock edges; on the edge that holds A, S2 closes and then INJ lifts
the node by Csp VSP / C_node, and INJ falls when the reset starts; the
comparator decides in slot 6, and ABOVE takes the decision at the next
frame's first edge. EN is synchronised in two gated clock cycles; the first
frame starts 110 ns after EN rises, frame 0 warms up, frames 1 to 6 decide
one trim bit each, most significant first, and READY rises with the first
decision, 3.31 us after EN at every corner.

![trim code after each calibration frame, whole bench on the extracted core](startup.png)

## Electrical characteristics

Minimum, typical and maximum over the tt, slow (ss, 1.62 V, -40 C) and fast
(ff, 1.98 V, 85 C) corners. "Extracted" is the Magic C-only extraction of
cesint_core with the switch drivers and the logic from their schematics,
"schematic" the leaf schematics alone, and "model" cesint_model with its
parameters from block runs at the same corner. Runs: CI is the CI run named
in the README's results table; DS is `make datasheet` (whole, trim and model
at the three corners, and the trip at VSP 0.8 and 1.1 V).

| Parameter | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|
| Trip current, VSP 0.94 V | 1.731 | 1.958 | 2.201 | uA | extracted | DS |
| Set point Csp VSP / T, measured | 1.737 | 1.966 | 2.211 | uA | extracted | DS |
| Offset at A - B after calibration | 0.44 | 0.58 | 0.59 | mV | extracted | DS |
| Same, 10 fixed-seed mismatch samples a corner, worst | | | 1.72 | mV | extracted | CI |
| Sampled difference per uA | 61.3 | 67.0 | 78.6 | mV/uA | extracted | DS |
| Enable to first valid decision | 3.31 | 3.31 | 3.31 | us | extracted | DS |
| Follower gain | 0.850 | 0.851 | 0.851 | V/V | extracted | CI |
| Linear range at the node (slow) | | 0.539 | | V | extracted | CI |
| Active power (tt) | | 48.5 | | uW | extracted, gate-level logic | CI |
| Power-down current (fast, 85 C) | | | 0.013 | uA | extracted, gate-level logic | CI |
| Decision noise sigma at A - B, estimate from .noise | 0.29 | 0.37 | 0.42 | mV | extracted | CI |
| Comparator decision time at 1 mV | 2.67 | 3.75 | 6.04 | ns | schematic | CI |
| Trim step about mid-scale | 1.08 | 1.10 | 1.10 | mV | schematic | DS |
| Trim range either side of mid-scale | 34.2 | 35.2 | 35.3 | mV | schematic | DS |
| Decision probability, 10 to 90% width | 13.2 | 15.0 | 14.4 | nA | model | DS |
| Bang-bang loop, 10 nA steps: peak to peak | | 40 | | nA | model | DS |
| Worst of 1000 noisy calibrations | 1.78 | 1.95 | 2.01 | mV | model | DS |

The width row lists slow, typical and fast in that order, since the width
is not monotonic over the corners.

## Curves

Trip against VSP: points are the whole bench's trip, lines the set-point
charge measured in the same runs over the window (extracted, DS). At slow
with VSP = 0.8 V the set-point switch, a 1/0.35 um lvt PMOS, does not pass
VSP within the window: the measured charge is 78% of Csp VSP and the trip
sits at 1.62 uA. Keep VSP at 0.9 V or above; 0.94 to 1.1 V is linear at
every corner.

![trip against VSP](trip_vsp.png)

Trim transfer: the comparator's threshold against trim code, on the
comparator and trim array schematics (DS). The extracted core adds about
95 fF of wiring on XP and XN that these runs do not see.

![trim transfer](trim_transfer.png)

Decision probability against photocurrent, with the comparator's noise,
kT/C and shot noise, 200 frames a point (model, DS).

![decision probability](probability.png)

Bang-bang loop: the laser current steps 0.1 mA up or down each frame on
ABOVE, which moves the monitor current by 10 nA; it reaches the set point
in about 200 frames and then cycles with a period of 2.65 frames (model, tt,
DS).

![bang-bang loop](bangbang.png)
