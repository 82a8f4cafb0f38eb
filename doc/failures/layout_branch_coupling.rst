Bottom plates coupled unevenly into other branches' tops
========================================================

The first extraction of the drawn array gave up to 11.6 fF from one branch's bottom net to another
branch's top net, and each unit's bottom coupled 1.36 to 1.79 fF into the top side. That puts
about 0.3 LSB of error on the MSB transition at 8 bits. The termination's top net also ran the
whole switch row (85 fF).

Cause: each unit's bottom stub ended 0.41 um from the next column's top tracks, and the
termination's slice sat at the far end of the row from its unit.

Fix: every routing channel has a grounded metal3 shield between its top half and its bottom half,
each column's full-height track runs next to the plate, and the termination's slice is first in
the row. Unit coupling is now 1.33 to 1.71 fF, under 0.05 LSB of weight error in any branch, and
topk8 is 38 fF (extraction in signoff run signoff/cdac.toml).
