A lighter slice driver moved the offset past its limit
======================================================

The 16-device slice driver with a 0.42/1.5 gnd switch met every driver, dc, rail and droop row and
cut the drivers' power by about a quarter, but in the CI run of f330acd the offset row failed:
13.87 mV at ff_hot sample 23 against 12 mV (worst 9.18 mV at tt and 4.88 at ss_cold). The nominal
5-bit offset, from that run's deck with mismatch off, was -4.49, -0.98 and -7.62 mV at tt, ss_cold
and ff_hot, against -3.71, -0.59 and -6.45 mV with the driver in use.

Cause: not isolated. The shorter gnd switch and the new driver's edges change the charge that the
array leaves on the floating top before the MSB trial (doc/failures/offset_on_extracted_array.rst),
and that charge already sets most of the systematic offset.

Fix: the driver and the gnd switch of the CI run of f04894a stay in the product. The lighter driver
comes back together with a cut of the array's charge on the top, and the offset bench at ff_hot is
its first check.
