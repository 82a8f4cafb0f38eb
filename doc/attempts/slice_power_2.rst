slice_power, second attempt
===========================

Built: a 16-device slice driver and a 0.42/1.5 gnd switch (f330acd).

Figure: 0.0094 uW for the termination, 0.0128 to 0.0163 uW for branches 0 to 4, and 0.0269,
0.0443 and 0.0579 uW for branches 5, 6 and 7 (power bench, tt, extracted array, CI run of
f330acd).

Why it missed: still over 0.012 uW for every branch but the termination, and the same run missed
the offset row (13.87 mV at ff_hot), so the attempt was taken out
(doc/failures/driver_offset.rst).
