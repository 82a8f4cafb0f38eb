dc codes on the schematic array missed at tt
============================================

With the second comparator and slice driver, the dc row on the schematic array with its estimated
wire loads gave 2 LSB at tt (0 at ss_cold, 1 at ff_hot; CI run of 71e5ed5), where the first
comparator and driver had given 0 LSB at every corner. At tt the first 8-bit frame after the 5-bit
frames read code 9 for an input at the centre of code 8, and the inputs at codes 151 and 183 read
one code low. The error at the lowest input is taken as offset, so the two low codes ended at
-2 LSB.

Cause: the simulator, not the circuit. We reran that tt deck with the top plate and the comparator
clock saved and read the top 2 ns before each comparator clock edge. Every wrong code came from the
LSB trial, and in each the top was on the right side of vcm by 1.1 to 1.7 mV (+1.69 mV decided low
in the code-8 frame, -1.16 and -1.21 mV decided high in the 183 and 151 frames), while other frames
decided 1.1 mV the right way. The dc deck ran at ngspice's default reltol of 1e-3, which lets
Newton stop with about 1.4 mV of error on the comparator's 1.4 V drain nodes, the same size as
the input being decided.

Fix: the dc deck runs at reltol 2e-4 with the KLU solver. At 1e-4 and at 2e-4 the same tt deck
decided all 17 trials within 2.5 mV of vcm correctly, with the top within 3 uV of its value in the
failing run. The analysis took 233 s of CPU at 1e-4 and 184 s at 2e-4, against 114 s at the default
(scratch runs of the CI deck of 27f9ff5, one at a time on a shared machine), so the bench keeps a
tolerance about four times below the smallest input that it decides.
