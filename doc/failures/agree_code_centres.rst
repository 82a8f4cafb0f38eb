Agree bench could not fail on a wrong model
===========================================

At code centres any model within 1.5 LSB of the transistors gives the same codes. An ideal core,
a tripled top parasitic and +1.6 mV of comparator offset all gave 0 LSB, so model_agreement could
not tell a good model from a wrong one.

Fix: the bench also finds five major 8-bit transitions (codes 4, 64, 128, 192 and 252) on the
model itself, on a grid of 1/40 LSB around the ideal one moved by the model's offset, and has the
transistors convert a quarter LSB either side of each at reltol 3e-5 (a quarter LSB is 0.88 mV,
and the solver's error at 2e-4 is about 0.28 mV). The codes must be equal (project row
agree_transitions). tests/agree_known_answer.tcl gives the model a comparator offset 1 mV away
from the characterised one, which moves its transitions by about 0.3 LSB, and the row must then
fail.
