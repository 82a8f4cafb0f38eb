Supply energy read low from integ
=================================

The slice energy taken with ``.meas tran integ`` of the supply current came out 7 to 10 % below
the average current times the window.

Cause: ngspice's integ applies Simpson's rule where time steps repeat, and on a supply current
that rings after each edge this biases the sum.

Fix: the driver and power benches take ``avg`` over whole frames and multiply by the window.
