Top fell to 0.13 V with a short gnd switch
==========================================

In the second pass on the slice power, the gnd switch of every slice was cut from 0.42/2.5 to
0.42/0.15 to take its gate charge off the driver. The dc bench at ss_cold then took the top down to
0.130 V, under the 0.3 V that the budget keeps from either rail.

Cause: the 0.42/0.15 NMOS (about 2.9 kohm) grounded the lower branches in about 1 ns at the first
trial while the MSB's bottom, floating between its switches, waited for its weaker vref PMOS.
Identical drivers can't hold the light branches back against the MSB, because every gate ramp scales
with its branch's load, so the driver's timing alone did not balance it (about ten variants gave at
best 0.33 V low with 0.26 V high at ss_cold).

Fix, in that attempt: the gnd switch was 0.42/1.5 (16.8 kohm at ss_cold, near the vref PMOS's
17.4 kohm), so both sides were limited by the switch's RC, and the driver made each side strongly
once the other had broken. The top then stayed between 0.328 and 1.323 V at ss_cold and 0.505 and
1.412 V at ff_hot (dc bench, CI run of f330acd). The attempt did not land, because the offset row
failed with it (doc/failures/driver_offset.rst).
