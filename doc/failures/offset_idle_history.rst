Comparator trip depended on how long it idled
=============================================

The first comparator's trip moved by about 0.9 mV between a compare made soon after the previous
one and a compare after a long idle.

Cause: the tail node floated during reset and relaxed slowly after each compare, so the charge
drawn from the top at the next clock edge depended on the idle time.

Fix: M37 holds the tail at vcm while the clock is low, so every compare starts from the same tail
voltage.
