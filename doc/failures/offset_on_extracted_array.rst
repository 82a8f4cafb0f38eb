Systematic 5-bit offset grew on the extracted array
===================================================

With the second comparator, the nominal 3- and 5-bit offset on the schematic array was 0.26 mV at
tt, 0.99 mV at ss_cold and -0.84 mV at ff_hot. On the extracted array the same comparator gives
-3.7, -0.6 and -6.4 mV (the offset bench's deck from the CI run of 71e5ed5 with mismatch off), over
the 3 mV that the budget allows at tt and ff_hot. The offset row is still met (worst 9.57 mV at
ff_hot).

Cause: the comparator's clock-edge kick and its neutraliser's charge are fast, and the comparator
decides while they are still sharing through the top TGs. The drawn top carries about 155 fF of
its own wiring (the estimate was 7 fF), so more of the fast charge stays on the comparator's side,
and the neutraliser was sized on the schematic array.

Fix: none in this pass. The second layout pass shortens the top bus (comparator at the middle of
the switch row), and the neutraliser should then be sized on the extracted array, with the
comparator bench's top built from it.
