Hold misses hidden by a clock that clocks nothing
=================================================

The first constraints of sar_ctrl defined clk_samp as a clock. The flow then reported no hold
violations, yet five paths from sel into the mode registers (tried, used) missed hold at the slow
corner, by 0.35 ns at worst.

Cause: clk_samp clocks no register; it reaches the mode and sequencer registers only as data.
OpenROAD's hold repair skips any pin that a clock reaches, so those paths were never repaired.

Fix: flow/sar_ctrl.sdc times clk_samp as an input 0 to 20 ns after the falling edge of clk_bit,
which is how the logic uses it. Hold then closes with 0.11 ns to spare at the fast corner.
