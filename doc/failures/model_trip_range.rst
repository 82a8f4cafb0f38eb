Model bench stopped on an unbalanced comparator
===============================================

With the planted comparator fault (one input device a quarter as wide as the other) the model
bench stopped at every corner with "the low end of the search decided 1", so the model rows were
failed by an error rather than by a figure.

Cause: the comparator's trip was searched over +-16 mV only, and that comparator's offset is about
-25 to -31 mV.

Fix: benches/model_comparator.sp searches +-64 mV in ten steps, to the same 0.125 mV, and the
model's ramp over-ranges by 24 LSB (84 mV) rather than 8 at each end, so its end codes stay within
reach of any trip the search can find. The faulty comparator now gives 32.9, 31.7 and 35.0 dB on
model_sndr at tt, ss_cold and ff_hot (scratch runs of the patched copy).
