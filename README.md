# cesint

cesint is a monitor-photodiode receiver for the automatic power control of a
laser, on SKY130 (sky130A) at 1.62 to 1.98 V and -40 to 85 C. The photocurrent
discharges a floating node for a 200 ns window after a soft reset, while a
set-point capacitor puts a fixed charge, Csp VSP, back onto the same node. A
double sampler holds the follower output 25 ns after the reset and at the end
of the window, and a StrongARM comparator decides, once every 400 ns, the sign
of the difference. The trip current is therefore Csp VSP / T, whatever the
photodiode's capacitance or the follower's gain, and VSP sets it linearly from
0.3 to 1.5 V (about 0.63 to 3.1 uA). At every enable the logic trims the
comparator's offset by a successive-approximation search in calibration
frames, which are decision frames without the set-point charge, with 2 uA
drawn from the node during their resets. A half-step unit that the logic
switches in during the search (HALF) makes the search round. READY rises
3.31 us after EN.

```
              VDD                 VDD
               |                   |
  RST --| Mrst lvt            Mfol nvt
               |                   |
  PD ----------+--------+----------+ gate          COL (follower source)
 (photodiode)  |        |                           |
          Cint 1 pF  Csp 0.4 pF              Msel lvt (SEL)
             MIM        MIM                         |
               |        +-- BP: VSS (HOLD), or VSP  Msink 5 uA (IBIAS mirror)
              VSS           through an lvt          |
                            transmission gate      VSS
                            (INJ, INJB), break before make
  CLR --| Mclr (PD to VSS while EN is low)
  COND --| 2 uA from PD (IBIAS mirror), calibration resets only;
           steered to VDD otherwise

  COL --TG(S1)-- A (Chold 0.4 pF) --> INP   comparator: PMOS-input StrongARM,
  COL --TG(S2)-- B (Chold 0.4 pF) --> INN   tail held at VSS while CMP is low,
                                            two 6-bit trim arrays on XP and XN,
                                            a fixed 3 um MIM on each,
                                            half-step unit on XP (HALF),
                                            NOR SR latch -> DEC

  cesint_ctrl: clock gate at the pin, EN synchroniser, frame counter,
  phase decode (RST SEL COND S1 S2 INJ CMP CLR BEN HALF), SAR trim, READY, ABOVE
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is the substrate and the photodiode's anode |
| EN | input | enable, active high; must be low while VDD ramps and for 3 clock cycles after, since there is no power-on reset |
| CLK | input | 20 MHz, one frame per 8 cycles |
| IBIAS | input | 5 uA sunk by the IP, blocked while EN is low |
| VSP | input | set-point voltage, 0.3 to 1.5 V, from a source of 1 kOhm or less with 1 nF at the pin; 0.94 V puts the trip at 1.96 uA at typical |
| PD | analog | integrating node, photodiode cathode |
| READY | output | high from the first valid decision until EN falls |
| ABOVE | output | 1 when the last frame's photocurrent was above the set point |
| TRIM[5:0] | output | calibrated trim code, for test |

## Frame

A frame is 8 clock periods of 50 ns. Every control changes on the rising
clock edge except S1, S2 and the rise of INJ, which the logic registers on
the falling edge, so S1 and S2 each open 25 ns into the slot after their last
and the window between the two openings is four clock periods at every
corner. Integration starts when RST falls at 50 ns. On the falling edge at
75 ns S1 opens and holds A, once COL has settled to its lag behind the ramp,
then S2 closes, then the set-point gate takes BP from VSS to VSP, which lifts
PD by Csp VSP / C_node. The drivers set that order: delay_rise holds S2's
closing back by 1.0 to 1.1 ns at the corners, so A is never held with B's
capacitor on COL, and INJ passes a delay_rise of its own and then
driver_bbm, which releases HOLD and closes the gate 1.5 to 2.6 ns after S2
has closed (switch_order bench, CI run of 42798d0). B is held at 275 ns and
INJ falls when the reset starts at 350 ns, the gate opening before HOLD
takes BP back to VSS. The comparator decides in slot 6, and ABOVE takes the
decision at the next frame's first edge.

| Slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| RST | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| S1 (falling edge) | 1 | first half | 0 | 0 | 0 | 0 | 0 | second half |
| S2 (falling edge) | 0 | second half | 1 | 1 | 1 | first half | 0 | 0 |
| INJ (rises on the falling edge) | 0 | second half | 1 | 1 | 1 | 1 | 1 | 0 |
| CMP | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |

A calibration frame is the same frame with INJ held at 0 and COND drawing
2 uA from PD in slots 7 and 0, so that the reset ends at the level of a lit
reset and the comparator is trimmed at the common mode of a decision at the
trip. Frame 0 is a warm-up, frames 1 to 6 decide one trim bit each, most
significant first, and READY rises with the decision of frame 7. HALF is high
through frames 0 to 6 and low in normal frames and while EN is low. Its unit
lowers the comparator's threshold by about half a step in the search's
strobes only, so the search ends where a rounding search would.

## Results

The figures below are from the last run of `.ci/run`, on a clean clone of
commit 42798d0 with an empty HOME (`make test`: pytest, then `signoff run
signoff/cesint.toml` and `signoff run signoff/cesint_core.toml`, 18.7
minutes on 8 cores); both configurations ended SIGNOFF PASS. An earlier
clean-clone run at 38db2e6, the same design, gave the same value for every
row. Decks that
include the core run its Magic extraction (C only) with the switch drivers
and the logic from their schematics; signoff labels these rows "on the
schematic" because the drivers are not drawn. The comparator, history and
threshold_common_mode rows run the comparator and trim array schematics
alone. The margin is how far the worst figure sits inside its limit.

| Row | Limit | tt | slow | fast | Margin | Netlist |
|---|---|---|---|---|---|---|
| Offset after calibration (mV) | at most 3; project goal 2 | 0.24 | 0.27 | 0.06 | 2.73 | extracted core |
| Same, fixed-seed mismatch, 10 samples a corner (mV) | at most 3; project goal 2 | 0.01 to 0.47 | 0.10 to 0.43 | 0.01 to 0.48 | 2.52 | extracted core |
| Signed offset without mismatch (mV, project row) | within +/-0.42 | +0.24 | -0.27 | +0.06 | 0.15 | extracted core |
| Enable to first valid decision (us) | at most 5; stretch 3.5 | 3.31 | 3.31 | 3.31 | 1.69; 0.19 | extracted core |
| Wrong decisions at 1.6 and 2.4 uA | 0 | 0 | 0 | 0 | | extracted core |
| Wrong decisions at 50 uA (project row) | 0 | 0 | 0 | 0 | | extracted core |
| Wrong decisions at 1.6 uA right after 50 uA (project row) | 0 | 0 | 0 | 0 | | extracted core |
| Follower gain (V/V) | at least 0.75 | 0.851 | 0.850 | 0.851 | 0.100 | extracted core |
| Linear range at the node (V) | at least 0.3, at slow | | 0.539 | | 0.239 | extracted core |
| Active power (uW) | at most 110, at tt | 50.6 | | | 59.4 | extracted core, gate-level logic |
| Power-down current (uA) | at most 2, at fast 85 C | | | 0.014 | 1.99 | extracted core, gate-level logic |
| Decision noise sigma, estimate from .noise (mV) | stretch, at most 1.5 | 0.33 | 0.26 | 0.38 | 1.12 | extracted core |
| Offset before trim, sigma of 10 samples (mV) | none | 3.75 | | | | extracted core |
| Trip current (uA) | none; set point 1.962 | 1.965 | | | | extracted core |
| Trip of the real-number model (uA) | within 5% of the transistors' (goal) | 1.977 (0.59%) | | | 4.41 points | model |
| Trip with a 2 pF photodiode (uA) | within 2% of the 1 pF trip (project goal) | 1.967 (0.08%) | | | 1.92 points | extracted core |
| Calibrated trip against Q_sp / T at VSP 0.3, 0.94, 1.5 V (%, project row) | within 5 | +0.47, +0.17, +0.22 | -0.54, -0.21, -0.07 | -0.28, +0.04, +0.03 | 4.46 | extracted core |
| Set-point charge per volt against its value at 0.94 V (%, project row) | within 1 | 0.012 | 0.013 | 0.016 | 0.98 | extracted reference set points |
| Set-point gate R_on, VSP 0.3 to 1.5 V (kOhm, project row) | at most 2.5 | 0.61 | 1.89 | 0.43 | 0.61 | schematic |
| VSP less BP at B's hold, frame at the trip (mV, printed) | none | 0.11 | 0.58 | 0.05 | | extracted core |
| A against the set-point step, edge order alone (mV, project row) | at most 0.1 | 0 | 0 | 0 | 0.1 | extracted core |
| A against the set-point step, whole (mV, project row) | at most 0.1 | 0.085 | 0.075 | 0.097 | 0.003 | extracted core |
| S2 closing after S1 opens (ns, project row) | at least 0.3 | 1.08 | 1.01 | 1.04 | 0.71 | extracted core |
| Set-point gate closing after S2 closes (ns, project rows) | at least 0.3 | 1.90 | 2.59 | 1.46 | 1.16 | extracted core |
| Logic bench failures | 0 | 0 | | | | cesint_ctrl RTL around the model |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | | cesint_ctrl RTL |
| Routed violations, OpenROAD flow | 0 | 0 | | | | routed cesint_ctrl |
| Worst setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 1.94, 0.21 | | | 1.94, 0.21 | routed cesint_ctrl |
| Comparator decision at 1 mV (ns, project row) | at most 20 | 4.87 | 7.97 | 3.43 | 12.03 | schematic |
| Comparator tail current held (project row) | at least 0.95 | 0.994 | 0.997 | 0.993 | 0.043 | schematic |
| Strobe history (mV, project row) | at most 0.1 | 0 | 0 | 0 | 0.1 | schematic |
| DEC holds through the comparator's reset (project row) | 1 | 1 | 1 | 1 | | schematic |
| Threshold against common mode, -50 to +120 mV (mV/mV, project row) | at most 0.02 | 0.0021 | 0.0013 | 0.0041 | 0.016 | schematic |
| Trim range below and above mid-scale (mV, project rows) | at least 22 | 28.4, 28.5 | 29.0, 29.0 | 27.0, 27.0 | 5.0 | extracted core |
| Trim step about mid-scale, codes 31 to 33 (mV, project row) | 0.7 to 1.0 | 0.850 | 0.882 | 0.814 | 0.114 | extracted core |
| Trim step from code 31 to 32 (mV, project row) | 0.7 to 1.0 | 0.859 | 0.843 | 0.847 | 0.141 | extracted core |
| HALF's shift at code 32 (mV, printed) | none | -0.42 | -0.41 | -0.35 | | extracted core |
| Worst of 1000 noisy calibrations (mV, project row) | at most 3 | 1.35 | 1.30 | 1.37 | 1.63 | model |

The set point Csp VSP / T at VSP = 0.94 V is 1.962 uA at tt, 2.203 at slow
and 1.733 at fast, measured in the same runs, and the trip 1.965, 2.199 and
1.734 uA. After calibration the trim codes of the mismatch run span 24 to
43, and its signed offsets lie between -0.41 and +0.48 mV, of both signs:
the search rounds. HALF's unit moves the threshold by 0.50, 0.46 and 0.43
step at tt, slow and fast; the core trim deck and the model's trim deck run
at reltol 1e-4, where a repeated code reads within 0.02 mV (at 1e-3 it
moved by up to 0.1 mV with the decisions before it). The noise estimate
includes the photocurrent's shot noise and the set-point switch's kT/C.

cesint_core (signoff/cesint_core.toml, same run): DRC clean, LVS match,
C-only extraction, follower gain on the core alone met, 210.3 x 113.9 um
(23950 um2, against the project's own bound of 26000 um2).

Every row meets its limit at the three corners. The signed offset's 0.42 mV
is 0.6 of the least step that the trim rows allow, the one bound that holds
at any step they pass (signoff's goals read each row at its first corner
only, so the ratio of two benches' figures at one corner cannot be a row);
a rounding search leaves up to half the local step, 0.43 mV at 0.86 mV, so
it holds because of where each corner's offset falls. The whole bench
bisects the trip over seven frames, to 0.06 mV at the sampled difference.

## Crossings

The specification's ranges allow crossings that the three sign-off corners
do not reach. `make crossings` runs each block's shortest bench and the whole
bench once at each of them, outside CI, through benches/crossings.toml, and
writes build/crossings.md. The figures below are from that run at commit
c8e1c15 (the design of the CI run), at VSP 0.94 V:

    make crossings CROSSINGS_JOBS=8

which ran

    signoff sim benches/crossings.toml follower linearity core_offset comparator history trim core_trim \
      sp_ron a_vsp powerdown switch_order whole --corner ss_hot,ff_cold_low_supply,ff_hot_low_supply, \
      tt_high_passives,tt_low_passives,sf_cold_low_supply,sf_hot_low_supply,fs_cold_low_supply, \
      fs_hot_low_supply,sf_hot_high_supply --samples 0 -j 8 --out build/crossings

The ss and ff crossings keep their process corner's passives, the tt ones
move the passives alone, and the sf and fs ones have typical passives. The
comparator and trim block benches run the leaves' schematics with their
common mode from a front-end run at the same crossing; every other bench runs
the extracted core. Every run finished; the target ends in an error because
rows missed at some crossings, in bold below.

| Figure | ss 1.62 V 85 C | ff 1.62 V -40 C | ff 1.62 V 85 C | tt, high passives | tt, low passives | sf 1.62 V -40 C | sf 1.62 V 85 C | fs 1.62 V -40 C | fs 1.62 V 85 C | sf 1.98 V 85 C |
|---|---|---|---|---|---|---|---|---|---|---|
| Follower gain (at least 0.75) | 0.842 | 0.850 | 0.842 | 0.851 | 0.851 | 0.851 | 0.842 | 0.849 | 0.841 | 0.850 |
| Linear range at the node (V, at least 0.3) | 0.531 | 0.700 | 0.690 | 0.578 | 0.656 | 0.675 | 0.666 | 0.556 | 0.547 | 0.690 |
| Power-down current (uA, at most 2) | 0.0023 | 0.0020 | 0.0094 | 0.0025 | 0.0025 | 0.0020 | 0.0055 | 0.0020 | 0.0068 | 0.0074 |
| Wrong decisions, overload, recovery | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Start-up (us, at most 5) | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 |
| Trim code after calibration | 33 | 33 | 33 | 33 | 33 | 32 | 33 | 33 | 33 | 33 |
| Offset after calibration, signed (mV; at most 3, goal 2) | +0.87 | +0.08 | -0.60 | +0.58 | -0.05 | -0.29 | +0.38 | +0.36 | +0.14 | +0.14 |
| Same, in steps about mid-scale (project row at the corners: within 0.42 mV) | **+0.79** | +0.13 | **-0.76** | +0.58 | -0.07 | -0.41 | +0.42 | +0.48 | +0.14 | +0.15 |
| Set point / trip (uA) | 2.204 / 2.218 | 1.733 / 1.734 | 1.733 / 1.725 | 2.206 / 2.215 | 1.732 / 1.732 | 1.961 / 1.957 | 1.961 / 1.966 | 1.960 / 1.966 | 1.961 / 1.963 | 1.962 / 1.964 |
| Offset before trim, no mismatch (mV) | -0.40 | -0.91 | -1.20 | -0.37 | -0.82 | +0.11 | -0.18 | -0.40 | -0.56 | -0.58 |
| Comparator tail current held (at least 0.95) | 0.995 | 0.997 | 0.995 | 0.994 | 0.994 | 0.985 | 0.988 | 0.999 | 0.998 | 0.987 |
| Decision time at 1 mV (ns, at most 20) | 6.27 | 4.09 | 3.39 | 5.59 | 4.24 | 7.99 | 5.69 | 4.95 | 4.32 | 5.22 |
| Strobe history (mV, at most 0.1) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Threshold against common mode (mV/mV, at most 0.02) | 0.0033 | 0.0010 | 0.0040 | 0.0025 | 0.0017 | 0.0055 | 0.0063 | 0.0010 | 0.0043 | 0.0031 |
| Trim step about mid-scale (mV, 0.7 to 1.0) | **1.094** | **0.596** | 0.789 | **1.002** | **0.658** | 0.722 | 0.905 | 0.754 | **1.001** | 0.938 |
| Trim step from code 31 to 32 (mV, 0.7 to 1.0) | **1.032** | **0.599** | 0.797 | 0.976 | **0.673** | 0.725 | 0.905 | 0.719 | 0.970 | 0.968 |
| Trim range, below and above (mV, at least 22) | 37.0, 37.1 | **20.5, 20.3** | 27.1, 27.1 | 35.1, 35.1 | 22.4, 22.4 | 23.3, 23.6 | 30.2, 30.5 | 25.6, 25.6 | 34.1, 34.4 | 30.7, 30.8 |
| HALF's shift (step) | 0.48 | 0.49 | 0.44 | 0.54 | 0.45 | 0.49 | 0.45 | 0.54 | 0.47 | 0.43 |
| Set-point gate R_on, VSP 0.3 to 1.5 V (kOhm, at most 2.5) | 1.03 | 0.66 | 0.63 | 0.61 | 0.61 | 1.31 | 0.86 | 0.83 | 0.74 | 0.56 |
| VSP less BP at B's hold (mV) | 0.38 | 0.19 | 0.16 | 0.13 | 0.09 | 0.45 | 0.26 | 0.23 | 0.22 | 0.08 |
| S2 after S1, gate after S2 (ns, at least 0.3 each) | 1.83, 2.95 | 0.72, 1.92 | 1.28, 2.18 | 1.08, 1.90 | 1.08, 1.90 | 0.66, 2.47 | 1.43, 2.65 | 1.01, 2.07 | 1.59, 2.42 | 1.18, 1.75 |
| A against the set-point step: edge order, whole (mV, at most 0.1) | 0, 0.073 | 0, 0.095 | 0, 0.093 | 0, 0.080 | 0, 0.089 | 0, 0.093 | 0, 0.090 | 0, 0.077 | 0, 0.075 | 0, 0.094 |

Every block works at every crossing, every binding row of the specification
holds, and the offset stays under the 2 mV goal at every crossing (0.87 mV
at worst). A's movement against VSP is under 0.1 mV everywhere. The trim
step misses its budget at five crossings, 0.60 to 1.09 mV, and the range at
ff, 1.62 V, -40 C is 20.3 mV: the step follows the MIM's corner and the
pair's I/gm, which the fixed capacitors scale but do not cancel, and these
stand on signoff/pending. The signed offset misses the corners' 0.42 mV at
three crossings, and at ss, 1.62 V, 85 C and ff, 1.62 V, 85 C it is 0.79
and 0.76 of the step there, outside the +/-0.6 step of a rounding search.
At ss, 1.62 V, 85 C core_trim's calibration-frame thresholds put the
search at code 32, 0.49 mV from zero (code 33 reads +0.13 mV with HALF
high), while the whole bench's search ends at 33: the whole circuit's
calibration frames sit at least 0.13 mV below the core trim bench's there.
At ff, 1.62 V, 85 C the search ends at 33 with -0.57 mV left, where HALF
moves the threshold by only 0.44 step. Neither is traced further in this
run.

## Real-number model

model/cesint_model.sv integrates the photocurrent and the set-point charge on
C_node. COL follows PD with the follower's gain and an 8 ns lag, never drops
below COL's floor, and falls no faster than I_sink / C_col. A and B are held
with kT/C noise, shot noise is added while the node integrates, and the
comparator decides A - B - threshold + noise > 0, where

    threshold = -offset + sum over bits i of (c_i - m_i) w_i + HALF w_h

with c the trim code, m the mid-scale code 32, w_i each bit's weight and
w_h HALF's. The weights are measured, not assumed binary: the model bench
(scripts/model_bench.py, a command bench) bisects the threshold in
calibration frames on the extracted core at code 32, at the codes one bit
away from it (33, 34, 36, 40, 48, 31) and at 32 with HALF high, and
scripts/model_fit.py solves the equation for the offset and the seven
weights. A slip in the drawn arrays therefore reaches the model's search as
it would reach the chip's. The bench takes its other parameters from block
runs at the same corner: the extracted core's front end for the gain, reset
levels, lag, sink current and capacitances, and the noise bench for kT/C and
the comparator's noise. It then runs three records in Icarus around
cesint_ctrl and writes them as CSV in its run folder: decision probability
against photocurrent, a bang-bang loop of 4000 frames that steps a laser
0.1 mA a frame (10 nA of monitor current), and 1000 calibrations of parts
whose raw offsets are drawn with a 5 mV sigma, with noise. It also prints
the noiseless search's code and residual from the fitted weights.

| Figure (model, CI run of 42798d0) | tt | slow | fast |
|---|---|---|---|
| Trip, 50% of the decision probability (uA) | 1.9770 | 2.2144 | 1.7428 |
| Trip of the whole bench on the extracted core (uA) | 1.9654 | 2.1989 | 1.7339 |
| Agreement (goal: within 5% at tt) | +0.59% | +0.71% | +0.51% |
| S-curve, 10 to 90% (nA) | 12.4 | 11.0 | 12.3 |
| Bang-bang loop: mean, peak to peak (uA) | 1.9772, 0.04 | 2.2145, 0.03 | 1.7430, 0.04 |
| Worst of 1000 noisy calibrations (mV, project row: at most 3) | 1.35 | 1.30 | 1.37 |
| Mean and sigma of those calibrations (mV) | 0.042, 0.41 | 0.028, 0.35 | -0.037, 0.45 |
| Noiseless search: code, residual (mV); whole bench's code | 33, -0.26; 33 | 32, +0.20; 32 | 34, +0.01; 34 |

| Parameter from the block runs | tt | slow | fast |
|---|---|---|---|
| Follower gain | 0.852 | 0.850 | 0.852 |
| Sink current (uA) | 4.88 | 4.83 | 4.91 |
| Comparator noise, kT/C (mV at A - B) | 0.243, 0.200 | 0.180, 0.163 | 0.286, 0.235 |
| Threshold at code 32 (mV, extracted core) | -0.644 | -0.198 | -1.782 |
| Bit weights w0 to w5 (mV, extracted core) | 0.900, 1.894, 3.685, 7.281, 14.44, 29.03 | 0.916, 1.950, 3.726, 7.333, 14.62, 29.37 | 0.770, 1.776, 3.432, 6.794, 13.60, 27.20 |
| HALF's weight w_h (mV, extracted core) | -0.431 | -0.427 | -0.460 |
| C_sp, C_node (pF) | 0.419, 2.529 | 0.471, 2.895 | 0.370, 2.163 |

The model differs from the transistors where you would look for it: its
threshold has no memory of the codes before it, where the core's moves by
up to 0.04 mV with them; its mV per uA is the DC secant gain (2 to 3% under
the whole bench's transient slope); and it has one reset level, the lit
one.
`make datasheet` fits a probit to each decision-probability record
(scripts/datasheet_plots.py, with scipy) for the trip and the decision
noise in nanoamperes.

## Logic

cesint_ctrl (rtl/cesint_ctrl.sv) keeps the run flag in its own register and
names its next-state signals as such. tests/logic/ holds two Icarus benches,
both command benches of signoff/cesint.toml:

| Bench | What it does | Figure |
|---|---|---|
| logic | cesint_ctrl around cesint_model with known offsets: none, one step, alternating bits, both ends of the trim range and 4.5 steps beyond each, steps of 0.8 and 1.4 mV, and one noisy case; EN pulses of one to three edges, a fall in mid-calibration, EN rising while CLK is high, a fall while INJ is high; photocurrents from 0 to 50 uA on both sides of the trip. Every pin, HALF included, is checked against the frame table in each half slot. A search without HALF's half step ends one code low, which the bench catches. | failures |
| logic_reset | every input starts unknown and DEC stays unknown until the comparator's first strobe; every output bit, HALF included, is checked after reset and at every change | unknown_outputs |

flow/run.sh takes cesint_ctrl through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in $FLOW_HOME, platform sky130hd): synthesis, floor
plan, placement, clock tree and routing, with timing repaired at the slow and
fast Liberty corners, then times the routed design once for each corner with
OpenRCX parasitics and a 5% early and late derate (flow/cesint_ctrl.sdc). It
runs as the flow bench, or alone with `bash flow/run.sh`, in about 2.5
minutes on two cores, and repeated runs give the same routed database. In
the CI run of 42798d0 it routed 91 cells with 0 violations, 1.94 ns of
setup slack and 0.21 ns of hold slack.

| Corner | Liberty | Extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd ss, -40 C, 1.60 V | maximum |
| fast | sky130_fd_sc_hd ff, -40 C, 1.95 V | minimum |

The SDC holds each control to reach the core within 5 ns of its clock edge,
so that RST falls at least 20 ns before S1 opens; that budget sets the worst
setup slack, while paths between registers have most of the 50 ns period to
spare.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| tail_reset_off | the comparator's tail reset left as a dummy, gate on VSS | strobe_history (history bench) |
| trim_cell_wrong_bit | the second bit-4 cell of bit 5 drawn on bit 4's gate line | model_calibration (model bench): the weights measured on the faulted core put bit 4 at 27 to 29 mV and bit 5 at half that, the noiseless search ends at code 47, and the worst of 1000 calibrations reads 13.9 to 14.4 mV at the three corners (faults check, CI run of 42798d0) |
| trim_lsb_first | the trim search tries its bits from the least significant up | logic_bench |
| pd_via_missing | the via from PD's m4 strap to its m3 drop left out of the layout | LVS of cesint_core |

## Open items

signoff/pending lists what is not met or not built, and `make test` prints
it. Every row of the specification is built and met, every project row is
met at the three corners, and both configurations end SIGNOFF PASS. One
project row stands open: the trim budget at the crossings, where the step
runs from 0.60 to 1.09 mV and the range at ff, 1.62 V, -40 C is 20.3 mV
(Crossings, with its attempts on signoff/pending). doc/datasheet.md is the
datasheet, with its curves from `make datasheet`.

## Known limitations

These hold no binding row back.

- The trim units are mult copies, which share one mismatch draw, so the
  mismatch run overstates the error of the high bits. The kit's MIM scales
  its mismatch with the copies' total area, so each chain draws the spread
  of its whole capacitance.
- A rounding search leaves up to half the local step, 0.43 mV at a
  0.86 mV step, so the signed-offset row's 0.42 mV holds where each
  corner's offset happens to fall, not at every offset a part could have.
- Bit 1 weighs 2.1 to 2.3 times bit 0 in the model bench's weights
  (1.894 against 0.900 mV at tt, 1.776 against 0.770 mV at fast, extracted
  core, CI run of 42798d0), so the step from code 33 to 34 is 1.0 mV
  against 0.8 to 0.9 mV about it. Bit 0's and HALF's cells read light
  against the array's mean step at fast.
- The window modes (WIN) are not built: the window is 200 ns.

## Use

Set up and run the whole bench at the typical corner, then the tests and the
sign-off:

    make sim
    make test

`make` builds everything from source: the xschem netlists of the leaf cells
into build/xschem, the layout of cesint_core and of the set point alone from
layout/cesint_core.tcl into build/layout, the Icarus image of cesint_ctrl, and
its Yosys synthesis to sky130_fd_sc_hd with the SPICE gate netlist into
build/logic. `make test` runs pytest on the measurement scripts and `signoff
run` on each configuration in signoff/, then prints signoff/pending. CI runs
`.ci/run`, which installs the Python packages (numpy, scipy and pytest) and
calls `make test`. `make crossings` runs the block benches and the whole
bench once at each crossing, outside CI, and writes build/crossings.md
(`CROSSINGS_JOBS=N` sets how many runs go at once, 3 by default).
`make datasheet` installs matplotlib and scipy, runs the whole, core trim
and model benches at the three corners and the trip at VSP = 0.3, 0.6, 1.2
and 1.5 V, outside CI, and redraws the datasheet's curves in doc/. `make png`
redraws doc/cesint_core.png.

The project needs these tools: `signoff` (the sign-off command), ngspice 45
with XSPICE and d_cosim, xschem, Magic, Netgen and KLayout, Icarus Verilog,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME,
Python 3 with numpy, scipy and pytest (and matplotlib for `make
datasheet`), and the sky130A kit under PDK_ROOT.

Only `SIGNOFF PASS` on the last line of `signoff run` is a sign-off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (pixel, setpoint, sink, sampler, comparator, trim_array, driver, driver_bbm, delay_rise); trim_array.sch is written by trim_array.py, the others are kept by hand |
| layout/ | the Magic script that draws cesint_core, and the set point alone for the bench's reference charge |
| spice/ | cesint_core and cesint levels, the d_cosim and gate-netlist wrappers of the logic |
| rtl/, synth/ | cesint_ctrl in SystemVerilog, its Makefile fragment and Yosys script |
| model/ | cesint_model, the real-number model of the analog path |
| flow/ | the OpenROAD flow script of cesint_ctrl, its configuration, SDC and timing script |
| benches/ | sign-off benches and the crossings configuration; calibration_frame.spice and the calibration_*.control fragments, which the core trim deck and the model's trim deck include; benches/blocks/ holds the block benches, benches/model/ the model bench's decks and records |
| scripts/ | frame, linearity, crossings and model measurements, the model bench, gate netlist writer, datasheet curves, layout snapshot |
| tests/ | pytest of the measurements; tests/cases/ holds their inputs, tests/faults/ the planted faults, tests/logic/ the Icarus benches of the logic |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review, design failures, the layout snapshot |
