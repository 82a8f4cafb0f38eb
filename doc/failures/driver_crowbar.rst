Crowbar current in the gnd-switch gate stage
============================================

A version of the 16-device slice driver delayed the gnd make with a long thick pull-down on its
internal dn_b node. The dn_n share of slice 0 rose from 28 to 59 fJ a frame.

Cause: dn_b then fell slowly, so the inverter that drives dn_n conducted from vdda to ground for
most of the edge.

Fix: dn_b stays fast (a 0.42/0.7 thick NMOS), and the gnd make waits on a thick PMOS gated by the
logic's up input, a threshold delay with no slow internal node.

This was met in the second slice-power attempt, which did not land (doc/failures/driver_offset.rst).
