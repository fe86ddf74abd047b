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
clock edge except S1 and S2, which the logic registers on the falling edge, so
each opens 25 ns into the slot after its last and the window between the two
openings is four clock periods at every corner. Integration starts when RST
falls at 50 ns and A is held at 75 ns, once COL has settled to its lag behind
the ramp. INJ takes BP from VSS to VSP at 100 ns, which lifts PD by
Csp VSP / C_node, and B is held at 275 ns. The comparator decides in slot 6,
and ABOVE takes the decision at the next frame's first edge.

| Slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| RST | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| S1 (falling edge) | 1 | first half | 0 | 0 | 0 | 0 | 0 | second half |
| S2 (falling edge) | 0 | 0 | second half | 1 | 1 | first half | 0 | 0 |
| INJ | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 0 |
| CMP | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |

A calibration frame is the same frame with INJ held at 0 and COND drawing
2 uA from PD in slots 7 and 0, so that the reset ends at the level of a lit
reset and the comparator is trimmed at the common mode of a decision at the
trip. Frame 0 is a warm-up, frames 1 to 6 decide one trim bit each, most
significant first, and READY rises with the decision of frame 7.

## Results

The figures below are from one CI run of commit a21c0be on a clean clone
(`.ci/run`, which runs `make test`: `signoff run signoff/cesint.toml` and
`signoff run signoff/cesint_core.toml`). Decks that include the core run its
Magic extraction (C only) with the switch drivers and the logic from their
schematics; signoff labels these rows "on the schematic" because the drivers
are not drawn. The comparator and trim rows run the comparator and trim
array schematics alone. The margin is how far the worst figure sits inside
its limit.

| Row | Limit | tt | slow | fast | Margin | Netlist |
|---|---|---|---|---|---|---|
| Offset after calibration (mV) | at most 3 | 0.72 | 0.71 | 0.32 | 2.28 | extracted core |
| Same, fixed-seed mismatch, 10 samples a corner (mV) | at most 3 | 0.28 to 1.20 | 0.57 to 1.97 | 0.12 to 1.06 | 1.03 | extracted core |
| Enable to first valid decision (us) | at most 5; stretch 3.5 | 3.31 | 3.31 | 3.31 | 1.69; 0.19 | extracted core |
| Wrong decisions at 1.6 and 2.4 uA | 0 | 0 | 0 | 0 | | extracted core |
| Wrong decisions at 50 uA (project row) | 0 | 0 | 0 | 0 | | extracted core |
| Wrong decisions at 1.6 uA right after 50 uA (project row) | 0 | 0 | 0 | 0 | | extracted core |
| Follower gain (V/V) | at least 0.75 | 0.851 | 0.850 | 0.850 | 0.100 | extracted core |
| Linear range at the node (V) | at least 0.3, at slow | | 0.539 | | 0.239 | extracted core |
| Active power (uW) | at most 110, at tt | 47.7 | | | 62.3 | extracted core, gate-level logic |
| Power-down current (uA) | at most 2, at fast 85 C | | | 0.013 | 1.99 | extracted core, gate-level logic |
| Decision noise sigma, estimate from .noise (mV) | stretch, at most 1.5 | 0.37 | 0.29 | 0.42 | 1.08 | extracted core |
| Offset before trim, sigma of 10 samples (mV) | none | 4.20 | | | | extracted core |
| Trip current (uA) | none; set point 1.966 | 1.956 | | | | extracted core |
| Trip with a 2 pF photodiode (uA) | within 2% of the 1 pF trip (project goal) | 1.956 (0.02%) | | | 1.98 points | extracted core |
| Comparator decision at 1 mV (ns) | at most 20 (project row) | 3.75 | 6.04 | 2.67 | 13.96 | schematic |
| Comparator tail current held (project row) | at least 0.95 | 0.994 | 0.997 | 0.993 | 0.043 | schematic |
| Strobe history (mV, project row) | at most 0.1 | 0 | 0 | 0 | 0.1 | schematic |
| DEC holds through the comparator's reset (project row) | 1 | 1 | 1 | 1 | | schematic |
| Trim range below and above mid-scale (mV, project rows) | at least 22 | 35.2 | 35.3 | 34.2 | 12.2 | schematic |
| Trim step about mid-scale (mV, project row) | stretch, 0.7 to 1.0 | 1.10 | 1.09 | 1.08 | missed by 0.10 | schematic |
| Trip current of the real-number model | within 5% of the transistors' (goal) | not built | | | | model |
| Logic bench, reset test, OpenROAD flow | locked rows | not built | | | | |

The set point Csp VSP / T is 1.966 uA at tt, 2.211 at slow and 1.737 at
fast, measured in the same runs; the staircase reads 69.3, 60.4 and 80.1 mV
at the sampled difference per microampere. After calibration the trim codes
of the mismatch run span 23 to 53. The noise estimate includes the
photocurrent's shot noise (0.078 to 0.093 mV) and the set-point switch's kT/C
(18 to 26 uV).

cesint_core (signoff/cesint_core.toml, same run): DRC clean, LVS match,
C-only extraction, follower gain on the core alone met, 210.3 x 109.2 um
(22960 um2, against the project's own bound of 26000 um2), and the planted
layout fault (a missing via on PD) caught by LVS. In signoff/cesint.toml the
planted circuit fault (the comparator's tail reset tied off) is caught by
the strobe history row. The run took 38 minutes on 8 cores shared with
other work on the machine.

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

## Open items

signoff/pending lists what is not met or not built, and `make test` prints
it. In short:

| Item | State |
|---|---|
| Real-number model, its records and the model's agreement row | not built |
| Logic bench, Icarus reset test, OpenROAD flow and their rows | not built |
| Datasheet | not built |
| Planted fault that moves a figure of the model, planted logic fault | not built |

## Known limitations

These hold no binding row back, so they are not on signoff/pending.

- The trim units are mult copies, which share one mismatch draw, so the
  mismatch run overstates the error of the high bits. That is a pessimism of
  the run, not an unmet figure.
- The search truncates rather than rounds: the fixed half-unit imbalance
  between the two trim arrays shifts calibration and decision strobes alike,
  so the residual lies between 0 and 1 step, one-sided, and the offsets of
  the mismatch run sit between -1.97 and -0.12 mV. A half unit switched by
  INJB, present only in calibration strobes, would make it round.
- The trim rows are judged on the comparator and trim array schematics. The
  extracted core adds about 95 fF of wiring on XP and XN that no trim bench
  sees; the mismatch run on the extracted core trims codes 23 to 53 and
  lands within 1.97 mV. The trim step misses its stretch bound of 1.0 mV at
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
crossing, outside CI, and writes build/crossings.md. `make png` redraws
doc/cesint_core.png.

The project needs these tools: `signoff` (the sign-off command), ngspice 45
with XSPICE and d_cosim, xschem, Magic, Netgen and KLayout, Icarus Verilog,
Yosys with read_slang, Python 3 with numpy and pytest, and the sky130A kit
under PDK_ROOT. The specification also names scipy; no measurement needs it
yet, so it is not installed.

Only `SIGNOFF PASS` on the last line of `signoff run` is a sign-off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (pixel, setpoint, sink, sampler, comparator, trim_array, driver); trim_array.sch is written by trim_array.py, the others are kept by hand |
| layout/ | the Magic script that draws cesint_core, and the set point alone for the bench's reference charge |
| spice/ | cesint_core and cesint levels, the d_cosim and gate-netlist wrappers of the logic |
| rtl/, synth/ | cesint_ctrl in SystemVerilog, its Makefile fragment and Yosys script |
| benches/ | sign-off benches and the crossings configuration; benches/blocks/ holds the block benches |
| scripts/ | frame, linearity and crossings measurements, gate netlist writer, layout snapshot |
| tests/ | pytest of the measurements; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design review, design failures, the layout snapshot |
