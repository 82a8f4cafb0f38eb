dc codes on the schematic array missed at tt
============================================

With the second comparator and slice driver, the dc row on the schematic array with its estimated
wire loads gave 2 LSB at tt (0 at ss_cold, 1 at ff_hot; CI run of 71e5ed5), where the first
comparator and driver had given 0 LSB at every corner. On the extracted array the same circuits
give 1 LSB at every corner.

What was seen: at tt the first 8-bit frame after the 5-bit frames read code 9 for an input at the
centre of code 8, and the inputs at codes 151 and 183 read one code low. The error at the lowest
input is taken as offset, so the two low codes end at -2 LSB.

Cause: not isolated yet. The candidates are the neutraliser that now sits on the top plate (its
channel charge depends on the top's voltage in the early trials) and the driver's new sampling
and interlock timing in the first frame after branches 5 to 7 rejoin.

Fix: none yet. The row is listed in signoff/pending as unmet on its first attempt.
