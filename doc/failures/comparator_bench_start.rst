Comparator bench started from a failed operating point
======================================================

The first slice-loaded comparator bench started with its SR latch in the wrong state, and its
first decision read as a change that had not happened.

Cause: the cut-off branches' wire-load nets were left floating, the operating point failed, and
ngspice went on from a transient start in which the latch settled either way.

Fix: those nets are tied to ground in the bench, and the bench fails when q is not 0 before each
timing run.
