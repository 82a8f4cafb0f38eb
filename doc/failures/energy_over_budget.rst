Slice drivers and comparator over their energy budgets
======================================================

At tt the nine slice drivers draw 0.37 uW at 8 bits against a budget of 0.20 uW (0.26 uW without
the estimated 10 fF of wire on each output), and the comparator takes 134 to 158 fJ a decision
against 120 fJ. Both were measured on the blocks alone, in the scratch benches of their design.

Cause: the driver delays its sampling gates by about 5 ns and keeps break-before-make on the
bottom-plate switches, and each of those stages toggles every frame; the comparator's clock buffer
and its two neutralisation dummies take 50 fJ of every decision.

Fix: none needed for the specification, since the whole converter measures 0.695 uW at 8 bits and 21.6 %
at 3 bits (power bench, tt, CI run of 119b875). The budgets stand for the next pass on the driver, whose 41
transistors are also the largest share of every simulation.

The second comparator takes about 141 fJ a decision at tt (127 fJ when its output latch holds,
156 fJ when it flips; 115 fJ at ss_cold, 199 fJ at ff_hot; comparator bench). Its input pair grew
from 8 to 12 um wide for the offset sigma and its neutraliser doubled, which took back the 23 fJ
saved on the clock buffer. The rest (latch gates at their 1 um2 floor, drains, clock buffer 38 fJ,
flags 15 fJ, output latch 28 fJ) leaves no cheap 20 fJ, so the budget stays missed by about
0.01 uW at 8 bits and no row depends on it.

The second slice driver (23 devices against 41) draws 0.0134 to 0.0663 uW a slice at 8 bits in the
converter at tt (power bench on the extracted array; 0.276 uW for the nine), against the budget of
0.012 uW, which stands as the project row slice_power, unmet on its first attempt. The drawn array
puts about 4 fF of wiring and coupling on every switch-gate net of a slice, and that load alone
costs about 190 fJ a frame for a one-slice branch. A near-ideal driver on the same load needs 196
fJ for one slice (scratch run at tt), and ours is about 15 % above that. The way down is less
gate-net capacitance in the next layout pass and a smaller gnd-switch gate (its 0.42/2.5 NMOS is
most of the schematic load). power_ratio_3bit is 29.5 % with this driver.


A third slice driver (16 devices) with a gnd switch of 0.42/1.5 rather than 0.42/2.5 was the second
recorded attempt at slice_power. In the CI run of f330acd it brought the one-slice branches to
0.0128 to 0.0163 uW and the termination to 0.0094 uW, with 0.0269, 0.0443 and 0.0579 uW on branches
5, 6 and 7 (0.818 uW at 8 bits, 26.6 % at 3 bits), and CI's CPU time fell from 109.5 to 77.0
minutes. The same run missed the offset row, 13.87 mV at ff_hot sample 23 against 12 mV, and the
nominal 5-bit offset moved to -4.49, -0.98 and -7.62 mV at tt, ss_cold and ff_hot, so that driver
was taken back out (doc/failures/driver_offset.rst). From the extracted gate-net wiring (3.8 to 4.2
fF a net a slice) and the gate charge counted per frame, the floor of any driver on today's layout
is about 0.0088 uW for a one-slice branch, 0.0175 for branch 5, 0.0351 for branch 6 and 0.0500 for
branch 7, so the branches that drive several slices can't reach 0.012 uW until the layout's
per-slice gate wiring comes down. A thick-oxide gnd switch (0.42/1, about 1 fF of gate) gave about
0.0114 to 0.0143 uW on the single slices in a scratch run, but needs 0.9 um rather than 0.5 um
between the vref and gnd devices of the slice row for the thick-to-thin spacing rule.

The third recorded attempt landed the second attempt's driver and gnd switch in 62fbd81, together
with the cut of the array's charge on the top that the offset row had lacked
(doc/failures/offset_on_extracted_array.rst). Its slice shares are those of the second attempt:
0.0094 uW for the termination, 0.0125 to 0.0162 uW for branches 0 to 4, and 0.0268, 0.0449 and
0.0578 uW for branches 5, 6 and 7 (power bench, tt, extracted array, scratch run of 62fbd81), with
0.815 uW at 8 bits and 28.0 % at 3 bits. The row stays unmet, and for branches 6 and 7 it is out of
reach on this array: each slice's switch gates (the 2/0.35 sampling PMOS, the 1/0.35 vref PMOS, the
0.6/0.15 sampling NMOS and the 0.42/1.5 gnd NMOS) hold about 17 fF, charged and discharged once a
frame from vdda, about 5.5 nW a slice at 100 kS/s, so the 4 and 8 slices of branches 6 and 7 take
about 0.022 and 0.044 uW with an ideal driver and no wiring at all. Those switch sizes were set for
the bottom-plate settling at ss_cold (the slice count scales with the branch); smaller switches were
not tried. The thick-oxide gnd switch and a layout with less gate wiring were not
tried: the former would bring the single slices to about 0.0114 to 0.0143 uW (scratch run), and
neither can bring branches 6 and 7 under 0.012 uW. The budget's purpose, a 3-bit ratio near 29 %, is met at 28.0 %.
