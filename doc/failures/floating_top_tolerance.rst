Offset search scattered with the default solver tolerance
=========================================================

Two mismatch samples of the offset bench at tt gave 3-bit offsets of 21.3 and -0.2 mV, and the
8-bit offset came out the same in both, which mismatch cannot do.

Cause: the top plate floats for the whole compare. At ngspice's default reltol of 1e-3 each
accepted step may leave about 1 mV of error on a node near 0.9 V, and on the 0.2 pF of the 3-bit
array these errors add up to several mV within a frame. Re-running sample 1 gave 21.3, 9.96 and
9.57 mV at reltol 1e-3, 1e-4 and 1e-5.

Fix: the offset bench sets reltol to 1e-4, which agreed with 1e-5 to one bisection step (0.39 mV) on
both samples. The droop bench, which holds the top for 8 us and resolves tenths of a mV, runs at
1e-5. The dc and power benches stay at the default because the 8-bit array is 25 times larger and
their codes agreed with the expected ones at tt.
