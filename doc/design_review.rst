Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Rows 1 to 11 come from that reading, rows 12 to
24 from reading the first cut at its netlists, benches and waveforms, and
rows 25 to 31 from the reading that led to revision 2, in which the
set-point charge moved onto the integrating node, rows 32 to 35 from
its runs, and rows 36 to 45 from the reading of revision 3, which adds the
transmission-gate set point, HALF, the new frame order and the trim arrays
drawn from identical unit chains. Each row is a failing case that was
worked through, the change it caused, and the bench or test that now covers
it. Severity follows the effect on a binding row: high breaks one outright,
medium breaks one at a corner or in some wake-ups, low is a wrong formula or
note. Where revision 2 replaced a fix, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Trimming in the dark with the set point off put the comparator at the
       dark level of COL, 0.2 V or more above the common mode of a real
       decision. The trim's weight follows the input pair's I/gm, which moved
       by 1.6 to 6 times between the two, so 5 to 20 mV of offset remained at
       decisions, and an offset bench at the calibration point could not see it.
     - Calibration frames draw 2 uA from the node (COND), so trimming happens
       at a decision's common mode. The tail is a current source from IBIAS
       and the pair is lvt. In revision 2 a calibration frame is a decision
       frame without INJ, COND acts in its reset slots only, and the offset is
       taken at the trip against the set-point charge measured in the same
       run.
     - whole: offset_mv at every corner and over mismatch
   * - 2
     - high
     - With EN low at ff, 1.98 V, 85 C and the clock running, two synchroniser
       flops and a clock-gating cell on the free-running clock drew 0.5, 0.5
       and 0.3 uA, which took power-down current to 2.1 to 2.4 uA.
     - The clock passes an AND gate with raw EN at the pin, and the
       synchroniser behind it is reset by EN low.
     - powerdown, with the logic as synthesised transistors
   * - 3
     - high
     - A PMOS-input StrongARM resets both outputs low, and a NAND latch then
       drives both outputs high, so DEC was lost outside the CMP slot and its
       capture raced the falling edge of CMP.
     - NOR SR latch, which holds through the reset. DEC is registered a full
       slot after the evaluation.
     - whole: wrong_decisions; comparator: decision_hold (project row)
   * - 4
     - high
     - At slow, regular nfet_01v8 and pfet_01v8 transmission gates left a dead
       band from about 0.68 to 1.05 V at COL, where the dark calibration level
       sat, so the search ran to one end.
     - lvt devices in both transmission gates; calibration at the decision's
       common mode keeps COL between 0.3 and 0.65 V at slow.
     - whole at slow: trim code and offset_mv
   * - 5
     - medium
     - A select switch between the follower and COL, gate at VDD, capped COL at
       1.2 to 1.36 V at fast, so A clipped while B did not and 2.4 uA read low.
     - The select switch sits between COL and the sink.
     - whole at fast: first 2.4 uA frame after READY
   * - 6
     - medium
     - RST held high in power-down let a dark node creep 0.2 to 0.4 V above its
       working level and a lit one draw its photocurrent from VDD.
     - RST is low in power-down, and the warm-up frame is a calibration frame
       with COND on.
     - whole: EN low for 1 us at 2 uA, then 2.4 uA first
   * - 7
     - medium
     - With a switched tail the trim step moved about five times between slow
       and fast, so a range of +/-20 mV and a step under 1.6 mV could not both
       hold.
     - Current-source tail. Budget of 0.7 to 1.0 mV a step and at least
       +/-22 mV of range at every corner.
     - trim: trim_range_low, trim_range_high and trim_step at every corner;
       model: step_mv at every corner
   * - 8
     - medium
     - A truncating search can leave a whole step, and with 1.2 mV of
       comparator noise and one strobe a bit, 2 to 4% of wake-ups end above
       3 mV, which a noiseless transient never shows.
     - A fixed half-step imbalance makes the search round. The model runs a
       thousand noisy calibrations, and more than 1% above 3 mV calls for a
       majority of three strobes on the last bits.
     - model: model_calibration at every corner (project row; the worst of
       1000 noisy calibrations is 1.78 to 2.01 mV, so one strobe a bit holds)
   * - 9
     - medium
     - With A sampled 50 ns after RST fell, both samples clipped above about
       20 uA at slow and ABOVE read 0 at ten times the set point.
     - A is held early in the window. In revision 2 S1 opens 25 ns after RST
       falls, on the falling clock edge, and at 50 uA A - B is still
       hundreds of millivolts positive.
     - whole: overload_errors (project row overload)
   * - 10
     - medium
     - With EN high while VDD ramps nothing resets the logic, and READY could
       rise on a code that was never searched.
     - EN must be low while VDD ramps and for three clock cycles after. This is
       a datasheet requirement, since there is no power-on reset.
     - logic_reset (Icarus reset test); doc/datasheet.md, operating
       conditions
   * - 11
     - low
     - The model's trim term, offset less code times step, cancels only
       positive offsets with an offset-binary code.
     - (code - 32 + 1/2) times the step.
     - model/cesint_model.sv; logic bench (codes 0 to 63 and beyond, both
       signs)
   * - 12
     - medium
     - One strobe a bit with a 1 mV step and 1.2 mV of noise: a chip 2.2 mV
       above the threshold of code 32 drops the top bit in about 3% of
       wake-ups and ends at code 31 with 3.2 mV left. Neither offset row sees
       it, because transients are noiseless.
     - The model runs 1000 noisy calibrations at every corner with the
       noise of the noise bench (0.22 to 0.33 mV from the comparator, 0.16
       to 0.24 mV of kT/C): the worst ends 1.78 to 2.01 mV from the trip, so
       one strobe a bit stays.
     - model: model_calibration at every corner (project row)
   * - 13
     - medium
     - A purely dark reference frame starts from an unsettled soft reset, so A
       is held about 2 mV low while B settles, and the subtracted reference
       shifts the measured offset by about +2 mV.
     - Replaced in revision 2. There is no reference frame: the offset is the
       flip current against the set-point charge of a second setpoint
       instance into a held node, over the measured window.
     - whole: offset_mv, setpoint_ua; tests/test_frames.py
   * - 14
     - high
     - With EN low, a lit node falls below ground until the lvt reset switch,
       gate and source near 0 V and drain at VDD, carries the photocurrent
       from VDD: up to 2.9 uA at fast, and the power-down bench was dark.
     - An nfet_01v8 clamp holds PD at VSS while EN is low (CLR). The
       power-down bench runs dark and lit at 2 uA and reports the worse.
     - powerdown: dark_ua, lit_ua, current_ua. Run once outside CI with
       the clamp's driver held low: 0.56 uA lit against 0.013 uA with the
       clamp, at fast (schematic)
   * - 15
     - medium
     - The linearity bench held the deviation of V(COL) to 2% of the node
       swing, which through a gain of 0.8 allows 2.5% of the output swing.
     - The deviation is held to 2% of the V(COL) swing over the same range,
       and the range is still reported as node swing.
     - linearity, and tests/test_linearity.py
   * - 16
     - high
     - The trim unit's switched capacitance is the difference of small MIM,
       junction and overlap capacitances, so the step follows the passives'
       corner and the parasitics rather than a ratio. By hand it falls to
       about 0.6 mV at fast and with low passives at typical, giving a range
       under +/-22 mV, and extraction may cut it by a further 40%.
     - Not fixed by a ratio. The unit is 1.13 um a side. With the leaves
       free of estimated wire loads, the trim bench (comparator and trim
       arrays from their schematics) reads 1.08 to 1.10 mV a code and
       +/-34 to 35 mV at the three corners, and at the crossings 0.82 mV a
       code and +/-26.0 mV with low passives up to 1.39 mV and +/-44.9 mV
       with high passives (make crossings). The extracted core adds about
       95 fF of wiring on XP and XN, which no trim bench sees; its mismatch
       run trims codes 23 to 53 and lands within 1.72 mV. Revision 3 moves
       the trim rows onto the extracted core (rows 43 and 44).
     - core_trim rows at every corner; make crossings;
       offset_calibrated_mismatch
   * - 17
     - medium
     - The matched S1 and S2 delay is shortest at fast (about 9 ns) where the
       follower settles slowest, so part of the reset-feedthrough pedestal
       stays on A - B there and lowers the trip.
     - Replaced in revision 2: S1 and S2 are registered on the falling clock
       edge and the delay cell is gone (row 27).
     - whole: offset_mv and s1_delay_ns at every corner
   * - 18
     - medium
     - INJ moves at the start of slot 5, up to 30 ns before S2 opens, so the
       coupling of A's step through the input pair to B is absorbed by COL,
       and calibration, which holds INJ off, cannot see it.
     - Replaced in revision 2. The set point now lifts PD in slot 2, 175 ns
       before S2 opens, and A never sees it. The pair's well moved from the
       tail to VDD, which removed a second path (B's step at slot 3 into A,
       2.6 mV at slow).
     - whole: offset_mv over corners and mismatch
   * - 19
     - medium
     - One VSP for every corner leaves the trip at about 2.3 uA at slow and
       1.7 uA at fast, so the 2.4 and 1.6 uA decisions keep only 4 to 5% of
       margin, about 7 mV at the sampled difference.
     - Replaced in revision 2: the trip follows only the capacitors' corner
       (row 25). One VSP in every bench, chosen so that the margins at the
       two capacitor corners are equal; the whole bench prints setpoint_ua.
     - whole: wrong_decisions, setpoint_ua and trip_ua at every corner
   * - 20
     - medium
     - A staircase of +/-4 mV centred on 2.0 uA never reaches the trip at slow
       or fast, so the offset row could not be measured there.
     - Already handled. The whole bench stops after the decision frames,
       centres the staircase on the trip found from the 2.4 and 1.6 uA frames,
       and resumes.
     - whole: offset_mv at every corner
   * - 21
     - low
     - The trim units are mult copies, which share one mismatch draw, so a
       fixed-seed run overstates the error of the high bits.
     - No change. It is a pessimism of the mismatch run, not an unmet
       figure: the README says so.
     - offset_calibrated_mismatch
   * - 22
     - medium
     - At the crossing of ff, 1.62 V and -40 C with low passives, the trim
       step scales to about 0.54 mV by hand, a range of +/-17 mV, under the
       +/-22 mV budget; at 85 C with high passives it is about 1.5 mV.
     - The schematic crossings run gives 0.82 mV a code and +/-26.0 mV
       there; see row 16.
     - make crossings
   * - 23
     - medium
     - After the 50 uA frame B holds near 0 V, so when S2 closes in the next
       frame B jumps by up to 1.5 V, and the coupling that is left through
       the pair's gate and overlap capacitance can move A by 3 to 4 mV in that
       frame.
     - The whole bench judges a 1.6 uA frame right after the 50 uA frame
       (project row overload_recovery), and two frames separate the overload
       from the staircase.
     - whole: recovery_errors at every corner
   * - 24
     - low
     - The 150 mV step of B quoted for row 18's second path does not follow
       from a frame at the trip, where B moves about 80 mV at slot 3.
     - Wrong as a fault, right as a note. The 154 mV step was read in the
       first cut's reference frame, whose window was dark. Revision 2 has no
       reference frame.
     - whole: recovery_errors
   * - 25
     - high
     - With the set point on A, the trip was k_inj VSP C_node / (A_SF T). The
       sampled difference per microampere was 81.8 mV at typical, 71.3 at
       slow and 95.9 at fast, and 69.2 and 99.9 at two process corners inside
       the ranges, where the trip reached 2.38 and 1.60 uA, on the edges of
       the 2.4 and 1.6 uA decisions.
     - Revision 2. Csp (setpoint leaf) lifts PD by Csp VSP / C_node while INJ
       is high, so the trip is Csp VSP / T and follows only the capacitors'
       corner. VSP is one value in every bench.
     - whole: decisions, trip_ua and setpoint_ua at every corner; crossings;
       trip_pd2p (project row, a 2 pF photodiode at typical)
   * - 26
     - high
     - Calibration frames (COND on, S1 and S2 on one edge, INJ off) left the
       comparator in another state than decision frames. In the first cut's
       mismatch run at typical, parts pinned within one step at code 32
       flipped in decision frames from -1.33 to +2.23 mV, because the tail
       node floats between strobes at a level that follows the frame's
       history.
     - A calibration frame is a decision frame without INJ. An nfet holds
       the comparator's tail at VSS while CMP is low, so every strobe starts
       alike; without it a strobe after a common mode 400 mV lower moved the
       threshold by 0.91 mV.
     - offset_calibrated_mismatch at every corner; comparator:
       strobe_history (project row, 0 mV at every corner)
   * - 27
     - high
     - With S1 opening about 5 ns after RST fell, A was held before COL's lag
       behind the ramp had built up, while B held the whole lag: A - B at the
       trip was short by 2.45 mV at fast and 1.34 mV at typical, which
       calibration frames do not carry, and a difference read between the
       hold capacitors cannot see it.
     - S1 and S2 are registered on the falling clock edge, so each opens 25 ns
       into the slot after its last and the window is four clock periods. The
       offset is the flip current against the set-point charge measured in
       the same run.
     - whole: offset_mv, s1_delay_ns; tests/test_frames.py (known answers
       for a factor of 2, a swapped sign and a missing frame)
   * - 28
     - medium
     - In the dark a soft reset creeps 30 to 95 mV above a lit one, so a dark
       calibration runs at a higher common mode than decisions. The first
       cut's tail held 95% of its current only up to 0.70 V of input at slow,
       and at a cold low-supply process corner fell to 60% at the trip and 42%
       in calibration, which moves the trim's weight by up to 1.5 mV.
     - COND draws 2 uA from PD in the calibration frames' reset slots only,
       so the reset ends at the lit level. The tail, its switch and the pair
       are sized to hold 95% of the tail current at the common mode of a
       decision and a calibration at every corner and crossing.
     - comparator: tail_headroom (project row, 0.993 to 0.997 at the corners
       and crossings, schematic)
   * - 29
     - medium
     - The comparator and noise benches set their common mode from VDD alone
       (0.35, 0.9, 1.4 V), far from the 0.72 and 1.25 V that the front end
       gives at slow and fast, so a crossing would be tested at the wrong
       operating point.
     - The comparator benches run the pixel, sink and sampler in the same
       deck and take COL's lit reset level as their common mode.
     - comparator and trim rows at every corner; crossings
   * - 30
     - low
     - The noise estimate left out the photocurrent's shot noise (about
       0.1 mV on A - B at 2 uA) and the set-point switch's kT/C (about 22 uV).
     - Both are computed in the noise bench from its own node capacitance and
       follower gain, printed apart and added, labelled as an estimate.
     - noise: sigma_mv with shot_mv and setpoint_ktc_mv (0.087 mV and
       22 uV at typical)
   * - 31
     - low
     - A copy of the first cut's whole deck with a 0.2 ns step limit stopped
       with 'timestep too small' at 4.035 us at typical, so the deck
       converged only because of its step limit.
     - Two causes. At 0.1 ns the deck stopped in the 50 uA frame on the
       kit diode's sidewall charge step at 0.1 V forward; the bench
       photodiode is now area only, and the deck finishes at 0.1 ns. At
       0.2 ns it still stops at 4.110 us with every node static, on an
       ngspice time-point near-miss at a clock edge that moves with the edge;
       0.1, 0.15 and 0.25 ns pass. No circuit mend applies.
     - recorded runs of the whole deck at 0.1, 0.2 and 0.25 ns (doc/failures.rst)
   * - 32
     - medium
     - The fixed half-unit imbalance between the two trim arrays shifts
       calibration and decision strobes alike, so the search still
       truncates: the residual lies between 0 and 1 step, one-sided, and
       the mismatch runs show a mean offset near -1 mV.
     - Replaced in revision 3 by row 39: a half unit switched by HALF in
       calibration frames only makes the search round.
     - offset_calibrated_mismatch
   * - 33
     - medium
     - On the extracted core A and B, routed as a pair of m3 lines 0.6 um
       apart, coupled by 4.1 fF. The 1.2 V step of B when S2 closes after a
       50 uA frame moved the held A by 10 to 12 mV, and the 1.6 uA frame
       after the overload was decided above the set point at fast.
     - A VSS shield on the axis between A and B, which sit 0.8 um from it;
       the coupling is 1.3 fF and the frame reads 6.6 mV below the set point
       at fast. Row 23 had put this path at 3 to 4 mV through the pair alone.
     - whole: recovery_errors at every corner, extracted core
   * - 34
     - medium
     - The specification's 30 fixed-seed samples each run the whole deck on
       the extracted core. With a staircase of 25, then 16 frames of 0.5 mV
       through the trip, the CI run took 34 to 38 minutes on 8 cores, over
       the 30 minutes that CI aims at.
     - The whole and core_offset benches bisect the trip instead: the light
       for each search frame is set from DEC, read 345 ns into the frame
       before, so five frames reach 0.25 mV where the staircase needed 16,
       and mV/uA comes from the search frames by least squares. The power
       bench steps up to 2 ns between clock edges, and the strobe history
       has its own bench, so the planted comparator fault reruns only that.
     - whole, core_offset: offset_mv; tests/test_frames.py (search cases:
       known trip, sign, slope, no flip, too few frames)
   * - 35
     - low
     - The trip against VSP at slow (make datasheet): at VSP = 0.8 V the
       set-point charge measured on the reference instance is 78% of Csp
       VSP, and the trip sits at 1.62 uA in place of 1.88 uA. The 1/0.35 um
       lvt PMOS that takes BP to VSP has too little overdrive at -40 C to
       settle within the window.
     - Replaced in revision 3 by rows 41 and 45: a transmission gate
       passes VSP from 0.3 to 1.5 V.
     - make datasheet: trip against VSP (doc/trip_vsp.png)
   * - 36
     - high
     - With a shorter window, S2 closed during the reset, so A was held with
       both hold capacitors on COL and the sink current went into charging
       them. A missed part of the lag that B carries, and the trip sat 3.2
       to 3.4% (100 ns window) and 5.9 to 9.3% (50 ns window) below
       Csp VSP / T in reduced front-end decks. INJ 25 ns before B's hold left
       0.9 to 3.0 mV of the set-point step unsettled at VSP = 1.5 V.
     - Revision 3. On the falling edge on which S1 opens, S2 closes and then
       INJ rises, each after the one before by the drivers' delays, so each
       sample sees one capacitor and the set-point step settles over the
       whole window. The order holds in the 200 ns window too.
     - switch_order: sampling_order and injection_order (project rows, S2
       closing 1.0 to 1.1 ns after S1 opens and INJ 1.5 to 2.6 ns after S2
       closes at the corners); trip_vsp at the corners (mode 00). The 100
       and 50 ns windows are not built yet.
   * - 37
     - high
     - A change of WIN while EN is high restarted calibration with the laser
       lit at the trip: A - B of about 130 mV against a trim range of about
       35 mV ran the search to an end code, and the trip came back 25% high
       with READY high.
     - WIN is registered at frame 0 after EN rises, and a later change drops
       READY within two frames until EN falls without starting a search.
       This comes with the window modes, which are not built yet.
     - Not covered yet: the logic bench will drive WIN changes in
       mid-decision and mid-calibration once the modes are built.
   * - 38
     - medium
     - The gap between A in calibration and A at the trip grows with the trip
       current, from 17 to 21 mV in the 200 ns window to 111 mV in the 50 ns
       window at VSP = 1.5 V and -39 mV there at 0.3 V. A bound over
       +/-50 mV could not see it, and running COND up to A's hold would leave
       about 16 mV of COL's lag to relax inside the dark window.
     - A row holds the comparator's threshold to 0.02 mV/mV over -50 to
       +120 mV about the calibration common mode, and the calibrated trip is
       judged in percent of Csp VSP / T from VSP = 0.3 to 1.5 V.
     - trim: threshold_common_mode (project row, block bench at codes 16, 32
       and 48); trip_vsp in percent at VSP = 0.3, 0.94 and 1.5 V
   * - 39
     - medium
     - A fixed half-step imbalance in the trim array moves calibration and
       decision strobes alike, so the search still truncates: the revision 2
       mismatch run read offsets of one sign, -1.72 to -0.15 mV.
     - A half-step unit on one integration node, switched by the logic
       (HALF) in calibration frames only, turns truncation into rounding. The
       model adds HALF's weight, measured on the extracted core with each
       bit's, in place of its (code - 31.5).
     - whole: offset_rounding (project row, signed offset without mismatch);
       offset_calibrated_mismatch and offset_goal_mismatch (signed offsets
       of both signs); core_trim: trim_half_shift at reltol 1e-4 (0.504,
       0.515 and 0.433 step at typical, slow and fast, extracted core, runs
       of commit 875c053; 0.386 at fast before came from the default
       reltol, at which a bisected threshold moved by up to 0.1 mV with its
       path, and at fast the threshold with HALF still moves by 0.04 mV
       with the codes measured before it); logic bench (HALF in the frame
       table); model: model_calibration
   * - 40
     - medium
     - A trip row within 2% of Csp VSP / T at VSP = 0.3 V allows 0.85 mV at
       the sampled difference, less than the comparator's offset, so it would
       fail on the comparator rather than on the switch that it was meant to
       judge.
     - The set-point path is judged by its charge, Q_sp / VSP within 1% of
       its value at 0.94 V, and the calibrated trip by its own row, within 5%.
     - trip_vsp: qsp_linearity and trip_vsp (project rows, printed apart at
       VSP = 0.3, 0.94 and 1.5 V)
   * - 41
     - high
     - The PMOS-only set-point switch passed 0.001 pC instead of 0.12 pC at
       VSP = 0.3 V, and at 0.6 V the trip sat at 1.029 uA against 0.933 uA
       (+10%, 7.35 mV of offset) at typical. This replaces row 35.
     - A transmission gate of lvt devices takes BP to VSP and an nfet_01v8
       holds it at VSS, break before make, from a driver of its own
       (driver_bbm).
     - trip_vsp at VSP = 0.3, 0.94 and 1.5 V; sp_ron: setpoint_ron (project
       row); make datasheet: trip against VSP (doc/trip_vsp.png)
   * - 42
     - medium
     - At sf, 1.62 V, -40 C the revision 2 build read 2.88 mV of offset
       without mismatch. Runs with the trim forced and the frame varied split
       it into 1.75 mV of truncation at code 31 (row 44) and 1.5 mV of
       set-point charge lost in the switch (row 45), less 0.4 mV of sampling
       and wiring. The crossings had no sf or fs corner.
     - Rows 39, 44 and 45. The crossings add sf and fs at 1.62 V at both
       temperature ends and sf at 1.98 V and 85 C.
     - make crossings at the ten crossings, recorded in the README
   * - 43
     - low
     - The trim step was 1.18 mV at ff, 1.62 V, -40 C and 1.30 mV at sf,
       1.62 V, -40 C on the schematic, above the 0.7 to 1.0 mV budget, and
       0.95 mV at ff, 1.62 V, 85 C, so shrinking the unit alone leaves no
       margin at either end.
     - The trim unit is two MIMs in series, each cell's MIM sized from the
       extraction so that every bit is binary with its wiring. A fixed
       3 um MIM from each integration node to VSS scales every bit alike:
       on the extracted core the step about mid-scale was 1.03 mV at slow
       without it and is 0.856, 0.885 and 0.816 mV at typical, slow and
       fast with it, the carry 0.868, 0.844 and 0.855 mV, and the range at
       least 27 mV (runs of commit 875c053). The step's spread over
       process and temperature still follows the pair's I/gm and the
       passives, so it is not closed at every crossing (signoff/pending).
     - core_trim: trim_step and trim_step_carry at the corners on the
       extracted core; make crossings
   * - 44
     - high
     - On the extracted core the step from code 31 to 32 was 2.0 mV at sf,
       1.62 V, -40 C, against 0.5 to 0.8 mV for its neighbours. The
       extracted bit-5 chains carried 16.7 fF across their first MIM and
       9 to 12 fF to VSS on their internal nodes, against 9.3 and 4.5 fF for
       bits 4 and 3. The trim rows ran on the schematic and could not see it.
     - The arrays are drawn from identical unit chains, bit 5 as two bit-4
       cells, with the same wiring on every internal node, and the trim rows
       run on the extracted core with the code driven by the bench.
     - core_trim: trim_step_carry and trim_step on the extracted core at
       codes 0, 16, 31, 32, 33, 48 and 63
   * - 45
     - high
     - The set-point switch carries Csp dV_PD/dt while PD ramps, about
       0.42 uA at the trip. The revision 2 pfet, about 26 kOhm at sf,
       1.62 V, -40 C, left BP 11 mV below VSP and the set point's charge
       1.03% short, which the reference instance into a held node did not
       see. The error, R_on Csp^2 / (C_node T), is four times larger in the
       50 ns window.
     - The transmission gate keeps R_on under 2.5 kOhm from VSP = 0.3 to
       1.5 V at every corner.
     - sp_ron: setpoint_ron (project row, worst of VSP = 0.3 to 1.5 V);
       whole: bp_drop (printed, VSP less BP at B's hold)
   * - 46
     - low
     - With the new frame order the set-point step reaches A after its hold
       through 0.86 fF of wiring from COL and 1.34 fF from B in the sampler
       layout, so A moves by 0.88 to 1.14 mV between VSP = 0 and 1.5 V at
       2 uA. It is a 0.5% gain error on A - B that is zero at the trip, and a
       pair whose INJ rises 25 ns late moves alike, so the order of the edges
       adds nothing.
     - The sampler layout shields A: COL enters A's gate from the left and
       B's gate round the capacitors from the right, so it never crosses A
       or B; VSS lies between COL's and A's lines and on the axis up past
       the plates; the gates' strips have one contact and vias at opposite
       ends; the bottom-plate strips lie between the top plates. In the
       quad A and B change sides between the rows (A on m2, B on m4, VSS
       between), so each riser passes only its own halves, and VDD on m1
       and poly lies between the rows' gate heads. A sees 0.111 fF from COL
       and 0.077 fF from B in the C-only extraction, against 0.86 and
       1.34 fF, and a_vsp_total reads 0.085, 0.075 and 0.097 mV at tt,
       slow and fast (extracted core, commit e1c829c). The row a_vsp judges
       the edge order alone (the late pair subtracted).
     - a_vsp: a_vsp and a_vsp_total at the corners
