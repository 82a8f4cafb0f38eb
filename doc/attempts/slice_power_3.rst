slice_power, third attempt
==========================

Built: the second attempt's driver and gnd switch, landed together with the cut of the array's
charge on the top that the offset row had lacked (62fbd81).

Figure: 0.0094 uW for the termination, 0.0125 to 0.0162 uW for branches 0 to 4, and 0.0268,
0.0449 and 0.0578 uW for branches 5, 6 and 7 (power bench, tt, extracted array, CI run of
62fbd81). The offset row and every other row are met.

This was not a new design of the one-slice drivers: it is the driver of the second attempt,
landed again, so attempts 2 and 3 are one design. The real third attempt on the one-slice drivers
(branches 0 to 4 and the termination) is the drawn driver.

Why branches 6 and 7 are out of reach: the switch gates of one slice hold about 17 fF, charged and discharged
once a frame from vdda, so the four and eight slices of branches 6 and 7 take about 0.022 and
0.044 uW with an ideal driver and no wiring at all (doc/failures/energy_over_budget.rst). The
budget's purpose, a 3-bit power ratio near 29 %, is met at 28.0 %.
