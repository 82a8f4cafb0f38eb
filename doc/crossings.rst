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

The benches were the comparator bench (kick, decision and regeneration on the 5-bit array of
schematic slices), the driver bench (one-slice and eight-slice drivers over two 8-bit frames),
the droop bench (core with the extracted array) and the dc bench (whole converter with its logic,
extracted array). The run was made on 2026-12-25 with the circuits and benches of commit 62fbd81
(those of its CI run: the 16-device slice driver, the reset switch's moved rails and retrimmed
dummies, and the dropped branches' bottoms on gnd).
Every row held at every crossing, so no block was mended and no crossing row was added.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_0c_1v7
     - ff_70c_1v7
     - ss_passives_low
     - ff_passives_high
   * - comparator kick, net (fC)
     - 0.31
     - 0.43
     - 0.19
     - 0.55
   * - comparator decision, 0.4 mV (ns)
     - 77.4
     - 40.2
     - 77.5
     - 27.2
   * - regeneration time constant (ns)
     - 1.50
     - 1.19
     - 1.50
     - 0.87
   * - comparator energy (fJ a decision)
     - 115
     - 146
     - 116
     - 203
   * - break-before-make gap (ns)
     - 0.51
     - 0.44
     - 0.51
     - 0.48
   * - sampling TGs open after reset (ns)
     - 9.4
     - 7.7
     - 9.4
     - 5.8
   * - slice driver energy, mean of nine (fJ a frame)
     - 216
     - 240
     - 216
     - 326
   * - droop (8-bit LSB)
     - 0.045
     - 0.053
     - 0.051
     - 0.047
   * - dc codes after offset removal (LSB)
     - 0
     - 0
     - 0
     - 0
   * - top plate to the nearer rail (mV)
     - 343.4
     - 342.9
     - 360.1
     - 478.1
   * - codes after a mode drop (LSB)
     - 0
     - 0
     - 0
     - 0

The dc error is 0 LSB at every crossing. An earlier run of these crossings, with the dc bench at
ngspice's default tolerance, gave 1 LSB at three of them, which came from the solver
(doc/failures/schematic_dc_codes.rst). The offset row was not run at the crossings.
