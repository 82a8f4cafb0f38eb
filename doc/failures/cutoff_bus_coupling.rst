Floating branches carried the trials onto the top
=================================================

Once the cut-off branches float at both plates, the nominal 5-bit offset at tt moved from -0.20 to
-1.37 mV on the extracted array (offset deck without mismatch). Nothing else had changed.

Cause: the top buses below the array were stacked in branch order, so the buses of branches 5 and
7 ran beside those of branch 4 and the termination, which are joined to the top in every mode
(18.9 and 13.8 fF). At the MSB trial branch 4's bottom goes to vref, couples 28.7 fF into the
floating bottom of branch 5, and the floating pair passes part of that step back to the top
through those buses, which moves the trip. With its bottom on gnd, a cut-off branch had
shielded this path. Taking the two bus couplings out of the extracted netlist alone brought the
offset back to -0.20 mV, while taking out the floating tops' direct coupling to the top did not.

Fix: the bus stack is now branches 0 to 4, a vss shield, branches 5 to 7, a vss shield, and the
termination, in the upper and in the lower buses (layout/cdac.tcl). The couplings are 1.1 fF
(topk4 to topk5) and none found (topk7 to topk8), topk7 to top fell from 34 to 23 fF, and the
nominal 5-bit offset is -0.20 mV at tt and -0.98 mV at ff_hot, where it was -0.59 mV with the
bottoms grounded. A closed switch on a cut-off plate was not an option, because the specification
wants those plates cut off.
