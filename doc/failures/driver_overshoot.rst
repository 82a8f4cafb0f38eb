Slice driver outputs left the rails
===================================

The slice driver's outputs went well outside vss and vdda. In the driver bench with the logic's
5 ns edges, smp_p reached 2.23 V at ff_hot (vdda 1.9 V). With the 0.5 ns edges of the logic's
bridges, smp_p of the one-slice driver reached 602 mV above vdda and 400 mV below ground, and up_p
167 mV above and 139 mV below. The device-margin check (thin-oxide devices of drv against |Vgs|,
|Vgd|, |Vds| of 1.95 V and 0.3 V of forward junction) gave -0.089 V at ff_hot, at the drain of MUP.

Cause: two kinds of coupling. The logic inputs drove output stages directly (smp into the
L = 4 um smp_p stage, up into the vref-make NMOS that sat at up_p), so a fast input edge reached
the output through a large gate-to-drain capacitance before the stage could hold it. In the
drawn array each slice's gate nets also run side by side, about 8 fF from one to the next on
branch 7 (tg_p next to smp_n, smp_p next to up_p, up_p next to dn_n), and a fast edge on one
kicks its neighbour.

Fix: no logic input now drives a node that leaves the driver through a large channel. smp drives
only the internal smp_delay. The vref-make stack has MUS (gated by dn_b) at up_p and MUN (gated
by up) below it. MUP is 1.5 um rather than 3 um wide, so up_p rises more gently. MSPP is 1 um
wide to hold smp_p, MT1N and MT2P are 0.84 um wide to hold the top TG gates, and MDBN is
0.42/0.5 to hold dn_b against fast dn edges. Largest excursions beyond the rails over the
driver bench (both edge rates, branches 0 and 7):

========  ==============  ==============  ==========
corner    above vdda      below gnd       margin_v
========  ==============  ==============  ==========
tt        171 mV (smp_p)  43 mV (dn_n)    0.101 V
ss_cold   148 mV (smp_p)  46 mV (up_p)    0.201 V
ff_hot    191 mV (smp_p)  35 mV (dn_n)    0.003 V
========  ==============  ==============  ==========

The row drv_device_margin holds the margin at every corner. The remaining overshoot was smp_p of
branch 7, kicked by up_p next to it when the vref switch opens (8.1 fF), which would give the
slice's sampling PMOS up to 2.09 V from gate to source at ff_hot with vin near 0 V. The switch
row's smp_p rail now runs between vref and vin (layout/cdac.tcl), which leaves 0.4 fF to up_p.
The largest excursion over the driver bench at ff_hot is then 73 mV above vdda (up_p of the
one-slice driver on 0.5 ns edges) and smp_p of branch 7 stays within 42 mV, so the sampling
PMOS sees at most 1.94 V. The ff_hot margin of 3 mV is set by dn_b of the one-slice driver on
0.5 ns dn edges.
