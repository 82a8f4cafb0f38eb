Top plate left vcm +- 0.5 V when two branches moved at once
===========================================================

With the smaller slice driver the top plate reached 1.46 V at tt in the dc bench, past the
1.40 V that vcm + 0.5 V allows.

Cause: the gnd switch's gate was made through two minimum PMOS in series, about six times weaker
than the vref make, so one branch reached vref before its neighbour had reached gnd.

Fix: the gnd-make PMOS are 0.84 um wide and the vref-make input NMOS is a thick device with
L = 0.7 um, so the two makes of neighbouring branches land together. The top then stays between
0.367 and 1.402 V over the three corners (dc bench).
