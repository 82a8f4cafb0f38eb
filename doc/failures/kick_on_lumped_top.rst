Comparator kick tuned on a lumped top
=====================================

A kick neutraliser sized on a comparator bench whose top was wired straight to 32 MIM units left
the converter's 5-bit trip 1.4 mV off, while the bench read -0.06 mV.

Cause: in the converter the top node reaches its units through the slices' minimum top switches,
so the fast charge drawn at the comparator's clock edge sees a different network than on the
lumped top.

Fix: the comparator bench builds its top from the 5-bit array in its MSB trial (branches 0 to 4
and the termination, each through its own switch slice, with the reset switch and the estimated
wires), and the neutraliser (M13, 6.4 um) was sized with the core's own offset runs at all three
corners.
