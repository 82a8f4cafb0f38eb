Top plate floated before the first clock edge
=============================================

In the first co-simulated dc runs the top plate floated for the first microsecond.

Cause: en is already low when Icarus starts, so the registers of sar_ctrl see no reset edge until
the first clk_bit edge, and the bridges turn their unknown outputs into 0 V. rst and every top
switch were therefore open.

Fix: rst and the top switches also follow en directly (``rst = clk_samp | !run | !en``), so they
close within a nanosecond of the start. In silicon the two forms behave the same. The gnd switches
stay unknown until the second clk_bit edge, which only leaves the bottoms floating while rst holds
the top.
