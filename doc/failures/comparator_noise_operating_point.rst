Comparator noise from a meaningless operating point
===================================================

.noise on the comparator with its clock high first gave a tail current of 1.4 pA and no useful
noise figure.

Cause: at DC the floating decided nodes settle high, which turns the tail off, so the operating
point is not the integrating phase that sets the comparator's noise.

Fix: for .noise only, noiseless 10 kohm resistors hold the outputs near vdd and both decided
nodes low; in every transient they are 1e15 ohm. The tail then carries 1.03 uA, as in the
integrating phase of the transient, and the bench checks that current before it trusts the
noise.
