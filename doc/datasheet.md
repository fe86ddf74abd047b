# cesint datasheet

cesint is a monitor-photodiode receiver for the automatic power control of a
laser, on SKY130 (sky130A) at 1.62 to 1.98 V and -40 to 85 C. It integrates
the photodiode's current on a floating node for 200 ns, puts back a set-point
charge Csp VSP on the same node, samples the node twice through a source
follower, and decides once every 400 ns, 2.5 million times a second, whether
the photocurrent was above the set point. At every enable it first trims its
comparator's offset in seven calibration frames. The trip is Csp VSP / T,
1.965 uA at typical with VSP = 0.94 V and linear in VSP from 0.3 to 1.5 V,
whatever the photodiode's capacitance or the follower's gain.

![cesint_core layout, 210.3 x 113.9 um](cesint_core.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is the substrate and the photodiode's anode |
| EN | input | enable, active high |
| CLK | input | 20 MHz; one frame is 8 cycles |
| IBIAS | input | 5 uA sunk by the IP, blocked while EN is low |
| VSP | input | set-point voltage, 0.3 to 1.5 V; the trip is Csp VSP / T |
| PD | analog | integrating node, to the photodiode's cathode |
| READY | output | high from the first valid decision until EN falls |
| ABOVE | output | 1 when the last frame's photocurrent was above the set point |
| TRIM[5:0] | output | calibrated trim code, for test |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Photodiode | 1 pF junction at the reset level (the trip with 2 pF moves by 0.07%) |
| EN | low while VDD ramps and for three clock cycles after: there is no power-on reset |
| VSP | 0.3 to 1.5 V, from a source of at most 1 kOhm with 1 nF at the pin |
| Trip range | about 0.63 to 3.1 uA at typical over that VSP range; Csp moves with the MIM's corner (0.370 pF at fast to 0.471 pF at slow) |

The set point takes Csp VSP from VSP in every decision frame, 0.63 pC at
1.5 V, which is 1.6 uA on average at 2.5 MHz. Through 1 kOhm that sets VSP
1.6 mV low at 1.5 V, 0.1% of the trip. The 1 nF at the pin holds each
frame's step to 0.6 mV while the gate closes. The gate's R_on is 0.43 to
1.89 kOhm from VSP = 0.3 to 1.5 V at the corners, so BP sits 0.05 to
0.58 mV below VSP while the node integrates at the trip.

## Timing

A frame is 8 clock periods. RST holds the node in reset in slots 7 and 0.
S1 holds A 25 ns after RST falls and S2 holds B four clock periods later, on
falling clock edges. On the edge that holds A, S2 closes and then the
set-point gate lifts the node by Csp VSP / C_node, each at least 1 ns after
the one before, and INJ falls when the reset starts. The comparator decides
in slot 6, and ABOVE takes the decision at the next frame's first edge. EN is
synchronised in two gated clock cycles. The first frame starts 110 ns after
EN rises, frame 0 warms up, frames 1 to 6 decide one trim bit each, most
significant first, with a half-step unit switched in (HALF) so that the
search rounds, and READY rises with the first decision, 3.31 us after EN at
every corner.

![trim code after each calibration frame, whole bench on the extracted core](startup.png)

## Electrical characteristics

Minimum, typical and maximum over the tt, slow (ss, 1.62 V, -40 C) and fast
(ff, 1.98 V, 85 C) corners. "Extracted" is the Magic C-only extraction of
cesint_core with the switch drivers and the logic from their schematics,
"schematic" the leaf schematics alone, and "model" cesint_model with its
parameters from block runs at the same corner. Runs: CI is the CI run of
42798d0 named in the README's results table; DS is `make datasheet` at
c8e1c15, the same design (whole, core trim and model at the three corners,
and the trip at VSP 0.3, 0.6, 1.2 and 1.5 V), which gave the same figures as
CI where both ran.

| Parameter | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|
| Trip current, VSP 0.94 V | 1.734 | 1.965 | 2.199 | uA | extracted | CI, DS |
| Set point Csp VSP / T, measured | 1.733 | 1.962 | 2.203 | uA | extracted | CI, DS |
| Calibrated trip against the set point, VSP 0.3 to 1.5 V | -0.54 | | +0.47 | % | extracted | CI |
| Offset at A - B after calibration | 0.06 | 0.24 | 0.27 | mV | extracted | CI, DS |
| Same, 10 fixed-seed mismatch samples a corner, signed | -0.41 | | +0.48 | mV | extracted | CI |
| Sampled difference per uA | 60.2 | 68.6 | 80.2 | mV/uA | extracted | DS |
| Enable to first valid decision | 3.31 | 3.31 | 3.31 | us | extracted | CI |
| Follower gain | 0.850 | 0.851 | 0.851 | V/V | extracted | CI |
| Linear range at the node (slow) | | 0.539 | | V | extracted | CI |
| Active power (tt) | | 50.6 | | uW | extracted, gate-level logic | CI |
| Power-down current (fast, 85 C) | | | 0.014 | uA | extracted, gate-level logic | CI |
| Decision noise sigma at A - B, estimate from .noise | 0.26 | 0.33 | 0.38 | mV | extracted | CI |
| Comparator decision time at 1 mV | 3.43 | 4.87 | 7.97 | ns | schematic | CI |
| Set-point gate R_on, VSP 0.3 to 1.5 V | 0.43 | 0.61 | 1.89 | kOhm | schematic | CI |
| A's movement, VSP 0 to 1.5 V, after its hold | 0.075 | 0.085 | 0.097 | mV | extracted | CI |
| Trim step about mid-scale | 0.814 | 0.850 | 0.882 | mV | extracted | CI, DS |
| Trim range either side of mid-scale | 27.0 | 28.4 | 29.0 | mV | extracted | CI, DS |
| HALF's shift at code 32 | 0.43 | 0.50 | 0.50 | step | extracted | CI |
| Decision probability, 10 to 90% width | 11.0 | 12.4 | 12.4 | nA | model | CI |
| Bang-bang loop, 10 nA steps: peak to peak | | 40 | | nA | model | CI |
| Worst of 1000 noisy calibrations | 1.30 | 1.35 | 1.37 | mV | model | CI |

Where typical is the highest of the three corners, it is also the maximum.
Over the crossings of the README the trim step runs from
0.60 to 1.09 mV, outside its 0.7 to 1.0 mV budget at five of them (README,
open items).

## Curves

Trip against VSP: points are the whole bench's calibrated trip, lines the
set-point charge measured in the same runs over the window (extracted, DS).

![trip against VSP](trip_vsp.png)

| VSP (V) | 0.3 | 0.6 | 0.94 | 1.2 | 1.5 |
|---|---|---|---|---|---|
| Trip at tt (uA) | 0.6285 | 1.2555 | 1.9654 | 2.5080 | 3.1358 |
| Trip at slow (uA) | 0.6998 | 1.4026 | 2.1989 | 2.8086 | 3.5125 |
| Trip at fast (uA) | 0.5519 | 1.1060 | 1.7339 | 2.2141 | 2.7674 |
| Error against Q_sp / T at tt, slow, fast (%) | +0.47, -0.54, -0.28 | +0.31, -0.21, -0.08 | +0.17, -0.21, +0.04 | +0.18, -0.13, +0.03 | +0.22, -0.07, +0.03 |

The trip's error in percent grows at low VSP because the calibration's
residual, a fraction of a millivolt at A - B, is a larger share of a smaller
set point (whole bench and trip_vsp bench, extracted core, DS).

Trim transfer: the comparator's threshold at A - B against trim code, in
calibration frames on the extracted core with the code driven by the bench
(DS).

![trim transfer](trim_transfer.png)

Decision probability against photocurrent, with the comparator's noise,
kT/C and shot noise, 200 frames a point, and a probit fit to each corner's
counts (model, DS). The fit puts the trip at 1.9770, 2.2144 and 1.7428 uA
and its sigma at 4.85, 4.30 and 4.82 nA at tt, slow and fast, which is
about 0.33, 0.26 and 0.39 mV at A - B through the whole bench's mV per uA,
in line with the .noise estimate.

![decision probability](probability.png)

Bang-bang loop: the laser current steps 0.1 mA up or down each frame on
ABOVE, which moves the monitor current by 10 nA; it reaches the set point
in about 200 frames and then cycles with a period of 2.6 frames (model, tt,
DS).

![bang-bang loop](bangbang.png)
