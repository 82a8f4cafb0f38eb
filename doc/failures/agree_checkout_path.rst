Agree bench found no logic in a checkout path with capitals
===========================================================

From a clone at a path with capital letters the agree bench gave no value at any corner, and the
torbit configuration failed.

Cause: the bench wrote its own copy of the converter's deck with the logic's build named by its
absolute path in d_cosim's sim_args. ngspice lowers the case of that string, so Icarus was asked
for a file that does not exist. Plain decks never met it, because signoff links their build into
the run folder.

Fix: the bench copies the logic's build into its run folder, names it ./sar_ctrl.vvp in its copy
of the deck and runs ngspice there. The bench stops if the converter's deck no longer names the
build where the bench expects it. Seen working at tt from a copy at a path with capitals.
