# cesint

cesint is a monitor-photodiode receiver for the automatic power control of a
laser, on SKY130 (sky130A) at 1.62 to 1.98 V and -40 to 85 C. The photocurrent
discharges a floating node for a 200 ns window after a soft reset. A double
sampler holds the follower output just after the reset and at the end of the
window, and a StrongARM comparator decides, once every 400 ns, whether the
difference exceeds the set point injected from VSP. At every enable the logic
trims the comparator's offset by a successive-approximation search with the
set point held off and 2 uA drawn from the node, so that the trim is found at
the common mode of a real decision. READY rises 3.31 us after EN.

```
                 VDD                VDD
                  |                  |
  RST ---||  reset switch       follower (nvt)
                  |                  |
  PD  ------------+------------------+ gate      COL
 (photodiode)     |                  +-----------+-----------------+
             Cint 1 pF MIM      CLR --|| clamp   |                 |
                  |                        SEL --|| select     S1 TG          S2 TG
                 VSS                             |                 |               |
                              COND --|| 2 uA     sink 5 uA         A --+-- Csp -- VSP/VSS (INJ)
                                     (from PD)   (IBIAS mirror)    |   +-- Chold       B -- Chold, dummy
                                                                   |                   |
                                                           comparator: PMOS StrongARM, 6-bit trim,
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
| VSP | input | set-point voltage; 0.522 V puts the trip at 1.99 uA at typical |
| PD | analog | integrating node, photodiode cathode |
| READY | output | high from the first valid decision until EN falls |
| ABOVE | output | 1 when the last frame's photocurrent was above the set point |
| TRIM[5:0] | output | calibrated trim code, for test |

## Frame

A frame is 8 clock periods of 50 ns, and every control changes on the rising
clock edge. S1 and S2 reach the sampler through one matched delay cell, so
they open 7 ns after their edges at typical (5 ns at fast, 15 ns at slow) and
the window between them stays 200 ns. In a normal frame A is held just after
the reset, INJ lowers A by k_inj VSP from slot 4, B is held at the end of
slot 4, and the comparator decides in slot 6. ABOVE takes the decision at the
next frame's first edge.

| Slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| RST, S1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| S2 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 |
| INJ | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 |
| CMP | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |

Calibration frames hold COND (2 uA from the node) on throughout, close S1 and
S2 together from slot 7 to slot 4, keep INJ off and strobe in slot 6. Frame 0
is a warm-up, frames 1 to 6 decide one trim bit each, most significant first,
and READY rises with the decision of frame 7.

## Results

Every figure below is from the schematic: leaf cells netlisted from xschem
with estimated wire loads, and the logic through d_cosim in Icarus (power
benches: the synthesised gates on the kit's transistor netlists). No layout is
drawn yet. Every figure comes from one run of `signoff run
signoff/cesint.toml` (`make test`) on this design. Corners: tt (1.80 V, 27 C), slow (ss, 1.62 V,
-40 C, high passives), fast (ff, 1.98 V, 85 C, low passives).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Offset after calibration (mV) | at most 3 | 0.73 | 0.61 | 0.38 | met |
| Offset after calibration, 10 mismatch samples a corner (mV) | at most 3 | 0.37 to 2.28 | 1.19 to 3.30 | 0.09 to 0.76 | missed by 1 of 30 samples, pending |
| Enable to first valid decision (us) | at most 5 (stretch 3.5) | 3.31 | 3.31 | 3.31 | met |
| Wrong decisions at 2.4, 2.4, 1.6, 1.6 uA | 0 | 0 | 0 | 0 | met |
| Wrong decisions at 50 uA (project row) | 0 | 0 | 0 | 0 | met |
| Wrong decisions at 1.6 uA right after 50 uA (project row) | 0 | 0 | 0 | 0 | met |
| Offset before trim, sigma of 10 samples (mV) | reported | 4.10 | | | reported |
| Follower gain (V/V) | at least 0.75 | 0.851 | 0.850 | 0.851 | met |
| Linear range at the node (V) | at least 0.3 at slow | | 0.633 | | met |
| Active power (uW) | at most 110 at tt | 45.1 | | | met |
| Power-down current, worse of dark and 2 uA lit (uA) | at most 2 at fast | | | 0.013 | met |
| Decision noise sigma, an estimate from .noise (mV) | stretch 1.5 | 0.25 | 0.19 | 0.31 | met |
| Trip current on transistors (uA) | reported | 1.99 | | | reported |
| Trip current of the model (uA), agreement within 5% | | | | | model not built, pending |
| DEC holds through the reset (project row) | 1 | 1 | 1 | 1 | met |
| Decision time at 1 mV (ns, project row) | at most 20 | 5.7 | 8.0 | 5.2 | met |
| Trim range below / above mid-scale (mV, project rows) | at least 22 | 31.1 / 31.1 | 31.2 / 31.2 | 26.2 / 26.2 | met |
| Trim step about mid-scale (mV, stretch) | 0.7 to 1.0 | 0.98 | 0.97 | 0.83 | met |

With one VSP for every corner the trip moves with the node capacitance: the
whole bench centres its staircase on 1.98 uA at tt, 2.30 uA at slow and
1.67 uA at fast. The decisions at 1.6 and 2.4 uA hold at every corner, with
about 4% of margin at slow and fast. The calibrated code is 32 at each
corner, and S1 opens 7.3, 14.9 and 4.8 ns after RST falls.

The logic bench, the reset test, the OpenROAD flow, the real-number model, the
layout of the core, the datasheet and the four planted faults are not built
yet. They, and every row that is not met, are listed in signoff/pending,
which `make test` prints.

## Use

Set up and run the whole bench at the typical corner, then the tests and the
sign-off:

    make sim
    make test

`make` builds everything from source: the xschem netlists of the leaf cells
into build/xschem, the Icarus image of cesint_ctrl, and its Yosys synthesis to
sky130_fd_sc_hd with the SPICE gate netlist into build/logic. `make test` runs
pytest on the measurement scripts and `signoff run` on each configuration in
signoff/, then prints signoff/pending. CI runs `.ci/run`, which installs the
Python packages and calls `make test`.

The project needs these tools: `signoff` (the sign-off command), ngspice 45
with XSPICE and d_cosim, xschem, Icarus Verilog, Yosys with read_slang,
Python 3 with numpy and pytest, and the sky130A kit under PDK_ROOT. The
specification also names scipy; no measurement needs it yet, so it is not
installed.

Only `SIGNOFF PASS` on the last line of `signoff run` is a sign-off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (pixel, sink, sampler, comparator, driver, driver_delay), written by gen_frontend.py and gen_comparator.py |
| spice/ | cesint_core and cesint levels, the d_cosim and gate-netlist wrappers of the logic |
| rtl/, synth/ | cesint_ctrl in SystemVerilog, its Makefile fragment and Yosys script |
| benches/ | sign-off benches; benches/blocks/ holds the block benches |
| scripts/ | frame and linearity measurements, gate netlist writer |
| tests/ | pytest of the measurements; tests/cases/ holds their inputs |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
