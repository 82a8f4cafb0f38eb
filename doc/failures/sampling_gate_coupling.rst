Sampling gates coupled into the floating top
============================================

With the slice driver's delayed sampling stage, the nominal 5-bit offset on the extracted array
rose to +3.7 mV at tt, +4.5 mV at ff_hot and +3.3 mV at ss_cold, and the 8-bit one to about
+1.4 mV; the dc bench gave 1 LSB errors at the upper 8-bit codes at ff_hot. Runs with the old
driver and the new layout, and with the new driver and either comparator, put the whole shift on
the driver.

Cause: every slice's top and topk columns cross the row A rails of the switch row, smp_n's among
them (0.98 fF in all to the top's nets in 5-bit mode). smp_n now falls only after rst has opened,
so its whole swing lands on the floating top, about 1.9 fC. The old driver had started its edges
while rst was still closed, which is what made the sampling error.

Fix: smp_p, which rises at the same time, gets a second rail in row A next to smp_n's, crossed by
the same columns and tied to its row B rail by a column at each slice's edge (layout/cdac.tcl).
Its coupling to the top's nets is 1.00 fF against smp_n's 0.98 fF (3.35 against 3.30 fF over all
branches), and the nominal offset is +1.37 mV at 5 bits and within 0.2 mV at 8 bits at every
corner (offset deck without mismatch). A first try with the rail at the row's outer edge gave
4.8 fF, from its run beside the top bus.
