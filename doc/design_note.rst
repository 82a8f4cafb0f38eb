Design note: a mid-rail top plate on a single supply
====================================================

Torbit samples vin on the bottom plates while the top plate is held at vcm, half the supply. When
the sampling switches open and the MSB goes to vref with the rest of the array on gnd, the top
moves to about vcm + vref/2 - vin, and every later trial moves it by half as much again towards
vcm. With vin between 0 and 0.9 V and vref at 0.9 V the top therefore stays within about 0.45 V
of vcm for the whole conversion, and the top's parasitic capacitance shrinks that swing a little
more. A top plate reset to ground would swing below 0 V by the full input, which is what usually
calls for a negative supply or a deep n-well around the NMOS switches. Here no node of the array
ever goes outside the rails, so the kit's ordinary devices on the p-substrate and in n-wells tied
to vdda serve.

Every junction on the top net is reverse-biased as long as the top stays above gnd and below vdda.
The top net touches the n+ diffusions of the NMOS halves of the reset switch and the top TGs
(junctions to the grounded substrate), the p+ diffusions of their PMOS halves (junctions to
n-wells on vdda), the reset switch's dummies, and the comparator's input gates. The n-well of
every top-TG PMOS must sit on vdda, not on vref: with the well on vref, the p+ junction turns on
whenever the top rises more than a diode drop above 0.9 V. That slip is one of the planted
faults, and the droop row catches it.

The dc bench records the top's extremes over its whole run, which includes 0 V and 0.9 V inputs,
full-scale input steps during the conversion and en dropped mid-trial (CI run of 62fbd81,
extracted array):

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - lowest top
     - highest top
     - nearer rail
   * - tt
     - 1.8 V
     - 0.423 V
     - 1.368 V
     - 423 mV
   * - ss_cold
     - 1.7 V
     - 0.328 V
     - 1.322 V
     - 328 mV
   * - ff_hot
     - 1.9 V
     - 0.504 V
     - 1.411 V
     - 489 mV

The lowest top comes at ss_cold, and even there every junction on the top keeps at least 328 mV
of reverse bias.

Leakage is what remains, and it is largest at ff_hot (ff, 1.9 V, 70 C). The droop bench holds the
8-bit top at vcm + 0.45 V and at vcm - 0.45 V for one conversion (8 us) with the comparator firing,
on the extracted array. In the CI run of 62fbd81 the high top fell by 0.229 mV and the low top rose
by 0.037 mV, which is 0.063 LSB at 8 bits against the 0.25 LSB row. The high top loses more, as
expected from the larger reverse bias on its n+ junctions and the larger drain voltage across the
off reset switch; we did not separate the two. The cdac configuration, which drives the array's
gates straight from the bench, gives the same 0.063 LSB. At 0.25 LSB the row leaves room for about
four times this leakage, so the design needs no leakage compensation.