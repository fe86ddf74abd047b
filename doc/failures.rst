Design failures
===============

Each note gives a failure met while building cesint, its cause and its fix.

Front end
---------

Follower sized on the wrong models
   The first sizes came from the binned models in libs.tech/ngspice, which
   have only one L bin for nfet_03v3_nvt. The sizes were redone on the
   continuous models that the sign-off command loads.

Photodiode junction found no model
   A plain D element has no model in the continuous set. The bench uses the
   kit's subcircuit sky130_fd_pr__diode_pw2nd_05v5 as an X element, with area
   and perimeter in square microns and microns.

Mirror starved at slow
   The BEN series switch on IBIAS (nfet_01v8 1/0.5) dropped so much at slow
   that SNK carried 2.8 uA and COND 1.1 uA. It is now nfet_01v8_lvt 3/0.5.

Driver leakage in power-down
   Driver pfets at L 0.15 leaked 0.78 uA at fast and 85 C. They are now at
   L 0.25, and the drivers leak 0.2 nA.

Reset level low at slow
   A 1/0.5 reset switch reset the node to 0.83 V at slow. It is now 3/0.5,
   which gives 0.89 V.

Follower settling
   Transmission gates of W 1 and a follower of W 8 settled with a time
   constant of 9.9 ns. Gates of W 2 and a follower of W 16 give 7.6 ns.

Reset feedthrough pedestal
   The reset switch's charge feedthrough moves PD by a few millivolts when
   RST falls. With S1 opening 3 ns later, A was held before COL had followed,
   and B, 200 ns later, saw the whole step: 3.9 mV between A and B that a
   calibration frame cannot see, because it samples A and B on one edge. The
   whole bench read -2.6 mV of offset at typical. The delay stage of
   driver_delay now loads a 55 fF MIM instead of 10 fF, so S1 opens 7.3 ns
   after RST at typical (4.8 ns at fast, 14.9 ns at slow), and the offset
   reads -1.2 mV at typical. Revision 2 replaced the delay cell: S1 opens
   25 ns after RST, on the falling clock edge.

Staircase read a disturbed first step
   In the first cut, the first staircase frame followed the reference
   frame, whose window is dark, and reset from a higher level, so its
   sampled difference sat 2 mV off the staircase and the flip was taken
   against it (5.9 mV at slow, sample 7). A frame at the centre current now separates the two, in the
   whole and core_offset benches.

Injection reached B
   INJ moved at the start of slot 5, while S2 was still closed. A's step
   reached B through the comparator's input pair, and COL had not settled
   from it when S2 opened, so 1 to 2.5 mV stood between A and B that a
   calibration frame, with INJ off, never sees. INJ now rises at the start of
   slot 4, 50 ns before S2 opens, and the offset at typical fell from 1.2 to
   0.2 mV.

Conditioning cut kicked the mirror
   With the set point on the node, calibration frames read 1.49 mV between
   A and B in the dark at typical, where decision frames at the trip read
   0.03 mV, and the offset came out at 1.14 mV. COND opened the 2 uA
   conditioning branch when RST fell, its drain swung down and kicked the
   mirror gate that the column sink shares, and COL rose by 2.5 mV and was
   still 1.7 mV high when A was held 25 ns later. A second switch, on
   CONDB, now steers the branch to VDD while COND is low, so the mirror
   never sees the cut. Calibration frames read -0.06 mV and the offset at
   typical fell to 0.19 mV.

Extracted set point larger than its schematic
   On the extracted core the trip sat 0.094 uA above the set-point charge
   that the bench measured, which read as 5.8 mV of offset at typical.
   Magic extracts 18 fF between the plates of a 14 um MIM beyond the
   device itself, so the drawn Csp carries 4.6% more charge than the
   schematic setpoint that served as the bench's reference. The layout
   script now also draws the set point alone with the same procedure, the
   bench's reference instance is that extraction, and the offset at typical
   reads 0.36 mV. The larger Csp moved the trips up by the same 4.6%, so
   VSP went from 1.0 to 0.94 V to keep the margins at the two capacitor
   corners equal.

Photodiode charge step at 0.1 V forward
   A copy of the whole deck with a 0.1 ns step limit stopped in the 50 uA
   frame with PD at -0.100 V. The kit's pw2nd diode model steps its
   sidewall charge at 0.1 V of forward bias. The bench's photodiode is now
   drawn as area only, 1135.5 um2 for the same 1.0 pF at 1.2 V, and the
   deck finishes at 0.1 ns.

Whole deck stops at 0.2 ns
   With a 0.2 ns step limit the whole deck still stops at 4.110 us, on
   every version of the design, with every node static. The time points
   drift 4e-22 s a step short of the clock edge, and ngspice then forces a
   step of about 1e-19 s that no source current can meet. Delaying the clock
   by 1 ps moves the stop with it, and limits of 0.1, 0.15 and 0.25 ns all
   pass, so the deck does not depend on its step limit. No deck or circuit
   mend exists; minbreak and delmin had no effect in this ngspice.

Comparator
----------

B's step reached A through the tail
   With the input pair's well on the tail node, B's step when S2 closes at
   slot 3 (150 mV at the trip) reached A through the gate-to-body
   capacitance and the floating tail: 2.6 mV on A at slow, which calibration
   cannot see, because it moves A and B together. The well is on VDD now, and
   the offset at slow fell from 2.0 to 0.7 mV. The body effect cut the trim
   step at fast from 0.89 to 0.65 mV (range +/-20.6 mV), so the trim MIMs grew
   from 1 um to 1.1 um a side, for 0.83 mV and +/-26 mV.

Tail floated between strobes
   With the pair widened, a strobe after a common mode 400 mV lower moved
   the threshold at code 8 by 0.91 mV, because the tail node kept a level
   that followed the frame's history. An nfet now holds the tail at VSS
   while CMP is low, and the history figure reads 0 mV at every corner.

Leakage into the held tail
   With the tail held at VSS a regular-Vt tail switch leaked 0.35 uA at
   fast. The switch is hvt and leaks 1.2 nA.

Trim step fell with the wider pair
   The wider input pair loaded XP and XN, and the step fell to 0.74 mV at
   fast with a range of 23.4 mV. The trim unit went from 1.1 to 1.13 um a
   side, for 0.79 to 0.91 mV at the three corners.

Common mode not applied
   A measured value did not survive `destroy $curplot`, so `alterparam vcm`
   failed and the comparator bench ran at 0.9 V. Every carried value is
   declared before the first analysis.

Latch hysteresis
   The NOR latch loaded the comparator's outputs differently in each state.
   An inverter now buffers each output.

Trim step against corners
   Regular-Vt gate-capacitor units turned off as XN rose at slow, and ideal
   capacitors still left the step 1.4 times larger at fast than at slow,
   because I/gm rises with temperature. MIM units, whose capacitance corner
   runs against I/gm, hold the step within 0.89 to 1.01 mV.

Trim bit line bounce
   Weak trim drivers let the bit-5 line bounce, and the step from code 31 to
   32 went negative at fast. Each side is now driven by its own inverter,
   widened with the bit weight.

Floating trim nodes
   The node between two series MIMs had no DC path and the operating point
   was singular. Each such node now has a path to VSS.

Trim units stalled the whole bench
   Units made of series MIMs and an nfet gate capacitor whose source and drain
   floated made the whole bench stop with "Timestep too small" at comparator
   strobes and trim changes: the gate capacitor's channel charge had nowhere
   to go but the floating node. Units are now three series MIMs to a node
   that an lvt nfet grounds, with an off nfet holding each inner node. Diode
   bleeders worked but made the transient several times slower.

Tail mirror in triode
   With the input pair at L 2 the tail node sat near VDD. The pair is now at
   L 0.5.

Power-down leakage
   pfet_01v8 at L 0.15 in the comparator's logic leaked 1.3 uA at fast. They
   are hvt now, and the comparator leaks 1.1 nA.

Logic and benches
-----------------

Two clock edges a cycle in d_cosim
   An input bridge with a band between its thresholds gives x on every edge,
   and Verilog counts 0 to x and x to 1 as two rising edges. The bridges have
   one threshold at half the supply.

Registers stuck at x in d_cosim
   An input that starts low gives Icarus no edge, so EN low never reset the
   registers. The wrapper holds EN unknown for the first 2 ns, and its fall
   to 0 resets every register.

Yosys saw undriven outputs
   Yosys did not know the kit cells' pin directions until the Liberty file
   was read with read_liberty -lib ahead of the RTL.

Whole bench stalled at the first clock edge
   With 2 uA on the photodiode from t = 0 and the logic still in its
   power-on state, PD started forward biased and recovered slowly, and the
   transient stopped with "Timestep too small" at the first events of
   d_cosim. The photocurrent now comes on at 50 ns.

Failed measure kept the trim code at 0
   A node name built from a loop variable (trim$&bit) found nothing, and the
   measure kept its old value. Each bit is measured by name.

Layout
------

Contacts across abutted guard rings
   Magic forbids contacts that overlap across subcells. The rings are spaced
   0.6 um apart.

MIM too close to other m3
   Via3 drops and trim lines sat within 1.34 um of the capacitors (capm.11).
   Every m3 line now keeps 1.6 um from the arrays.

Trim strips shorted to the ring
   The first strips drawn for single-finger bleeds and switches tied both
   to the ring and shorted the inner nodes to VSS. A test extraction caught
   it, and the strips were redrawn.

Estimated loads in the LVS netlist
   The leaves' estimated wire loads are ideal capacitors, which LVS refuses.
   They are gone from the leaves now that extraction gives the wiring.

A and B coupled side by side
   A and B ran down to the input quad as a pair of m3 lines 0.6 um apart,
   which extracted as 4.1 fF between them. After the 50 uA frame B holds
   near 0 V, and when S2 closed in the next frame its 1.2 V step kicked the
   held A up by 10 to 12 mV, so the 1.6 uA frame after the overload read
   above the set point at fast (CI run, extracted core). A VSS line on the
   axis now runs between A and B, 0.8 um from each, and the coupling is
   1.3 fF; the same frame reads 6.6 mV below the set point at fast.

Model and logic
---------------

DC sweep after a transient
   In one ngspice deck a DC sweep run after a transient left PD at 0.655 V
   while its source sat at 1.0 V through 10 ohm, and the follower's gain
   read 0.57 in place of 0.85. The model bench's front-end deck now runs
   the sweep first and resets before every analysis.

Common mode lost in the trim deck
   The model's trim deck read COL's level into a vector of a plot it had
   destroyed, so the common mode stayed at its default; the log scan caught
   the error. The vector is declared first.

Follower with no cut-off
   The first fit looked for the node voltage where the follower stops, but
   the nvt follower follows PD down to 0 V at every corner. The model clips
   COL at its value with PD at its floor.

Icarus with unknown controls
   A records run hung while EN had never had an edge and every control was
   x. The records bench drives EN from x to 0, and the model keeps two-state
   copies of its controls, so DEC is never x.

A weak first trim fault
   A trim unit drawn twice as wide gave a 2.65 mV step and a worst noisy
   calibration of 3.29 mV, a marginal catch. The planted fault is a unit of
   one MIM in place of three in series (3.44 mV a step).

Input bound on two outputs
   The flow's bound from EN to the registers also covered the BEN and CLR
   outputs, whose 45 ns output delay turned it into -40 ns of slack. The
   bound now ends on registers only, and BEN and CLR keep their own output
   delays.

Slow Liberty corner
   The flow started with ss at 100 C, signoff's default for sky130hd; at
   1.6 V the cold ss corner is slower (2.34 against 2.61 ns of setup slack),
   and it matches the project's -40 C slow corner, so the flow times ss at
   -40 C.

Model blind to a slip in the trim arrays
   The model took one step and an offset from the thresholds at codes 31
   to 33, so with bit 5's second cell on bit 4's gate line the thresholds
   no longer rose, the model bench could not fit a step and exited, and
   the planted fault went uncaught. The model now sums each bit's weight,
   measured on the extracted core at mid-scale, at the codes one bit away
   from it and with HALF high, and a threshold outside its predicted span
   is bisected again over the whole range.

Set point short at slow with a low VSP
   The datasheet's sweep of VSP found that at slow with VSP = 0.8 V the
   reference instance measured 78% of Csp VSP and the trip sat at 1.62 uA.
   The 1/0.35 um lvt PMOS that takes BP to VSP has too little overdrive at
   -40 C to settle within the window. Not mended: every bench and the
   datasheet use 0.94 V, and the datasheet asks for 0.9 V or above
   (design review row 35).

Revision 3
----------

Set-point charge depended on the time step
   ngspice's ``meas integ`` across the switch's edge read 0.1373 pC with a
   0.1 ns step and 0.1254 pC with 0.5 ns at VSP = 0.3 V, while the waveform
   integrated to 0.1254 pC in both. The benches now read every set-point
   charge off the ``integ()`` running integral at both ends of the window.

Break-before-make driver released BP before S1 opened
   The first driver_bbm dropped HOLD 0.1 ns after its input, while S1 opens
   about 0.5 ns after the same logic edge, so the hold switch's dip on BP
   (about 3 mV) reached A. A 0.42/4 pull-down now delays the make edge
   alone, and HOLD falls 0.3 to 0.5 ns after S1 opens.

INJ turned on before S2 had closed
   With S2 behind delay_rise and INJ on driver_bbm alone, the set-point gate
   closed 0.05 ns before S2 at typical (whole bench). INJ now passes its own
   delay_rise before driver_bbm, so the make edge comes a whole driver_bbm
   after S2's: 1.5 to 2.6 ns at the corners (switch_order).

S2 margin at sf, cold
   With a 1.5 um2 gate load, delay_rise gave S2 only 0.40 ns after S1 at
   sf, 1.62 V, -40 C. A tuning deck with lumped 15 fF loads had read
   0.66 ns there, because the extracted core loads S1 more. A 2 um2 load
   gives at least 0.58 ns everywhere checked.

Unsigned trim wrapped in the model
   ``(trim - 32)`` on a 6-bit unsigned trim wrapped below code 32, so every
   negative offset calibrated to code 0 in the logic bench. The term is now
   taken in real numbers.

Control variable clashed with a net
   In the logic co-simulation decks a control variable ``half`` clashed
   with the net ``half`` ("indexing a scalar"). The net is now ``hlf``.

Three-MIM trim unit too small on the extracted core
   About 95 fF of wiring on XP and XN halved the step, and the range was
   +/-14 mV. The unit is now two MIMs in series.

Small trim bits weak on the extracted core
   Each cell carries fixed wiring on Y whatever its size, 1.3 fF for one
   unit against 0.4 fF a unit in a 16-unit cell, so bits 0 to 3 fell 2 to
   31% below binary, the carry from code 31 to 32 read 2.2 to 2.7 mV and
   the whole bench calibrated to 2.28 mV. The small cells' MIMs are now
   sized from the extraction (1.31 um for bit 0 and the half unit down to
   1.12 um for bits 4 and 5).

Trim bench read stale frames
   At fast an accumulated ``stop when time =`` was skipped, so the run went
   on to the end and later frames re-read old values. The core trim bench
   now keeps one ``stop when time >`` at a time and prints no figures if a
   frame ran past its stop.

Trim step high at slow
   The whole array's step read 1.05 to 1.09 mV a code at slow on the
   extracted core (CI run of cabe350), whose MIMs run high. A unit's
   weight is the difference between its on and off states, and the off
   state is held down by the fixed wiring on Y, so the weight rises
   faster than the MIM while the node's total rises slower. Every MIM
   3.6% smaller shrank the total with the units and read 1.127 mV. A
   fixed 3 um MIM from each integration node to VSS adds the same
   capacitance to both totals and scales every bit alike. A 3.5 um one
   took the step at fast to 0.749 mV (run of 1b6ff6a), too near 0.7.

HALF's shift read low at fast
   core_trim read HALF's shift as 0.386 step at fast on the extracted
   core (CI run of cabe350). At the default reltol of 1e-3 a bisected
   threshold moved by up to 0.1 mV with the path of decisions that
   reached it, and the same code read 0.2 mV apart in one run. At reltol
   1e-4 repeated codes agree within 0.02 mV, and a copy of the deck that
   measures codes 32 and 33 with and without HALF on the layout of
   dd62d2f puts the half unit at 0.496 to 0.50 of bit 0's step at the
   three corners, so the unit was never short. The deck now runs at
   reltol 1e-4. At fast the threshold with HALF still moves by 0.04 mV
   with the codes measured before it, and the deck reads 0.433 step there
   after code 63 (run of 875c053).

Trim range short at ff, 1.62 V, -40 C
   With the fixed 3 um capacitor the step fell to 0.597 mV and the range
   to 20.4 mV at ff, 1.62 V, -40 C with low passives, where make
   crossings had read 0.746 mV and 23.2 mV (run of 033f1a3), while ss,
   1.62 V, 85 C still read 1.064 mV (core_trim at the crossings, extracted
   core, run of 875c053). Low MIMs and a cold pair shrink the step
   together, so a fixed capacitor that brings the hot crossings down
   takes the cold ones below the budget. It stays on signoff/pending.

Signed offset at typical read from its bracket
   With a fixed capacitor of 3 or 3.5 um the whole bench read +0.459 and
   +0.457 mV at typical against +/-0.42 mV, at code 33 (runs of dd62d2f
   and 1b6ff6a, extracted core). Its five bisection frames bracketed the
   flip within 0.26 mV and printed the middle, as coarse as the row's
   margin. The bench now bisects over seven frames, to 0.06 mV, and with
   the fixed capacitors and the sampler's shielding reads +0.235, -0.273
   and +0.059 mV at tt, slow and fast, at codes 33, 32 and 34 (runs of
   8814757). A rounding search leaves up to half the local step, 0.43 mV
   at a 0.86 mV step, so the row holds where each corner's offset happens
   to fall rather than at every possible offset.

Model step taken from the schematic
   Once the trim cells were sized for the wiring that only the layout has,
   the schematic's carry went negative and the model read a step of
   0.35 mV, and model_calibration failed at 5.50 mV at fast. The model now
   takes its step and offset from the extracted core at codes 31 to 33.

A follows the set-point step after its hold
   A moved 0.88 to 1.14 mV with the set-point step, through 0.86 fF of
   wiring to COL and 1.34 fF to B in the extracted core: the hold plates'
   top plates faced each other across the axis (0.55 fF), COL's m2 crossed
   under A's riser and ran beside A's m2, each gate's strips carried
   0.23 fF across the gate, and in the quad A's and B's risers passed the
   other's lower halves, whose gate heads faced the upper row's (0.65 fF).
   COL now reaches B's gate round the capacitors, the gates' strips have
   one contact and staggered vias, the plates' bottom-plate strips sit
   between the top plates, and A and B change sides between the quad's rows
   under VSS and VDD shields. A now sees 0.111 fF from COL and 0.077 fF
   from B and moves 0.085, 0.075 and 0.097 mV at tt, slow and fast (a_vsp,
   extracted core, commit e1c829c; design review row 46). With the same
   layout the whole bench at tt calibrates to code 33 instead of 32 and
   reads +0.59 mV signed against -0.36 mV (five-frame bisection): the
   last bit's decision sat within about 0.1 mV of flipping, and the changed coupling of A and B to
   XP, XN and the tail tips it (with those capacitors taken from the
   earlier extraction, and only with all of them, the run returns to
   code 32).
