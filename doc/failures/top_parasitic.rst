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

The drawn array made this worse. Its extraction (signoff run signoff/cdac.toml) gives about 234 fF
on the top plate in 3- to 5-bit modes, 141 fF of it to fixed nets and 100 fF to the cut-off topk5
to topk7, against the 56 fF of the estimate, so the attenuation there is about 0.74. The top and
topk runs lie side by side in every top TG (about 2.9 fF a slice, 40 fF over the cut-off slices),
the top bus runs the whole switch row, and the top buses sit at 0.8 um pitch. A second layout pass
should widen the bus pitch, separate the top and topk runs in the slice, and put the comparator
at the middle of the row to shorten the top bus.

