Systematic 5-bit offset grew on the extracted array
===================================================

With the second comparator, the nominal 3- and 5-bit offset on the schematic array was 0.26 mV at
tt, 0.99 mV at ss_cold and -0.84 mV at ff_hot. On the extracted array the same comparator gives
-3.7, -0.6 and -6.4 mV (the offset bench's deck from the CI run of 71e5ed5 with mismatch off), over
the 3 mV that the budget allows at tt and ff_hot. The offset row is still met (worst 9.57 mV at
ff_hot).

Cause: most of it is charge that the drawn array leaves on the top between the sampling instant
and the MSB trial, not the comparator. Probing the top 2 ns before the comparator clock, at the
ideal trip with mismatch off, gave +2.32, +0.72 and +3.41 mV on the top at tt, ss_cold and
ff_hot (+1.3 mV at tt on the schematic array), which is -3.34, -0.99 and -5.15 mV referred to vin.
The comparator itself added only -0.35, +0.40 and -1.30 mV. Through the top's attenuation (about
0.7) and its 0.92 pF at 5 bits, the net charge at the decision in the core is then about 2.4, 0.4
and 3.9 fC, against the 1.1 fC budget for kick plus reset feedthrough. The comparator bench,
which builds its top from the schematic array and reads the trip against the top just before the
clock, sees only the comparator's own 0.69 fC, so the comparator_kick row does not cover this part.

What was tried: the neutraliser M13 was swept over 0 to 6.4 um (L 0.15 and 1 um) on the offset
bench's extracted deck, mismatch off (scratch runs of this commit's decks). The offset is linear in
its width. At 4.4 um the nominal offsets are -0.2, 2.15 and -2.15 mV at 5 bits and within 0.6 mV
at 8 bits, and four ff_hot samples stay within 2.15 mV, but the comparator's own net kick rises to
2.1, 2.3 and 1.9 fC, because M13 then cancels the array's charge on purpose. That trades the
comparator_kick row, met today, for the plan's nominal budget, so M13 stays at 6.4 um. Splitting
the neutraliser between the two clock phases would need about 17 um on one and 5 um2 on the other
to cancel every corner, and was not taken.

Fix: open. The array's share has to come off at its source (charge injection of the reset switch
and coupling from the switching nets onto the drawn top), after which M13 can stay neutral. The
item is listed in signoff/pending.
