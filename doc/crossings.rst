Crossings
=========

The locked corners pair slow transistors with the cold end, the low supply and high passives, and
fast transistors with the hot end, the high supply and low passives. Before the corners count as
closed we ran each block's shortest bench once at four crossings of the specification's ranges,
outside CI, with ``make crossings`` (``crossings/run.tcl`` on ``crossings/crossings.toml``, which
is the torbit configuration with these corners added):

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - resistors and capacitors
   * - ss_0c_1v7
     - ss
     - 1.7 V
     - 0 C
     - typical
   * - ff_70c_1v7
     - ff
     - 1.7 V
     - 70 C
     - typical
   * - ss_passives_low
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ff_passives_high
     - ff
     - 1.9 V
     - 70 C
     - high

The benches were the comparator bench (kick, decision, regeneration and device margins on the
5-bit array of schematic slices), the driver bench (one-slice and eight-slice drivers over two
8-bit frames at 5 ns and 0.5 ns input edges, with device margins and the interlock), the droop
bench (core with the extracted array) and the dc bench (whole converter with its logic, extracted
array). The run was made on 2026-12-25 with the circuits and benches of commit 3188bd0 (the
comparator with held flags and W = 3 um latch PMOS, the 20-device slice driver with its delayed
sampling stage, the cut-off branches open at both plates and the switch row with its second
smp_p rail). Every row held at every crossing, so no block was mended and no crossing row was
added.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_0c_1v7
     - ff_70c_1v7
     - ss_passives_low
     - ff_passives_high
   * - comparator kick, net (fC)
     - 0.37
     - 0.38
     - 0.27
     - 0.50
   * - comparator decision, 0.4 mV (ns)
     - 90.8
     - 47.1
     - 90.9
     - 31.9
   * - regeneration time constant (ns)
     - 1.57
     - 1.31
     - 1.55
     - 0.79
   * - comparator energy (fJ a decision)
     - 155
     - 177
     - 155
     - 233
   * - least device margin, cmp (mV)
     - 83.6
     - 74.6
     - 83.1
     - 6.5
   * - break-before-make gap (ns)
     - 0.29
     - 0.23
     - 0.29
     - 0.25
   * - sampling TGs open after reset (ns)
     - 11.2
     - 7.6
     - 11.2
     - 6.1
   * - least device margin, drv (mV)
     - 201.1
     - 204.6
     - 201.1
     - 3.2
   * - interlock, both switches open (V to spare)
     - 0.40
     - 0.40
     - 0.40
     - 0.40
   * - slice driver energy, mean of nine (fJ a frame)
     - 276
     - 309
     - 277
     - 411
   * - droop (8-bit LSB)
     - 0.044
     - 0.053
     - 0.051
     - 0.047
   * - dc codes after offset removal (LSB)
     - 0
     - 0
     - 0
     - 0
   * - top plate to the nearer rail (mV)
     - 377.8
     - 351.9
     - 394.1
     - 484.9
   * - codes after a mode drop (LSB)
     - 0
     - 0
     - 0
     - 0

The dc error is 0 LSB at every crossing. An earlier run of these crossings, with the dc bench at
ngspice's default tolerance, gave 1 LSB at three of them, which came from the solver
(doc/failures/schematic_dc_codes.rst). The offset, sampling and cut-off rows were not run at the
crossings.
