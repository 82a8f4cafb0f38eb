Comparator flags floated below ground
=====================================

The comparator's decision flags (decided_p, decided_n) went down to -0.32 V at every corner, and
the losing flag stayed there for the rest of the compare (about 460 ns). The gates on the flags
then saw up to 2.2 V, and the drain junctions of the old reset devices were forward biased, both
outside the range of the kit's models (1.95 V, 0.3 V).

Cause: the flags were only driven in reset (M20/M22 on clk_b) and by the winning detector
(M19/M21). In evaluation they floated. The fall of clk_b on the reset devices pulled both flags to
about -50 mV at the start of every compare, and at the decision the fall of `undecided` and of the
SR latch nodes coupled into the losing flag through the gates it drives. In the SR latch the
flag-gated PMOS sat next to vdda, so its stack node floated at vdda and was kicked above it.

Fix: each flag is now driven through the whole compare. M40/M41 (PMOS on clk_buf) clear the flags in reset
and turn off at the start of evaluation by a rising gate, which pushes the flags up, not down.
M20/M22, gated by `undecided`, hold both flags low through the long limiters M38/M39 until one of
them rises, and the cross-coupled M42/M43 then hold the losing flag low. The flag-gated PMOS of the
SR latch moved next to the output. The comparator bench now checks every 1.8 V device of cmp after
each run (scripts/margins.tcl).

The table gives the lowest flag voltage and the least device margin over all runs of the
comparator bench on the schematic, both circuits measured with the new bench
(`signoff sim signoff/torbit.toml comparator --corner CORNER`).

========  ================  ===============  =================  ================
corner    flag low, before  flag low, after  margin_v, before   margin_v, after
========  ================  ===============  =================  ================
tt        -333 mV           -13.7 mV         -0.183 V (M30)     +0.054 V (M21)
ss_cold   -319 mV           -13.0 mV         -0.069 V (M30)     +0.082 V (M3)
ff_hot    -321 mV           -12.9 mV         -0.272 V (M30)     -0.006 V (M21)
========  ================  ===============  =================  ================

The flags still dip by about 13 mV for a moment at the decision and at reset, while the keepers
take the coupled charge. The remaining miss at ff_hot is not in the flags. At the start of reset
the loser's precharge pushes the winning output (out_n or out_p) to about 1.98 V while the flag
beside it is at 0 V, so M19/M21 see a gate-drain voltage just over 1.95 V on the 1.9 V supply.

The first cut left M19/M21 1.966 V from gate to drain at ff_hot, because the loser's rise in reset
coupled through the latch PMOS into the winner and pushed it about 80 mV above vdda. Neither an
output equaliser nor a wider or longer precharge, nor a slower fall of clk_buf, cured it. A wider
latch PMOS did: it holds the winner at vdda while the loser rises. M8/M9 at W = 3 um give a
margin of 6.8 mV at ff_hot, 64.6 at tt and 82.2 at ss_cold (W = 1, 1.5, 2 and 4 gave -18.5, -11.9,
-5.6 and +5.1 mV at ff_hot), with 0.4 mV decided in 91 ns at ss_cold and 0.81 fC of kick at ff_hot.

The comparator bench runs with Gear integration at its 1 ns step, because the trapezoidal rule
rang by tens of mV on the latch nodes there, which the margin check reads as overstress. A 0.2 ns
trapezoidal run gave the same figures within 0.5 mV of margin and 0.03 fC of kick, at four times
the CPU time.
