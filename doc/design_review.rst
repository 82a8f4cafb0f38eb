Design review
=============

The plan was reviewed before any circuit was drawn, from the specification and the plan alone,
by working concrete cases through it (R1 to R10). A second review of the plan added two cases on
mode changes and on the sampling window (C1 and C2). The first converter was then reviewed from
its netlists, a nominal 3-bit frame at tt and the offset samples of a CI run (R11 to R15). Each
finding below has a fix in the design or the benches, and the test or run that covers it. Status
is as of the last CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Offset at 3 bits: the 3-bit array is only 8 units, so reset feedthrough, comparator kick
       and comparator mismatch divided by the top attenuation came out near 14 mV with 2 x 2 um
       units, and the first bench looked only at the 8-bit MSB.
     - breaks the offset row at 3 bits
     - 3 x 3 um units; comparator input pair of 8 um2 at L = 1 um; kick neutralisation in the
       comparator; dummy-compensated reset switch; offset bisected in 3-, 5- and 8-bit modes
       and the worst printed.
     - offset bench, 30 samples at each of tt, ss_cold and ff_hot; per-mode figures
       vos3_mv, vos5_mv, vos8_mv
     - fixed with R11: worst 7.23 mV over 90 samples (CI run of 62fbd81)
   * - R2
     - Tracking: the sampling current runs through the source, the sampling TG, the array, the
       top TG, the reset switch and the vcm source in series, so half a microsecond of tracking
       left 1 to 3 LSB after a step.
     - breaks codes after a step
     - sampling TGs close with rst at the clk_samp rise (1 us of tracking); reset switch at most
       3 kohm at ss_cold; larger branches get parallel unit slices.
     - dc bench: first frame after enable, after each upward mode change and after full-scale
       steps, at every corner
     - fixed: 0 LSB at every corner
   * - R3
     - An offset search that never brackets the trip, or a comparator that never fires, returns
       the edge of the interval and passes; redrawn mismatch between steps measures no sample.
     - false pass of the offset row
     - both ends simulated first and must decide oppositely; a decision counts only when the
       comparator wrote its SR latch in that frame; vin shifted by sources set with alter; one
       mismatch-bearing quantity (the input device's threshold shift) checked at every step.
     - known-answer run (20 mV in series with vin moves the offset by 20 +- 0.5 mV in each mode)
       and a copy with the comparator clock held low, which must fail; both in ``make test``
     - fixed: both cases pass
   * - R4
     - The 0.9 V input has ideal code 2^N, which no mode can output, so a good converter with
       -2 mV offset showed a 2 LSB error.
     - false failure of dc_codes
     - errors taken over the 16 code-centre inputs only, ideal codes clamped to 2^N - 1;
       0 V and 0.9 V feed the rail margin only.
     - tests/dc_codes.test
     - fixed: tests pass
   * - R5
     - Mid-rail switches at ss_cold: the vref PMOS had almost no overdrive, so the MSB bottom
       floated while the gnd side switched and the top fell to about 0 V.
     - breaks rails and codes at ss_cold
     - low-threshold switches, the vref PMOS in an n-well on vref, vref and gnd switches of
       matched strength, break-before-make in the slice driver.
     - dc bench rail margin over the whole transient at ss_cold
     - fixed: 367 mV margin at ss_cold
   * - R6
     - en falling mid-frame grounded the bottoms while the top floated, and took it below 0 V.
     - breaks the rails requirement
     - rst closes at once when en falls; the bottoms go to gnd two clk_bit edges later.
     - dc bench drops en mid-trial at 0.9 V
     - fixed: in the rail margin
   * - R7
     - Power budget: the reference energy is 0.66 C_tot vref^2 a conversion, and with equal
       slices and a large comparator share the 3-bit ratio sat near 37 % of the 40 % limit.
     - risks power_ratio_3bit
     - branches 0 to 3 and the termination on single unit slices; nothing but leakage that does
       not scale with mode; power averaged over whole input cycles.
     - power bench, with vdda, vref and vcm shares for each mode
     - fixed: 28.0 % at 3 bits on the 32-unit floor (see R15)
   * - R8
     - SNDR: a systematic offset clips the full-scale sine (2 mV gives 48.4 dB, 5.2 mV 46.0 dB).
     - risks model_sndr
     - systematic offset kept small; the model carries each corner's and each sample's
       comparator offset, measured at the same corner.
     - model bench (model_sndr), and tests/measure.test for the clipping arithmetic
     - fixed: 49.25 dB worst (ff_hot, offset -0.62 mV; CI run of 53f4ef4); the planted comparator
       of unequal pair width (offset -25 to -35 mV) gives 31.7 to 35.0 dB and is caught
   * - R9
     - CI time: the first per-bench costs came to 150 to 310 CPU-minutes.
     - risks the CI aim
     - faults aimed at short rows; bench CPU times recorded in the README.
     - README, CI wall time
     - fixed: see R13
   * - R10
     - Counts and corners: the array is 255 + 1 = 256 units, and budgets must be taken at their
       binding corner (cap high at ss_cold for tracking, cap low at ff_hot for droop).
     - minor
     - 256 units; corners carry the MIM corner (ss_cold cap high, ff_hot cap low).
     - spice/cdac.tcl and layout/cdac.tcl each check 256 units; LVS of the drawn array matches
     - fixed
   * - C1
     - A branch dropped by a fall in resolution keeps its bottom at vref and both plates float;
       leakage then drags its top net towards 0 V, the top TG's off NMOS loses its gate margin
       and drains the top plate in the following frames. No row saw it.
     - codes after a mode drop, hot
     - in the new mode's first tracking phase the dropped branch is held with its bottom at
       gnd and its top TG and rst closed, and is cut off at the top at k0; since 62fbd81 its
       bottom stays on gnd in every later frame (a dropped branch floating at both plates carried
       the switching nets' coupling onto the top, R14).
     - dc bench: an 8-to-7-bit change after an input above 0.45 V, with its own figure
       dc.drop_err_lsb in the project's row mode_drop_codes
     - fixed: at most 1 LSB (1 at ff_hot on the extracted array)
   * - C2
     - An input step between the sampling instant and the opening of the sampling TGs pushes
       the floating top plate past the rails (about 1.74 V or -0.04 V at ss_cold).
     - breaks the rails requirement
     - the sampling TGs open shortly after rst (a weak pull-up in the slice driver, 7.8 to
       13 ns later over the corners), not half a microsecond later.
     - dc bench: full-scale vin steps both ways at k0 + 0.75 us, inside top_plate_in_rails;
       driver bench, project row sampling_after_reset
     - fixed: in the rail margin

   * - R11
     - Comparator kick at 3 bits: in a nominal 3-bit frame at tt the top moved -9 mV within 20 ns
       of the comparator clock while the pair's channel formed and drew about 2 fC from the
       8-unit top; 3-bit offset mean 11.1 mV at tt and 13.0 at ff_hot, worst 20.1.
     - breaks the offset row
     - modes below 5 bits convert on the 32-unit 5-bit array (the lower branches stay with the
       termination), which divides every fixed charge on the top by four; neutraliser on the top
       plate, tail held at vcm in reset.
     - offset bench, 30 samples at tt, ss_cold and ff_hot, vos3_mv, vos5_mv and vos8_mv printed;
       nominal offsets per mode and corner in the README
     - fixed: offset met at every corner, worst 7.23 mV (ff_hot); nominal 3- and 5-bit offset on
       the extracted array -0.20, 1.37 and -0.59 mV at tt, ss_cold and ff_hot (CI run and decks of
       62fbd81)
   * - R12
     - Offset search near the trip: the last step always lands within 0.39 mV of the trip, and
       with 300 ns to decide 4 of 90 samples stopped without a figure.
     - breaks the offset row
     - regeneration time constant at most 20 ns and 0.4 mV decided in 100 ns at ss_cold; the
       bench compares in the logic's 0.5 us window; a step with no latch change is a tie, while
       both ends must still decide oppositely and the clock-low copy must still fail.
     - comparator bench (comparator_decision, comparator_regeneration); offset bench with every
       sample measured; known-answer runs
     - fixed: all 90 samples measured, no tie; 0.4 mV decided in 77.4 ns at ss_cold, time constant 1.5 ns
   * - R13
     - CI time: 163 CPU-minutes measured (offset 80 to 115 s a sample, dc 250 s a corner), before
       the layout and the schematic configuration were added.
     - breaks the CI aim
     - slice driver at its device and energy budget; the offset bench measures the 3- and 5-bit
       trip once; reltol chosen for the 32-unit top; configurations run side by side.
     - CI wall time, CPU-minutes and each bench's time in the README
     - fixed: 92.9 CPU-minutes and 17 minutes of wall time on 8 cores with every bench and
       fault in (CI run of 53f4ef4; 87.5 CPU-minutes before the model, agree, logic and flow
       benches were added)
   * - R14
     - The offset budget's arithmetic: 1.3 fC on 0.54 pF is 2.4 mV, not 2 mV, and the first cut
       left about 2.4 fC.
     - risks the offset row
     - net charge left on the top at the decision at most 1.1 fC at every corner.
     - comparator bench, project row comparator_kick (the trip times the top's capacitance);
       nominal offset bench runs for the charge in the core
     - fixed: the comparator's own kick is 0.85 fC worst (ff_hot); the net charge at the decision
       in the core, from the nominal 5-bit offsets, is within about 0.75 fC at every corner after
       the reset switch's vcm rail was moved off its gate rail, the dropped branches' bottoms were
       grounded and the reset dummies retrimmed (62fbd81; it was 2.4 to 3.9 fC)
   * - R15
     - 3-bit power on the 32-unit floor: with the first slice driver (about 0.024 uW a slice) the
       3-bit ratio comes to about 34 %.
     - risks power_ratio_3bit
     - slice driver at most 0.012 uW a slice; the power bench prints each slice's share and the
       comparator's.
     - power bench at tt with its shares; driver bench
     - 28.0 % at 3 bits (CI run of 62fbd81), so the ratio this budget aimed at is met; the slice
       driver itself draws 0.0094 to 0.058 uW a slice against 0.012 after three attempts, out of
       reach for branches 6 and 7, whose switch gates alone need about 0.022 and 0.044 uW
       (slice_power pending, doc/failures/energy_over_budget.rst)

Considered and not taken: a held reference node beside the top plate for the comparator, to make
feedthrough and kick common mode. A held node of about 100 fF droops about 8 mV over a conversion
at 0.1 nA, far more than the top plate, so the comparator stays referred to vcm and the charge is
removed at its source instead.
