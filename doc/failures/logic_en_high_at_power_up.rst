Unknown switch controls with en high from power-up
==================================================

The reset test was given a second sar_ctrl with en tied high from time zero. Its outputs stay
unknown long after the synchroniser has released: top, up and dn until the second clk_samp pulse
(12 us into the run) and dout until the first code. In silicon the flops start at random values,
so up and dn of one slice can both be 1 and the driver would then see a request for vref and gnd
at once.

Cause: every register of sequencer and SAR is reset only by a falling ``run``, which comes from
en. With en high from the start there is never such an edge, and the mode registers load only
when ``mode_open`` is known, which takes a whole frame.

Fix: none in the logic, because sar_ctrl has no power-on reset input. The datasheet requires en to
be low at power-up, and the slice driver must never close its vref and gnd switches together
whatever its inputs (R21). The case stays in the reset test as the listed miss
``logic: en_high_at_power_up`` (40 output bits unknown), printed as ``unknown_outputs_en_high``
apart from the ``unknown_outputs`` figure of the en-low case.
