Cut-off branches held on gnd in every frame
===========================================

The specification asks that capacitors the selected resolution does not use are cut off at both
plates. sar_ctrl cut off only the top of a branch above the array. Its gnd switch stayed closed in
every frame, so the off vref switch held vref across itself and leaked, and the branch's bottom
was still driven. The old logic bench could not see this, because it checked no switch output.

Cause: the gnd mask of the bottoms included every branch outside the array (``~used``) during
tracking, at the first trial and through the conversion. This came from the fix for R14, which
grounded the dropped bottoms to keep the switching nets' coupling off the top.

Fix: while tracking, only a branch dropped by this frame's mode (``conn & ~used``) is grounded,
with its top TG and rst still closed, so it is parked with its bottom at gnd and its top at vcm.
At the clk_bit rise inside the tracking phase ``conn`` moves to the new array, and from then on
top, smp, up and dn of a cut-off branch stay low for the whole mode. Any coupling from its
floating top net into ``top`` must be taken by a vss shield in the layout, never by a closed
switch.

The logic bench now follows sel, clk_samp and en with its own reference and checks every switch
output of every cut-off branch every 50 ns, for its level and for any event, and checks the parked
phase. With the old dn logic planted back into sar_ctrl it reports 41 failures of 429 checks, and
none with the fix.
