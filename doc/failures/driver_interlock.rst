Slice driver interlock sensed the wrong node
============================================

The first version of the smaller slice driver gave a negative break-before-make gap with the
bench's 5 ns input edges: the other bottom-plate switch began to close while the first was still
on.

Cause: the interlock sensed the driver's internal NAND node, which changes before the switch gate
itself has moved, so the make could start before the break was complete.

Fix: dn_off and up_on sense the dn_n and up_p gate nodes through weak thick-oxide devices, which
add about 1 ns that does not depend on the gate load. The least gap is now 0.79 ns at ff_hot and
1.54 ns at ss_cold (driver bench, row driver_break_before_make), short of the 5 ns of the plan
because each further ns costs about 25 fJ a frame on a one-slice driver.
