Offset bench compared by redirection
====================================

The offset bench reported that the comparator never wrote its latch although the latch input had
risen to 1.8 V.

Cause: in ngspice's control language, ``>`` in ``let set = peak > half`` is output redirection,
so the vector got the peak voltage and a file named ``half`` was written. ``set`` is also a
command name.

Fix: comparisons in control blocks use ``gt``, ``lt``, ``eq``, ``ne`` and ``ge``, and vectors
that must outlive a transient are created before the first one, since a vector made later lives
in that transient's plot only.
