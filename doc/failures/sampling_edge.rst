Sampling edge moved the input before the top was isolated
=========================================================

Every sample carried an input-dependent error of 0.2 to 0.5 LSB. The sampling bench, which
compares the 8-bit MSB and code-64 transitions with a reference run whose smp falls 20 ns after
rst, measured these shifts on the extracted array:

========  ===================  ====================
corner    MSB transition       code-64 transition
========  ===================  ====================
tt        1.20 mV (0.34 LSB)   0.75 mV (0.21 LSB)
ss_cold   0.63 mV (0.18 LSB)   0.48 mV (0.14 LSB)
ff_hot    1.58 mV (0.45 LSB)   1.12 mV (0.32 LSB)
========  ===================  ====================

Cause: smp and rst fall together, and smp drove the L = 4 um thick-oxide stage that made smp_p.
Its gate-to-drain capacitance coupled the falling smp into smp_p, which is held low only weakly,
so smp_p dipped 50 mV (branch 7) to 210 mV (branch 0) below ground about 2 ns before rst's gates
had crossed. The dip pulled charge out of the sampling PMOS channels and dragged the bottoms and
vin while the top was still held at vcm. The row sampling_after_reset did not see it, because it
times half-supply crossings.

Fix: smp now drives a long thick-oxide stage (MSDP 0.42/10, MSDN 0.42/3) whose only load is the
next stage's gate. Its output smp_delay reaches the next stage's threshold about 6 ns after smp at
ff_hot, and only then do smp_n and, after it, smp_p move. With the logic's 5 ns edges the input's
own kick on smp_delay stays small and goes away from the next stage's threshold. We chose thick oxide for the
delay because a thin stage with the same delay (0.42/8, 6.7 ns at ff_hot in a scratch run) needs
about four times the gate area, all of it switched every frame. With 5 ns logic edges the
sampling gates now hold within 10 mV until 4.1 (ff_hot) to 5.5 ns (ss_cold) after rst's gates
have crossed, against 4.0 to 5.6 ns before they had crossed with the old driver (driver bench,
smp_quiet_ns), and the sampling error is at the level of the solver tolerance:

========  =============  ===================
corner    MSB            code-64
========  =============  ===================
tt        0.0040 LSB     0.0042 LSB
ss_cold   0.0025 LSB     0.0024 LSB
ff_hot    0.0038 LSB     0.0036 LSB
========  =============  ===================

The row sampling_error (at most 0.1 LSB, every corner) holds this. With the 0.5 ns edges of the
logic's bridges the long stage's channel kicks smp_delay by about 0.6 V, which moves smp_n of the
one-slice driver by about 20 mV before rst has opened (smp_quiet_fast_ns is -1.2 to -2.2 ns,
and -1.3 to -2.3 ns with the old driver). That is about 0.01 fC on a 0.6 um sampling NMOS, and
it is left for the next pass on the driver.

The new smp path costs about 11 fJ a frame more than the old one at tt on a one-slice driver,
most of it the smp_delay node and the wider MSPP. The driver bench gives 156.7 fJ against
139.7 fJ for branch 0 and 774 fJ against 772 fJ for branch 7 at tt (interlock and holding
devices included). In the converter the power bench at tt gives 0.812 uW at 8 bits and 28.4 %
at 3 bits, against 0.815 uW and 28.0 % in the last recorded run (62fbd81).
