# cesint

cesint is a monitor-photodiode receiver for the automatic power control of a
laser, on SKY130 (sky130A) at 1.62 to 1.98 V and -40 to 85 C. The photocurrent
discharges a floating node for a 200 ns window after a soft reset, while a
set-point capacitor puts a fixed charge, Csp VSP, back onto the same node. A
double sampler holds the follower output 25 ns after the reset and at the end
of the window, and a StrongARM comparator decides, once every 400 ns, the sign
of the difference. The trip current is therefore Csp VSP / T, whatever the
photodiode's capacitance or the follower's gain. At every enable the logic
trims the comparator's offset by a successive-approximation search in
calibration frames, which are decision frames without the set-point charge,
with 2 uA drawn from the node during their resets. READY rises 3.31 us after
EN.

```
              VDD                 VDD
               |                   |
  RST --| Mrst lvt            Mfol nvt
               |                   |
  PD ----------+--------+----------+ gate          COL (follower source)
 (photodiode)  |        |                           |
          Cint 1 pF  Csp 0.4 pF              Msel lvt (SEL)
             MIM        MIM                         |
               |        +-- BP: VSS, or VSP    Msink 5 uA (IBIAS mirror)
              VSS           while INJ is high       |
  CLR --| Mclr (PD to VSS while EN is low)         VSS
  COND --| 2 uA from PD (IBIAS mirror), calibration resets only;
           steered to VDD otherwise

  COL --TG(S1)-- A (Chold 0.4 pF) --> INP   comparator: PMOS-input StrongARM,
  COL --TG(S2)-- B (Chold 0.4 pF) --> INN   tail held at VSS while CMP is low,
                                            two 6-bit trim arrays on XP and XN,
                                            NOR SR latch -> DEC

  cesint_ctrl: clock gate at the pin, EN synchroniser, frame counter,
  phase decode (RST SEL COND S1 S2 INJ CMP CLR BEN), SAR trim, READY, ABOVE
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is the substrate and the photodiode's anode |
| EN | input | enable, active high; must be low while VDD ramps and for 3 clock cycles after, since there is no power-on reset |
| CLK | input | 20 MHz, one frame per 8 cycles |
| IBIAS | input | 5 uA sunk by the IP, blocked while EN is low |
| VSP | input | set-point voltage; 0.94 V puts the trip at 1.96 uA at typical |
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
then S2 closes, then INJ takes BP from VSS to VSP, which lifts PD by
Csp VSP / C_node. The drivers set that order: delay_rise holds S2's closing
back by 0.6 to 1.8 ns over the corners and crossings (the switch_order
bench on the extracted core, drivers from their schematics), so A is never
held with B's capacitor on COL, and the set-point step settles for the
whole window. B is
held at 275 ns and INJ falls when the reset starts at 350 ns. The comparator
decides in slot 6, and ABOVE takes the decision at the next frame's first
edge.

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
through frames 0 to 6 and low in normal frames and while EN is low. It adds
half a trim step to the comparator's strobes during the search, so that the
search rounds instead of truncating.

## Results

The figures below are from one CI run of commit e63f3e7 on a clean clone
with an empty HOME (`.ci/run`, which runs `make test`: `signoff run
signoff/cesint.toml` and `signoff run signoff/cesint_core.toml`, both SIGNOFF
PASS, 25 minutes on 8 cores). A second clean-clone CI run of 3c1e223, which
changed only documents and the model bench's time-outs, gave the same value
for every row. Decks that include the core run its Magic
extraction (C only) with the switch drivers and the logic from their
schematics; signoff labels these rows "on the schematic" because the drivers
are not drawn. The comparator, history and trim rows run the comparator and
trim array schematics alone. The margin is how far the worst figure sits
inside its limit.

| Row | Limit | tt | slow | fast | Margin | Netlist |
|---|---|---|---|---|---|---|
| Offset after calibration (mV) | at most 3 | 0.58 | 0.59 | 0.44 | 2.41 | extracted core |
| Same, fixed-seed mismatch, 10 samples a corner (mV) | at most 3 | 0.15 to 1.03 | 0.67 to 1.72 | 0.25 to 0.92 | 1.28 | extracted core |
| Enable to first valid decision (us) | at most 5; stretch 3.5 | 3.31 | 3.31 | 3.31 | 1.69; 0.19 | extracted core |
| Wrong decisions at 1.6 and 2.4 uA | 0 | 0 | 0 | 0 | | extracted core |
| Wrong decisions at 50 uA (project row) | 0 | 0 | 0 | 0 | | extracted core |
| Wrong decisions at 1.6 uA right after 50 uA (project row) | 0 | 0 | 0 | 0 | | extracted core |
| Follower gain (V/V) | at least 0.75 | 0.851 | 0.850 | 0.851 | 0.100 | extracted core |
| Linear range at the node (V) | at least 0.3, at slow | | 0.539 | | 0.239 | extracted core |
| Active power (uW) | at most 110, at tt | 48.5 | | | 61.5 | extracted core, gate-level logic |
| Power-down current (uA) | at most 2, at fast 85 C | | | 0.013 | 1.99 | extracted core, gate-level logic |
| Decision noise sigma, estimate from .noise (mV) | stretch, at most 1.5 | 0.37 | 0.29 | 0.42 | 1.08 | extracted core |
| Offset before trim, sigma of 10 samples (mV) | none | 4.25 | | | | extracted core |
| Trip current (uA) | none; set point 1.966 | 1.958 | | | | extracted core |
| Trip of the real-number model (uA) | within 5% of the transistors' (goal) | 1.965 (0.39%) | | | 4.61 points | model |
| Trip with a 2 pF photodiode (uA) | within 2% of the 1 pF trip (project goal) | 1.959 (0.06%) | | | 1.94 points | extracted core |
| Logic bench failures | 0 | 0 | | | | cesint_ctrl RTL around the model |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | | cesint_ctrl RTL |
| Routed violations, OpenROAD flow | 0 | 0 | | | | routed cesint_ctrl |
| Worst setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 1.87, 0.21 | | | 1.87, 0.21 | routed cesint_ctrl |
| Comparator decision at 1 mV (ns) | at most 20 (project row) | 3.75 | 6.04 | 2.67 | 13.96 | schematic |
| Comparator tail current held (project row) | at least 0.95 | 0.994 | 0.997 | 0.993 | 0.043 | schematic |
| Strobe history (mV, project row) | at most 0.1 | 0 | 0 | 0 | 0.1 | schematic |
| DEC holds through the comparator's reset (project row) | 1 | 1 | 1 | 1 | | schematic |
| Trim range below and above mid-scale (mV, project rows) | at least 22 | 35.2 | 35.3 | 34.2 | 12.2 | schematic |
| Trim step about mid-scale (mV, project row) | stretch, 0.7 to 1.0 | 1.10 | 1.09 | 1.08 | missed by 0.10 | schematic |
| Worst of 1000 noisy calibrations (mV, project row) | at most 3 | 1.95 | 1.78 | 2.01 | 0.99 | model |

The set point Csp VSP / T is 1.966 uA at tt, 2.211 at slow and 1.737 at
fast, measured in the same runs; the search frames read 67.0, 61.3 and
78.6 mV at the sampled difference per microampere. After calibration the
trim codes of the mismatch run span 23 to 53, and its offsets lie between
-1.72 and -0.15 mV. The noise estimate includes the photocurrent's shot
noise (0.078 to 0.093 mV) and the set-point switch's kT/C (18 to 26 uV).

cesint_core (signoff/cesint_core.toml, same run): DRC clean, LVS match,
C-only extraction, follower gain on the core alone met, 210.3 x 109.2 um
(22960 um2, against the project's own bound of 26000 um2). The four planted
faults below were each caught in the same run.

## Crossings

The specification's ranges allow crossings that the three sign-off corners
do not reach. `make crossings` runs each block's shortest bench and the whole
bench once at each of them, outside CI, through benches/crossings.toml, and
writes build/crossings.md:

    signoff sim benches/crossings.toml follower linearity core_offset comparator trim powerdown whole \
      --corner ss_hot,ff_cold_low_supply,ff_hot_low_supply,tt_high_passives,tt_low_passives \
      --samples 0 -j 6 --out build/crossings

The figures below are from that run at VSP 0.94 V. The follower, linearity,
core_offset, powerdown and whole benches run the extracted core; the
comparator and trim benches run the leaves' schematics, with their common
mode from a front-end run at the same crossing. Every run finished.

| Figure | ss 1.62 V 85 C | ff 1.62 V -40 C | ff 1.62 V 85 C | tt, high passives | tt, low passives |
|---|---|---|---|---|---|
| Follower gain (at least 0.75) | 0.842 | 0.850 | 0.842 | 0.851 | 0.851 |
| Linear range at the node (V, at least 0.3) | 0.531 | 0.700 | 0.690 | 0.578 | 0.656 |
| Offset before trim, no mismatch (mV) | -1.19 | -1.48 | -1.31 | -1.30 | -1.38 |
| Power-down current (uA, at most 2) | 0.0023 | 0.0020 | 0.0092 | 0.0024 | 0.0024 |
| Wrong decisions, overload, recovery | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Start-up (us, at most 5) | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 |
| Trim code after calibration | 32 | 33 | 35 | 32 | 35 |
| Offset after calibration (mV, at most 3) | -0.76 | -0.69 | -0.75 | -0.78 | -0.22 |
| Set point / trip (uA) | 2.212 / 2.199 | 1.738 / 1.729 | 1.737 / 1.728 | 2.211 / 2.199 | 1.737 / 1.734 |
| Comparator tail current held (at least 0.95) | 0.995 | 0.997 | 0.995 | 0.994 | 0.994 |
| Decision time at 1 mV (ns, at most 20) | 4.86 | 3.17 | 2.68 | 4.20 | 3.36 |
| Strobe history (mV, at most 0.1) | 0 | 0 | 0 | 0 | 0 |
| Trim step about mid-scale (mV, stretch 0.7 to 1.0) | **1.372** | 0.815 | **1.099** | **1.392** | 0.825 |
| Trim range (mV, at least 22) | 44.0 | 26.0 | 34.8 | 44.9 | 26.1 |

Every block works at every crossing and every binding row holds. The trim
step misses its stretch bound at three crossings: the trim unit's switched
capacitance is a chain of small MIMs against junction capacitance, so the
step follows the passives' corner, and the leaf schematics carry no wiring
on XP and XN, where the extracted core adds about 95 fF. The trip follows
only the capacitors' corner, and the 1.6 and 2.4 uA decisions keep at
least 7% of margin at every crossing.

## Real-number model

model/cesint_model.sv integrates the photocurrent and the set-point charge on
C_node. COL follows PD with the follower's gain and an 8 ns lag, never drops
below COL's floor, and falls no faster than I_sink / C_col. A and B are held
with kT/C noise, shot noise is added while the node integrates, and the
comparator decides A - B + offset - (code - 32) step + noise > 0, with half
a step added while HALF is high, which makes the search round. The
model bench (scripts/model_bench.py, a command bench) takes its parameters
from block runs at the same corner: the extracted core's front end for the
gain, reset levels, lag, sink current and capacitances, the noise bench for
kT/C and the comparator's noise, and a trim bisection on the comparator and
trim array schematics for the step. It then runs three records in Icarus
around cesint_ctrl and writes them as CSV in its run folder: decision
probability against photocurrent, a bang-bang loop of 4000 frames that steps
a laser 0.1 mA a frame (10 nA of monitor current), and 1000 calibrations of
parts whose raw offsets are drawn with a 5 mV sigma, with noise.

| Figure (model, `signoff sim signoff/cesint.toml model`) | tt | slow | fast |
|---|---|---|---|
| Trip, 50% of the decision probability (uA) | 1.9653 | 2.1972 | 1.7353 |
| Trip of the whole bench on the extracted core (uA) | 1.9559 | 2.1991 | 1.7325 |
| Agreement (goal: within 5% at tt) | +0.48% | -0.09% | +0.16% |
| S-curve, 10 to 90% (nA) | 15.0 | 13.2 | 14.4 |
| Bang-bang loop: mean, peak to peak (uA) | 1.9653, 0.04 | 2.1973, 0.04 | 1.7352, 0.04 |
| Worst of 1000 noisy calibrations (mV, project row: at most 3) | 1.95 | 1.78 | 2.01 |

| Parameter from the block runs | tt | slow | fast |
|---|---|---|---|
| Follower gain | 0.852 | 0.850 | 0.852 |
| Sink current (uA) | 4.88 | 4.83 | 4.91 |
| Comparator noise, kT/C (mV at A - B) | 0.299, 0.201 | 0.225, 0.164 | 0.331, 0.236 |
| Trim step (mV) | 1.099 | 1.089 | 1.079 |
| C_sp, C_node (pF) | 0.419, 2.529 | 0.469, 2.895 | 0.370, 2.163 |

These figures are from the model bench in `make datasheet` and match the CI
run in the results table. The model differs from the
transistors where you would look for it: its search rounds with HALF while
the transistor search still truncates (see the known limitations), its
comparator offset and step come from the leaf schematics, without the 95 fF
of wiring that the extracted core adds on XP and XN, its mV per uA is the
DC secant gain (2 to 3% under the whole bench's transient slope), and it has
one reset level, the lit one.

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
minutes on two cores, and repeated runs give the same routed database.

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
| trim_cell_wrong_bit | the second bit-4 cell of bit 5 drawn on bit 4's gate line | model_calibration (model bench) |
| trim_lsb_first | the trim search tries its bits from the least significant up | logic_bench |
| pd_via_missing | the via from PD's m4 strap to its m3 drop left out of the layout | LVS of cesint_core |

## Open items

signoff/pending lists what is not met or not built, and `make test` prints
it. It is empty: every row of the specification is built, and every binding
row is met. doc/datasheet.md is the datasheet, with its curves from
`make datasheet`.

## Known limitations

These hold no binding row back, so they are not on signoff/pending.

- The trim units are mult copies, which share one mismatch draw, so the
  mismatch run overstates the error of the high bits. That is a pessimism of
  the run, not an unmet figure.
- On the transistors the search truncates rather than rounds: the fixed
  half-unit imbalance between the two trim arrays shifts calibration and
  decision strobes alike, so the residual lies between 0 and 1 step,
  one-sided, and the offsets of the mismatch run sit between -1.72 and
  -0.15 mV. The logic drives HALF high through the calibration frames, and
  the model rounds with it, but HALF drives no device in cesint_core yet.
- At slow with VSP = 0.8 V the set-point switch does not pass VSP within
  the window, and the trip sits 14% under Csp VSP / T (make datasheet). At
  0.94 V, the value that every bench uses, and up to 1.1 V the trip follows
  Csp VSP / T at every corner; keep VSP at 0.9 V or above.
- The trim rows are judged on the comparator and trim array schematics. The
  extracted core adds about 95 fF of wiring on XP and XN that no trim bench
  sees; the mismatch run on the extracted core trims codes 23 to 53 and
  lands within 1.72 mV. The trim step misses its stretch bound of 1.0 mV at
  the three corners (1.08 to 1.10 mV) and at three crossings.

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
`.ci/run`, which installs the Python packages and calls `make test`.
`make crossings` runs the block benches and the whole bench once at each
crossing, outside CI, and writes build/crossings.md. `make datasheet` runs the
whole, trim and model benches at the three corners and the trip at two more
set-point voltages, outside CI, and redraws the datasheet's curves in doc/.
`make png` redraws doc/cesint_core.png.

The project needs these tools: `signoff` (the sign-off command), ngspice 45
with XSPICE and d_cosim, xschem, Magic, Netgen and KLayout, Icarus Verilog,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME,
Python 3 with numpy and pytest (and matplotlib for `make datasheet`), and the
sky130A kit under PDK_ROOT. The specification also names scipy; no measurement needs it
yet, so it is not installed.

Only `SIGNOFF PASS` on the last line of `signoff run` is a sign-off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (pixel, setpoint, sink, sampler, comparator, trim_array, driver, delay_rise); trim_array.sch is written by trim_array.py, the others are kept by hand |
| layout/ | the Magic script that draws cesint_core, and the set point alone for the bench's reference charge |
| spice/ | cesint_core and cesint levels, the d_cosim and gate-netlist wrappers of the logic |
| rtl/, synth/ | cesint_ctrl in SystemVerilog, its Makefile fragment and Yosys script |
| model/ | cesint_model, the real-number model of the analog path |
| flow/ | the OpenROAD flow script of cesint_ctrl, its configuration, SDC and timing script |
| benches/ | sign-off benches and the crossings configuration; benches/blocks/ holds the block benches, benches/model/ the model bench's decks and records |
| scripts/ | frame, linearity, crossings and model measurements, the model bench, gate netlist writer, datasheet curves, layout snapshot |
| tests/ | pytest of the measurements; tests/cases/ holds their inputs, tests/faults/ the planted faults, tests/logic/ the Icarus benches of the logic |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review, design failures, the layout snapshot |
