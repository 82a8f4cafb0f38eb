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

Second look, with the top probed through the frame: nominal probe decks built from the offset
bench's decks of the CI run of 601fdf8 (circuits of f04894a), vin at the ideal trip, the top read
2 ns before the comparator clock, and each suspect taken out of the extracted netlist in turn. The
top sat +2.89, +0.81 and +3.79 mV above vcm at tt, ss_cold and ff_hot, and three sources made most
of it.

- The vcm rail of the reset switch ran beside its gate_p rail (5.1 fF). gate_p rises 1.8 V just as
  the switch opens, so vcm, and the top with it, was pushed up by about 9 fC at the instant the top
  was cut off: +1.8 mV at tt and +2.5 mV at ff_hot on the top (netlist with those capacitors
  removed).
- The branches that the 5-bit frame drops floated at both plates, and their top nets couple to the
  array's top through 51 fF of drawn wiring (34 fF for branch 7). The MSB trial's gate and bottom
  edges moved those floating nets by up to 57 mV, which left +0.62 to +0.81 mV on the top.
- The reset switch itself was nearly balanced: an ideal switch in its place (dropped bottoms on
  gnd) moved the top by only -0.07, +0.28 and -0.39 mV. With the first two causes removed the top
  sat +0.40, -0.84 and +0.52 mV high (new extraction), and the comparator added its own -0.35,
  +0.40 and -1.30 mV referred to vin, so the spread over corners was left. The slices' smp_n rails
  couple about 0.16 fF each to the top nets and take about 1.8 mV off the top at tt; they stay.

Fix: layout/cdac.tcl puts the reset switch's top and vcm rails and their join columns next to the
supplies and apart from every switching net (vcm to gate_p now 0.69 fF); sar_ctrl keeps the bottoms
of dropped branches on gnd, so their top nets are held by their own array capacitance (offset
bench and README, Modes, follow); and the reset switch's dummies were retrimmed on the drawn array
(MDP 1.4 to 2.6 um, MDN 2 to 2.4 um: a sweep of both widths on the extracted decks, mismatch off).
The neutraliser M13 stays at 6.4 um and the comparator bench is unchanged. With the lighter slice
driver of the third slice-power attempt in place, the nominal offsets on the offset bench's decks
of 62fbd81 (mismatch off, one search each, step 0.39 mV) are -0.20, 1.37 and -0.59 mV at 5 bits and
-0.20, 0.59 and -0.20 mV at 8 bits (tt, ss_cold, ff_hot), against -3.71, -0.59 and -6.45 mV at 5
bits before. By the budget's own conversion (1.1 fC is 2 mV on the 32-unit floor) the net charge at
the decision is then within about 0.75 fC at every corner.
