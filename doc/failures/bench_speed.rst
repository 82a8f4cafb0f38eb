dc bench too slow for CI
========================

The first whole-converter dc run at tt did not finish in 20 minutes.

Cause: the deck asked for a 10 ns step, which ngspice also takes as the maximum step, so 250 us of
conversions needed at least 25,000 points; and 45 kit buffers between the logic bridges and the
core added 180 transistors to every evaluation.

Fix: the dc and power benches take a 100 ns step and let the sources' breakpoints set the fine
steps at edges (a 30 us check gave the same codes and rail extremes within 1 mV), and the
bridges drive the core's logic inputs with 0.5 ns edges without the buffers. The dc bench then ran
in 449 s at tt. The slice driver, at 41 transistors nine times over, is now the largest share of
every run.
