Slice driver left both bottom-plate switch gates floating
=========================================================

With up and dn high together, the slice driver drove neither up_p nor dn_n: the vref-make stack
was cut by dn_b and the gnd-make stack by up, and the pull-ups and pull-downs that remained were
off. Each gate kept the level it had before, so a driver entering that state from vref kept its
vref switch closed, and one entering from gnd kept its gnd switch closed. The logic never asks
for both in a frame, but with en high from power-up no flop is reset and up and dn can both be 1
until the first clk_samp (design review R21). A gate held only by its charge can also drift onto
the other switch's threshold, which would join vref to gnd through the slice.

Cause: the up_p and dn_n stages had only the devices that normal operation needs, on the grounds
that the logic never asks for up and dn at once.

Fix: up_p is a NAND of up and dn_b (MUD, a thick 0.42/0.5 PMOS gated by dn_b, holds it high while
dn is high) and dn_n a NOR of up and dn_b (MDU, a thick 0.42/0.5 NMOS gated by up, holds it low
while up is high), so both switches are open for up = dn = 1 and each make still waits for the
other switch's break. The driver bench holds up and dn high together for 0.5 us, entered once
from vref and once from gnd, and prints how far the gates stay on the open side of p_on and n_on
(row driver_interlock): -1.47 V at tt with the old driver, 0.40 V at every corner now. A first
version with minimum-length thin devices in these places leaked about 1 nA at ff_hot and cost
33 fJ a frame; the thick 0.42/0.5 devices cost about 8 fJ, mostly their own capacitance.
