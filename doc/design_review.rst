Design review
=============

The plan was reviewed before any circuit was drawn, from the specification and the plan alone,
by working concrete cases through it (R1 to R10). A second review of the plan added two cases on
mode changes and on the sampling window (C1 and C2). The first converter was then reviewed from
its netlists, a nominal 3-bit frame at tt and the offset samples of a CI run (R11 to R15). The
converter with its drawn array (CI run of 53f4ef4) was reviewed from operating points and
transients of the comparator, drivers, sampling and reset at three corners, from the model, agree,
logic, flow and power benches fed deliberate slips in scratch copies, and from the datasheet
(R16 to R27). Each finding below has a fix in the design or the benches, and the test or run that
covers it. Status is as of the last CI run named in the README.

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
     - fixed with R11: worst 9.57 mV over 90 samples (ff_hot) (CI run of 3188bd0)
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
     - fixed: 361.5 mV margin at ss_cold (CI run of 3188bd0)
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
     - fixed: 28.3 % at 3 bits on the 32-unit floor (see R15) (CI run of 3188bd0)
   * - R8
     - SNDR: a systematic offset clips the full-scale sine (2 mV gives 48.4 dB, 5.2 mV 46.0 dB).
     - risks model_sndr
     - systematic offset kept small; the model carries each corner's and each sample's
       comparator offset, measured at the same corner.
     - model bench (model_sndr), and tests/measure.test for the clipping arithmetic
     - fixed: 49.22 dB worst (ff_hot) (CI run of 3188bd0); the planted comparator of unequal pair width
       gives 30.9 to 33.8 dB and is caught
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
     - in the new mode's first tracking phase, up to the clk_bit rise inside it, the dropped
       branch is held with its bottom at gnd and its top TG and rst closed (parked); from that
       rise on it is cut off at both plates (R16); vss shields in the top bus stack keep its
       floating nets' coupling off the top.
     - dc bench: an 8-to-7-bit change after an input above 0.45 V, with its own figure
       dc.drop_err_lsb in the project's row mode_drop_codes
     - fixed: 0 LSB at every corner on the extracted array (CI run of 3188bd0)
   * - C2
     - An input step between the sampling instant and the opening of the sampling TGs pushes
       the floating top plate past the rails (about 1.74 V or -0.04 V at ss_cold).
     - breaks the rails requirement
     - the sampling TGs open shortly after rst (a weak pull-up in the slice driver, 7.8 to
       13 ns later over the corners), not half a microsecond later.
     - dc bench: full-scale vin steps both ways 0.25 us after the sampling instant, inside
       top_plate_in_rails; driver bench, project row sampling_after_reset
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
     - fixed: offset met at every corner, worst 9.57 mV (ff_hot) (CI run of 3188bd0); nominal 3- and
       5-bit offset on the extracted array 1.37 mV at tt, ss_cold and ff_hot (offset decks of this
       change without mismatch)
   * - R12
     - Offset search near the trip: the last step always lands within 0.39 mV of the trip, and
       with 300 ns to decide 4 of 90 samples stopped without a figure.
     - breaks the offset row
     - regeneration time constant at most 20 ns and 0.4 mV decided in 100 ns at ss_cold; the
       bench compares in the logic's 0.5 us window; a step with no latch change is a tie, while
       both ends must still decide oppositely and the clock-low copy must still fail.
     - comparator bench (comparator_decision, comparator_regeneration); offset bench with every
       sample measured; known-answer runs
     - fixed: all 90 samples measured; 0.4 mV decided in 90.7 ns at ss_cold, time constant 1.6 ns (CI run of 3188bd0)
   * - R13
     - CI time: 163 CPU-minutes measured (offset 80 to 115 s a sample, dc 250 s a corner), before
       the layout and the schematic configuration were added.
     - breaks the CI aim
     - slice driver at its device and energy budget; the offset bench measures the 3- and 5-bit
       trip once; reltol chosen for the 32-unit top; configurations run side by side.
     - CI wall time, CPU-minutes and each bench's time in the README
     - fixed: 108.3 CPU-minutes and 24 minutes of wall time on 8 cores with every bench, fault
       and known-answer case in (CI run of 3188bd0)
   * - R14
     - The offset budget's arithmetic: 1.3 fC on 0.54 pF is 2.4 mV, not 2 mV, and the first cut
       left about 2.4 fC.
     - risks the offset row
     - net charge left on the top at the decision at most 1.1 fC at every corner.
     - comparator bench, project row comparator_kick (the trip times the top's capacitance);
       nominal offset bench runs for the charge in the core
     - fixed: the comparator's own kick is 0.78 fC worst (ff_hot) (CI run of 3188bd0); the nominal 5-bit
       offset of 1.37 mV at every corner puts the net charge at the decision in the core at about
       0.75 fC, by the budget's conversion of 1.1 fC to 2 mV (it was 2.4 to 3.9 fC before the reset
       switch's rails were moved and the reset dummies retrimmed in 62fbd81)
   * - R15
     - 3-bit power on the 32-unit floor: with the first slice driver (about 0.024 uW a slice) the
       3-bit ratio comes to about 34 %.
     - risks power_ratio_3bit
     - slice driver at most 0.012 uW a slice; the power bench prints each slice's share and the
       comparator's.
     - power bench at tt with its shares; driver bench
     - 28.3 % at 3 bits (CI run of 3188bd0), so the ratio this budget aimed at is met; the slice driver
       itself draws 0.01196 to 0.0759 uW a slice against 0.012, and branches 6 and 7 are out of
       reach by analysis, because their switch gates alone need about 0.022 and 0.044 uW
       (slice_power pending, see R24, doc/failures/energy_over_budget.rst)
   * - R16
     - Cut-off branches kept their bottoms on gnd through the gnd switch in every frame, so only
       the top was cut off, and the off vref switch held vref across itself and leaked.
     - a requirement met in spirit only
     - a dropped branch is parked in its first tracking phase (bottom on gnd, top TG and rst
       closed), then every switch of both plates opens at the clk_bit rise inside that phase and
       stays open while the mode lasts; only newly dropped branches are grounded while tracking.
       vss shields in the top bus stack between branch 4, branches 5 to 7 and the termination
       took the floating branches' coupling off the top (doc/failures/cutoff_bus_coupling.rst).
     - logic bench (every switch output of every cut-off branch in every mode, the parked phase);
       cut-off bench, project row cutoff_charge; offset bench
     - fixed: every cut-off switch output open and still in every mode (logic bench, 429 checks); cut-off branches take at most 0.97 fC a frame (ff_hot; 0.023 at tt, 0.014 at ss_cold); nominal 5-bit offset back from -1.37 to -0.20 mV at tt with the bus shields (decks of this change, before the sampling fix) (CI run of 3188bd0)
   * - R17
     - The agree bench named the logic's build by its absolute path in d_cosim's sim_args, which
       ngspice lowers, so from a checkout path with capitals it gave no value.
     - CI fails in a user's clone
     - the build is copied into the bench's run folder and named there.
     - ``.ci/run`` in a clean clone at a path with capitals
     - fixed: agree gives its figures from a clean clone at a path with capitals (CI run of 3188bd0)
   * - R18
     - At code centres any model within 1.5 LSB passed agree: an ideal core and +1.6 mV of offset
       both gave 0 LSB.
     - a row that cannot fail on a wrong model
     - the transistors also convert a quarter LSB either side of the model's own transitions at
       codes 4, 64, 128, 192 and 252, at reltol 3e-5, and must give the model's codes.
     - agree bench, project row agree_transitions; known-answer case with the model's comparator
       offset moved by 1 mV (tests/agree_known_answer.tcl), which must fail the row
     - fixed: transition inputs give equal codes at every corner, and the model with its offset moved by 1 mV differs by 1 LSB on five of the ten inputs and fails the row (CI run of 3188bd0)
   * - R19
     - The sampling edge moved the input before the top was isolated: the slice driver's thick
       first stage kicked smp_p below ground before rst's gates crossed, 0.2 to 0.5 LSB of
       input-dependent error against a reference with smp 20 ns later.
     - cuts dc and linearity margin at every corner
     - the sampling path starts with a long thick-oxide stage, so the sampling gates first move
       4 to 6 ns after rst's gates have crossed (doc/failures/sampling_edge.rst).
     - sampling bench, project row sampling_error, every corner; agree_transitions
     - fixed: sampling error 0.0036 LSB worst (ff_hot), against 0.18 to 0.45 LSB before; the driver's later edges put smp_n's coupling on the floating top, cancelled by a second smp_p rail (doc/failures/sampling_gate_coupling.rst) (CI run of 3188bd0)
   * - R20
     - The comparator's flags floated during evaluation, kicked to -0.27 to -0.39 V, so four PMOS
       saw up to 2.29 V; the drivers overshot to 2.23 V at ff_hot.
     - outside the models' range
     - flags held through the whole compare (keepers, a reset to vss, a cross-coupled hold);
       the SR latch's flag-gated PMOS moved next to its output; driver outputs held, and the
       sampling gate's rail moved off the vref switch's rail in the switch row.
     - comparator and driver benches alone, project rows cmp_device_margin and drv_device_margin
       (least margin of every 1.8 V device to 1.95 V and a forward junction of 0.3 V)
     - fixed on the block benches: flags within 13 mV of gnd; least margin 7.2 mV for cmp and 3.2 mV for drv (ff_hot), after a wider latch PMOS held the winner at vdda in reset; driver outputs within 91 mV of the rails at every corner (CI run of 3188bd0). In the whole converter at ff_hot (1.9 V) the comparator, the drivers and the switch slices' sampling PFET exceed 1.95 V for a few ns each frame; no CI bench measures this, and the switch slices have no margin row
   * - R21
     - The logic bench drove one-hot sel only and checked no switch output; with en high from
       power-up no flop is reset, so up and dn of a slice can both be 1.
     - pin rules untested; a possible vref-to-gnd path
     - the bench drives none, one and several sel bits and moves sel on either side of its latch
       edge, checks every switch output and the grounding delay; the driver's vref and gnd
       switches are a NAND and a NOR of its inputs, so both open when both are asked for; the
       datasheet requires en low at power-up.
     - logic bench; reset test with en high from time zero (listed miss); driver bench, project
       row driver_interlock
     - fixed: the bench catches none-set sel giving 3 bits, sel latched inside clk_samp, bottoms grounded at once when en falls and the old cut-off logic (scratch copies); the interlock holds both switches open with 0.40 V to spare; the en-high case is the listed miss logic: en_high_at_power_up (CI run of 3188bd0)
   * - R22
     - Logic power: sar_ctrl clocks 56 flops at 1 MHz in every mode; about 7 uW at 8 bits against
       0.8 uW of analog power.
     - a channel's power set by its logic
     - clock gating, fewer flops and a stopped clock in standby.
     - a logic power bench on the routed netlist
     - open: not in this change (listed in signoff/pending as logic_power)
   * - R23
     - Budgets against the extracted array: vref draws half the analog power, the comparator's
       tail is 0.58 to 1.6 uA, the driver bench used 5 ns edges only, and the datasheet left out
       the references' impedance and vdda's decoupling.
     - budgets and margins
     - M5's comment gives its measured range; the driver bench also runs with 0.5 ns edges
       (gap_fast_ns); the datasheet states what the macro needs from vref, vcm and vdda.
     - driver bench; datasheet
     - fixed in part: M5 gives 0.6 to 1.6 uA; least gap with 0.5 ns edges 0.13 ns (tt); the datasheet states the impedance and decoupling needs; vref still draws 0.41 of 0.90 uW (CI run of 3188bd0)
   * - R24
     - slice_power's out_of_reach rested on branches 6 and 7 only, and its attempts 2 and 3 were
       one design.
     - a release could stand on an unproven out_of_reach
     - out_of_reach taken off the row until the drawn driver makes a real third attempt on the
       one-slice drivers; the third record says what it was.
     - doc/attempts; power bench shares
     - open: slice_power stays pending without out_of_reach, with its figures (CI run of 3188bd0)
   * - R25
     - Once the comparator is drawn, the model fault no longer moves model_sndr in torbit.toml.
     - a planted fault stops being caught
     - the model bench runs in schematic.toml with the fault there.
     - comes with the drawn comparator
     - open: the comparator is not drawn yet
   * - R26
     - The macro's schematic cannot be the flow's Verilog, and a transistor-level logic costs
       minutes a frame.
     - the macro row, and CI time
     - the flow's powered netlist; a short macro row timed before budgeting.
     - macro.toml
     - open: the macro is not built yet
   * - R27
     - Macro area: drivers under their slices and a comparator beside sw_rst widen every row.
     - a budget that could not be met
     - area set from the first drawn driver; the comparator right of the array above sw_rst.
     - the macro's area figure
     - open: the drivers and the comparator are not drawn yet
   * - R28
     - en two clk_bit rises ahead of clk_samp: first frame converted at 8 bits whatever sel said.
     - wrong first code, cut-off branches used
     - masks follow sel while run is low (doc/failures/logic_first_frame_late_enable.rst).
     - logic bench, row logic_first_frame
     - fixed (CI run of a9e0afc)

Considered and not taken: a held reference node beside the top plate for the comparator, to make
feedthrough and kick common mode. A held node of about 100 fF droops about 8 mV over a conversion
at 0.1 nA, far more than the top plate, so the comparator stays referred to vcm and the charge is
removed at its source instead.
