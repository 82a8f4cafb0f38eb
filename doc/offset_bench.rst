Offset bench
============

The offset bench bisects the MSB trip of the core on vin, one mismatch sample a run. It makes two
frames a step, a 5-bit frame and then an 8-bit frame, each with the logic's timing: 1 us of
tracking, the MSB trial 0.5 us after the sampling instant, and the comparator clock high for the
0.5 us before the next clk_bit edge. On the 5-bit array the 3-bit MSB trial is the 5-bit one,
switch for switch (branch 4 on vref, branches 0 to 3 and the termination on gnd, the same 32 units
sampled), so one search gives both figures and the bench prints vos3_mv equal to vos5_mv.

The input is vref/2 plus a shift for each frame, and the shifts are two sources that the search
sets with alter between runs. The deck is parsed once, so every step of a sample sees the same
mismatch draw, which the bench checks on one device parameter at every step.

Both ends of the +-50 mV interval are simulated first and must decide oppositely. Eight steps
follow, so each search ends on a 0.39 mV step. A step counts as a decision when exactly one of the
comparator's latch inputs rose while its clock was high and q agrees with it. A step where neither
rose is a tie at that vin, and the search closes on it. At an end of the interval no decision
fails the run, and so does a copy of the bench with the comparator clock held low
(tests/offset_known_answer.tcl).

Solver tolerance
----------------

The top plate floats from the sampling instant to the decision, so the solver's tolerance on that
node sets how far a figure can drift. We reran four samples of the 30-sample runs at tt and ff_hot
(seeds 1 and 22, the worst ff_hot sample) from the decks that ``signoff sim`` wrote, changing
only reltol. The circuits were this issue's comparator and the extracted array, with the slice
driver before its last revision. Figures are vos5_mv / vos8_mv in mV.

.. list-table::
   :header-rows: 1

   * - sample
     - reltol 1e-4
     - reltol 3e-5
     - reltol 1e-5
   * - tt, 1
     - -2.930 / -0.195
     - -2.930 / 0.195
     - -2.930 / 0.195
   * - tt, 22
     - -6.445 / -2.148
     - -6.445 / -2.148
     - -6.445 / -2.148
   * - ff_hot, 1
     - -7.227 / -0.195
     - -6.055 / -0.586
     - -6.055 / -0.586
   * - ff_hot, 22
     - -10.352 / -2.930
     - -9.961 / -2.930
     - -9.961 / -2.930

At 1e-4 the 5-bit figure of ff_hot sample 1 moved by three search steps, so the bench runs at
3e-5, which matched 1e-5 to the step on every figure. A run at 3e-5 took about 60 s against
50 s at 1e-4 and 75 s at 1e-5, each on one core with six to eight runs going at once. An earlier
check with the first comparator on the schematic array found the default of 1e-3 far off: two tt
samples moved by up to 7 mV, and one gave a tie at every step.

Run time
--------

A run makes ten transients of 5.26 us, and nearly all of its time goes into the few hundred ns after
each of the ten edges of the phases (about 1380 time points a transient, 70 % of the time in device
evaluation). The KLU solver took about 17 % off the analysis with the same time points and figures, and
starting the run in the 5-bit frame's tracking (its operating point) rather than from a parked
array removed one of the edges, about 18 % of a run, with the same figures on two tt samples.
Raising trtol to 50 saved a third of the time but moved tt sample 22 from -3.71 to +0.20 mV at
5 bits, so it is not used. Scratch runs of the decks that ``signoff sim`` wrote for this commit,
one core each.
