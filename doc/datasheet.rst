Torbit datasheet
================

Torbit is a successive-approximation ADC for one channel of a neural recording implant. It
converts a single-ended 0 to 0.9 V input at 100 kS/s with 3 to 8 bits, chosen by pin, and its
analog power falls with the resolution. It is a hard macro in SKY130 at 1.8 V (1.7 to 1.9 V, 0 to
70 C), with no negative supply, no deep n-well and no bias circuit.

The input is sampled on the bottom plates of a binary array of 256 MIM units (3 x 3 um, common
centroid, in a ring of dummies) while the top plate is held at vcm. A StrongARM comparator with
an SR latch compares the top with vcm once a bit, and the logic (sar_ctrl) sets each branch's
bottom to vref or gnd. Each branch has its own top and bottom switches, so the branches that a
mode does not use are cut off from the top and draw no charge. Below 5 bits the array stays the
32-unit one and only its upper branches are tried, which keeps the fixed charge on the top
(comparator kick, reset feedthrough) small against the array. The reasons for the mid-rail top
plate are in the design note (doc/design_note.rst).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - dir
     - function
   * - vin
     - in
     - input, 0 to 0.9 V, from a source of 10 kohm or less
   * - vref
     - in
     - 0.9 V reference, 1 kohm source
   * - vcm
     - in
     - vdda/2, 1 kohm source; top-plate reset level and comparator reference
   * - vdda, vddd, vss
     - supply
     - analog and logic 1.8 V, ground
   * - clk_bit
     - in
     - 1 MHz bit clock
   * - clk_samp
     - in
     - 100 kHz sample clock, high for 1 us, with edges on falling edges of clk_bit
   * - en
     - in
     - low: top-plate reset closed at once, bottoms grounded two clk_bit edges later, dout = 0
   * - sel[8:3]
     - in
     - one-hot resolution; the highest set bit wins, none set is 8 bits
   * - dout[7:0]
     - out
     - MSB-aligned code, held until the next done
   * - done
     - out
     - high for one clk_bit cycle when dout is new

Modes and timing
----------------

.. list-table::
   :header-rows: 1

   * - sel (highest set bit)
     - bits N
     - array (units)
     - branches tried
     - code on
   * - sel[8], or none set
     - 8
     - 256
     - 7 to 0
     - dout[7:0]
   * - sel[7]
     - 7
     - 128
     - 6 to 0
     - dout[7:1]
   * - sel[6]
     - 6
     - 64
     - 5 to 0
     - dout[7:2]
   * - sel[5]
     - 5
     - 32
     - 4 to 0
     - dout[7:3]
   * - sel[4]
     - 4
     - 32
     - 4 to 1
     - dout[7:4]
   * - sel[3]
     - 3
     - 32
     - 4 to 2
     - dout[7:5]

The array tracks vin while clk_samp is high, and the fall of clk_samp is the sampling instant. The
next rising edge of clk_bit (k0) starts the MSB trial, each later rising edge reads the comparator
and starts the next trial, and the comparator is clocked while clk_bit is low. In N-bit mode done
rises at k0 + N us, 1.5 + N us after the sampling instant, and lower bits of dout are 0. The ideal
code is min(floor(vin 2^N / vref), 2^N - 1). sel is taken on the clk_bit edges between a frame's
done and the next rise of clk_samp, so a new mode applies from the next frame. When en rises, the
first full frame after two clk_bit edges converts normally.

Results
-------

Every row below is judged by ``signoff run`` at tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, res
and cap high) and ff_hot (ff, 1.9 V, 70 C, res and cap low) unless it names a corner. The source
says whether a figure comes from the extracted array (capacitance-only extraction of the drawn
array, with the slice drivers and the comparator as schematics), from the schematic array, or
from the real-number model, whose parameters the model bench measures on the extracted array and
the comparator at the same corner. All figures come from the CI run of RUN_COMMIT.

RESULTS_TABLE

Power against resolution
------------------------

POWER_TABLE

.. image:: power_modes.png

Linearity and spectrum
----------------------

The model converts a noise-free 8-bit ramp of 64 samples a code for code-density DNL and INL, and
a 1013.18 Hz full-scale sine of 8192 samples at 100 kS/s (83 cycles) with the comparator's noise
for the SNDR. The plots come from the run without mismatch at tt of the CI run of RUN_COMMIT, made
by ``scripts/plots.tcl``.

.. image:: dnl_inl.png

.. image:: spectrum.png

Layout
------

The drawn array measures 265 x 143 um (doc/layout.png, from ``layout/plot.py``): 256 units in a
16 x 16 common-centroid grid inside 68 dummies, with the twenty switch slices and the reset switch
in a row along the edge next to the comparator.

.. image:: layout.png
