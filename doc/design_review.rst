Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan, and again later from the specification and plan
alone. Each row below is a failing case that they worked through, the change
it caused, and the bench or test that now covers it. Rows 12 to 15 come from
the second reading. Severity follows the effect on a binding row: high breaks
one outright, medium breaks one at a corner or in some wake-ups, low is a
wrong formula or note.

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
     - Calibration frames draw 2 uA from the node (COND) and sample A and B on
       the same edge, so trimming happens at a decision's common mode. The tail
       is a current source from IBIAS and the pair is lvt. The offset is taken
       at the trip, with VSP at its set-point value.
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
       model bench pending
   * - 8
     - medium
     - A truncating search can leave a whole step, and with 1.2 mV of
       comparator noise and one strobe a bit, 2 to 4% of wake-ups end above
       3 mV, which a noiseless transient never shows.
     - A fixed half-step imbalance makes the search round. The model runs a
       thousand noisy calibrations, and more than 1% above 3 mV calls for a
       majority of three strobes on the last bits.
     - model calibration record (pending)
   * - 9
     - medium
     - With A sampled 50 ns after RST fell, both samples clipped above about
       20 uA at slow and ABOVE read 0 at ten times the set point.
     - S1 opens just after RST falls, through the same added driver delay as
       S2, so A is the reset level and the window stays 200 ns.
     - whole: overload_errors (project row overload)
   * - 10
     - medium
     - With EN high while VDD ramps nothing resets the logic, and READY could
       rise on a code that was never searched.
     - EN must be low while VDD ramps and for three clock cycles after. This is
       a datasheet requirement, since there is no power-on reset.
     - logic reset test and datasheet (both pending)
   * - 11
     - low
     - The model's trim term, offset less code times step, cancels only
       positive offsets with an offset-binary code.
     - (code - 32 + 1/2) times the step.
     - model and logic benches (pending)
   * - 12
     - medium
     - One strobe a bit with a 1 mV step and 1.2 mV of noise: a chip 2.2 mV
       above the threshold of code 32 drops the top bit in about 3% of
       wake-ups and ends at code 31 with 3.2 mV left. Neither offset row sees
       it, because transients are noiseless.
     - Not built yet. The model must run noisy calibrations at every corner
       and hold them to 3 mV, and the noise budget or the number of strobes
       follows from that record.
     - model calibration row (pending)
   * - 13
     - medium
     - A purely dark reference frame starts from an unsettled soft reset, so A
       is held about 2 mV low while B settles, and the subtracted reference
       shifts the measured offset by about +2 mV.
     - The reference frame keeps the trip photocurrent until RST falls and
       removes it only for the integration window.
     - whole: ref_delta_mv printed with offset_mv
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
     - Not fixed yet. The trim bench measures 0.98, 0.97 and 0.83 mV a code
       at typical, slow (high passives) and fast (low passives), with a range
       of +/-26 to 31 mV (schematic, signoff run). The crossing of typical
       transistors with low passives and the extracted unit are not run yet.
       A ratio-based trim (current trim, or an integration node that is
       mostly MIM) is the candidate fix.
     - trim: trim_range_low, trim_range_high and trim_step at every corner;
       crossings and extraction pending
   * - 17
     - medium
     - The matched S1 and S2 delay is shortest at fast (about 9 ns) where the
       follower settles slowest, so part of the reset-feedthrough pedestal
       stays on A - B there and lowers the trip.
     - No change. Once INJ moved to slot 4 and the pair's well to VDD, the
       reference frame reads 0.04 mV between A and B at fast, so the pedestal
       left by the short delay is negligible. Opening S1 and S2 on the falling
       clock edge stays the fix if extraction brings it back.
     - whole: offset_mv and s1_delay_ns at fast
   * - 18
     - medium
     - INJ moves at the start of slot 5, up to 30 ns before S2 opens, so the
       coupling of A's step through the input pair to B is absorbed by COL,
       and calibration, which holds INJ off, cannot see it.
     - Fixed differently. INJ now rises at the start of slot 4, 50 ns before
       S2 opens, so COL settles from the coupling while B still tracks it. The
       offset at typical fell from 1.2 to 0.2 mV. The pair's well moved from
       the tail to VDD, which removed a second path (B's step at slot 3 into
       A, 2.6 mV at slow).
     - whole: offset_mv over corners and mismatch
   * - 19
     - medium
     - One VSP for every corner leaves the trip at about 2.3 uA at slow and
       1.7 uA at fast, so the 2.4 and 1.6 uA decisions keep only 4 to 5% of
       margin, about 7 mV at the sampled difference.
     - The set point is 2.0 uA at typical. VSP is 0.522 V in every bench,
       chosen so that the margins at slow and fast are equal, and the whole
       bench prints the staircase centre at each corner so the margin is
       seen. A set point trimmed per corner is left to the system.
     - whole: wrong_decisions and centre_ua at every corner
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
     - Open. The generator can repeat the instances, at the cost of a
       longer whole bench.
     - offset_calibrated_mismatch
   * - 22
     - medium
     - At the crossing of ff, 1.62 V and -40 C with low passives, the trim
       step scales to about 0.54 mV by hand, a range of +/-17 mV, under the
       +/-22 mV budget; at 85 C with high passives it is about 1.5 mV.
     - Open. The crossings are not run yet. A larger unit (about 1.25 um a
       side) or a seventh bit are the candidate fixes.
     - crossings (pending); trim rows at the three corners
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
       reference frame, whose window is dark, so B jumps from the previous
       frame's end to the reset level.
     - whole: ref_delta_mv
