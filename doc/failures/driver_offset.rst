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

Fix: the driver and the gnd switch of the CI run of f04894a stayed in the product until the
array's charge on the top was cut at its source (doc/failures/offset_on_extracted_array.rst). The
lighter driver then came back with that cut in 62fbd81, the third slice-power attempt, and its
nominal 5-bit offset is -0.20, 1.37 and -0.59 mV at tt, ss_cold and ff_hot (offset bench decks,
mismatch off). The cause of its own shift was not isolated further.
