Leakage of a wide short PMOS in the driver
==========================================

A 1/0.15 pfet_01v8 on the vref-switch gate leaked 25 nA at ff_hot (0.33 nA at tt), against 1.8 nA
for a 0.42/0.15 device, which would have been most of the driver's power at the hot corner.

Cause: the kit's short-channel PMOS leakage rises steeply with width at L = 0.15 um.

Fix: that PMOS (MUP) has L = 0.25 um, which leaks 26 pA at ff_hot.

This was met in the second slice-power attempt, which did not land (doc/failures/driver_offset.rst).
