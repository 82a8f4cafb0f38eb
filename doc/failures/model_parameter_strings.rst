Model parameters read as zero
=============================

An early model/torbit_core.sv ran with every parameter at zero: the parameter file was opened and
read without an error, but no name matched.

Cause: a case statement on a string, and strings declared inside a block, are not handled by
Icarus, which reported width errors at run time and left the names unmatched.

Fix: the strings are declared at module level and compared with == in an if-chain, an unknown
name stops the run, and the run stops unless the file held exactly the twenty parameters.
