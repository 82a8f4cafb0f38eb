Comparator latch lost its state in the offset bench
===================================================

The first offset runs failed at the far ends of the search: the comparator's SR latch was set
(its set input rose and q went high) but q read low 50 ns after the comparator clock fell.

Cause: the search ran with a 50 ns maximum step. When the set pulse ends at the start of the reset
phase, the latch nodes hold a few fF, and backward-Euler steps of tens of ns pull such a bistable
pair to its metastable point. With a 2 ns maximum step the same latch held its state through reset,
so the circuit was right and the simulation was not.

Fix: the offset bench reads q 250 ns after the comparator clock rises, while the clock is still
high, as the logic does at the clk_bit edge that ends the compare. The decision still counts only
when one latch input rose in that frame and q agrees with it.
