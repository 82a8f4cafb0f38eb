Top leakage slope from the simulator's gmin
===========================================

The model bench first measured the top's leakage conductance as 88 pS at every corner.

Cause: that was ngspice's gmin (1e-12 S) at each device terminal on the top, not device leakage;
a figure equal at tt and at ff_hot, 70 C, gave it away.

Fix: the array deck of the model bench sets gmin to 1e-15. The top then leaks 0.074, 0.004 and
8.0 pA at vcm (tt, ss_cold, ff_hot) with almost no voltage dependence, and the DNL at ff_hot went
from 0.141 to 0.125 LSB.
