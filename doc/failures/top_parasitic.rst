Top-plate parasitic over budget
===============================

The array's top plate carries 60 fF beyond the branch capacitors in 3-bit mode at ff_hot (AC at
``top``), against a budget of 30 fF, so the 3-bit attenuation is 0.69 rather than 0.8.

Cause: the reset switch must stay under 3 kohm at ss_cold, and with its dummies it adds 13 fF;
the four slices in use add 11.6 fF and the sixteen cut-off ones 8 fF; the estimated wires add 26 fF.

Fix: none yet. Charge-type offsets referred to vin do not depend on the parasitic, but the
comparator's own offset is divided by the attenuation, so the 3-bit offset grows by 1/0.69. The
drawn array should bring the small branches' top nets in short, and a smaller reset switch would
trade tracking time for parasitic.
