Real-number core too slow in Icarus
===================================

The first cut of model/torbit_core.sv took about 2 ms of CPU a frame, so the 17,408-frame ramp of
the model bench took over 30 s, against about 12 s a sample for the whole bench.

Cause: Icarus spends about 1 us on every loop step and function call, and the core looped over
the nine branches, in automatic functions, on every switch event.

Fix: the capacitance sums of every set of branches are looked up from tables built once, each
input has its own event block, and the blocks are named so that their variables are static. A
frame now takes about 240 us and the ramp about 4 s; the bench takes 7 to 9 s a sample.
