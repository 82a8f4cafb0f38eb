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
mode does not use are cut off at both plates and draw no charge. Below 5 bits the array stays the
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
     - input, 0 to 0.9 V, from a 10 kohm source (the impedance simulated)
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
     - low: top-plate reset closed at once, bottoms grounded two clk_bit edges later, dout = 0;
       must be low at power-up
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
rises at k0 + N us, 0.5 + N us after the sampling instant, and lower bits of dout are 0. The ideal
code is min(floor(vin 2^N / vref), 2^N - 1). sel is taken on the clk_bit edges between a frame's
done and the next rise of clk_samp, so a new mode applies from the next frame. When en rises, the
first full frame after two clk_bit edges converts normally, in the mode that sel sets on the
clk_bit edge before clk_samp rises.

A branch that a new mode drops is parked in that mode's first tracking phase (bottom on gnd, top
held at vcm) and is then cut off at both plates until a mode uses it again, when the next tracking
phase resets it.

en must be low at power-up. sar_ctrl has no power-on reset, and with en high from the start its
switch controls stay unknown until the second clk_samp pulse. The slice driver never closes the
vref and gnd switches of a slice together, whatever its inputs.

Supplies and references
-----------------------

vref carries the array's switching charge and vcm is both the top plate's reset level and the
comparator's reference, so both must stay low-impedance. Every figure here was simulated with
1 kohm at each, and a higher impedance has not been simulated. The floating top plate follows vdda
by about 1.7 % through the switches' wells and the comparator, so a 50 mV step on vdda during a
conversion moves it by 0.25 LSB at 8 bits: vdda needs decoupling beside the macro.

Results
-------

Every row below is judged by ``signoff run`` at tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, res
and cap high) and ff_hot (ff, 1.9 V, 70 C, res and cap low) unless it names a corner. The source
says whether a figure comes from the extracted array (capacitance-only extraction of the drawn
array, with the slice drivers and the comparator as schematics), from the schematic array, or
from the real-number model, whose parameters the model bench measures on the extracted array and
the comparator at the same corner. All figures come from the CI run of 8bc4501, in which every
figure came out as in the run of a9e0afc, and every analog and model figure as in that of 3188bd0.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - source
   * - dc_codes
     - <= 1 LSB, every corner
     - 0 LSB at tt, ss_cold and ff_hot
     - extracted array, dc bench
   * - dc_codes (schematic configuration)
     - <= 1 LSB, every corner
     - 0 LSB at every corner
     - schematic array with estimated wire loads
   * - dc_codes_typical
     - <= 1 LSB at tt
     - 0 LSB
     - extracted array
   * - top_plate_in_rails
     - >= 0 mV
     - 361.5 mV (ss_cold)
     - extracted array, dc bench
   * - offset
     - <= 12 mV, 30 samples a corner
     - 9.57 mV (ff_hot); 8.01 tt, 7.62 ss_cold
     - extracted array, offset bench
   * - droop
     - <= 0.25 LSB at ff_hot
     - 0.063 LSB
     - extracted array
   * - droop_schematic (project)
     - <= 0.25 LSB at ff_hot
     - 0.075 LSB
     - schematic array with estimated wire loads
   * - power_8bit
     - <= 1.5 uW at tt
     - 0.896 uW
     - extracted array, power bench
   * - power_ratio_3bit
     - <= 40 % at tt
     - 28.3 % (0.253 uW at 3 bits)
     - extracted array, power bench
   * - model_dnl
     - <= 0.5 LSB, 30 samples a corner
     - 0.14 LSB (ff_hot)
     - model
   * - model_inl
     - <= 0.75 LSB, 30 samples a corner
     - 0.09 LSB (ff_hot)
     - model
   * - model_monotonic
     - 0 reversals
     - 0
     - model
   * - model_sndr
     - >= 46 dB
     - 49.22 dB (ff_hot); 49.39 tt, 49.50 ss_cold
     - model
   * - model_agreement
     - <= 1 LSB
     - 0 LSB at every corner
     - model against extracted array
   * - model_sndr_stretch (printed only)
     - >= 48 dB
     - 49.22 dB
     - model
   * - model_dnl_stretch (printed only)
     - <= 0.3 LSB
     - 0.14 LSB
     - model
   * - logic_bench
     - 0 failures
     - 0 of 597 checks
     - Icarus, model/torbit.sv
   * - logic_reset
     - 0 unknown outputs
     - 0 with en low at power-up
     - Icarus, sar_ctrl
   * - flow_routed
     - 0 violations
     - 0
     - OpenROAD flow, sky130_fd_sc_hd
   * - flow_setup
     - >= 0 ns, slow and fast
     - 56.21 ns
     - OpenROAD flow
   * - flow_hold
     - >= 0 ns, slow and fast
     - 0.129 ns
     - OpenROAD flow
   * - flow_derate
     - >= 5 %
     - 5 %
     - OpenROAD flow
   * - cdac DRC and LVS
     - 0 errors, match
     - 0 errors (KLayout and Magic), LVS match; density and antenna rules not run
     - drawn array
   * - mode_drop_codes (project)
     - <= 1 LSB
     - 0 LSB at every corner
     - extracted array, dc bench
   * - logic_first_frame (project)
     - 0 failures
     - 0, first two frames after en rises two clk_bit rises before clk_samp, every mode
     - Icarus, model/torbit.sv
   * - cutoff_charge (project)
     - <= 2 fC a frame
     - 0.97 fC (ff_hot)
     - schematic slices of branches 5 to 7
   * - agree_transitions (project)
     - equal codes
     - 0 LSB at every corner
     - model against extracted array
   * - sampling_error (project)
     - <= 0.1 LSB
     - 0.0036 LSB (ff_hot)
     - extracted array
   * - cmp_device_margin (project)
     - >= 0 V
     - 7.2 mV (ff_hot)
     - comparator bench alone
   * - drv_device_margin (project)
     - >= 0 V
     - 3.2 mV (ff_hot)
     - driver bench alone, extracted array
   * - driver_interlock (project)
     - >= 0 V
     - 0.40 V
     - slice drivers, extracted array
   * - comparator_kick (project)
     - <= 1.1 fC
     - 0.78 fC (ff_hot)
     - comparator on the schematic 5-bit array
   * - comparator_decision (project)
     - <= 100 ns for 0.4 mV
     - 90.7 ns (ss_cold)
     - comparator
   * - comparator_regeneration (project)
     - <= 20 ns
     - 1.56 ns (ss_cold)
     - comparator
   * - driver_break_before_make (project)
     - >= 0 ns
     - 0.21 ns (tt); 0.13 ns with 0.5 ns input edges (printed)
     - slice drivers, extracted array
   * - sampling_after_reset (project)
     - >= 0 ns
     - 6.1 ns (ff_hot)
     - slice drivers, extracted array
   * - slice_power (project)
     - <= 0.012 uW a slice at tt
     - 0.01196 to 0.0759 uW, 8 of 9 slices over: unmet; pending until the drawn driver's
       attempt on the one-slice drivers (doc/attempts/)
     - extracted array, power bench

The two device-margin rows hold on the comparator bench and the driver bench alone. In the whole
converter at ff_hot (1.9 V), the switch slices' sampling PFET, the comparator and the drivers
exceed 1.95 V for a few ns each frame; no CI bench measures this, and the switch slices have no
margin row.

Power against resolution
------------------------

Analog power (vdda, vref and vcm) at tt and 100 kS/s over one whole cycle of a four-input list in
each mode, from ``make power-modes`` on the circuits of 3188bd0 (extracted array). Below 5 bits the
array stays at 32 units, so the power falls more slowly there; the slices of the branches above
the array are cut off. The sweep runs its own input list, so its 8- and 3-bit figures differ from
the power bench's (0.896 uW and 28.3 %) by under 1 %.

.. list-table::
   :header-rows: 1

   * - bits
     - power (uW)
     - against 8 bits (%)
   * - 8
     - 0.895
     - 100
   * - 7
     - 0.580
     - 64.8
   * - 6
     - 0.419
     - 46.8
   * - 5
     - 0.323
     - 36.1
   * - 4
     - 0.293
     - 32.8
   * - 3
     - 0.256
     - 28.6

.. image:: power_modes.png

Linearity and spectrum
----------------------

The model converts a noise-free 8-bit ramp of 64 samples a code for code-density DNL and INL, and
a 1013.18 Hz full-scale sine of 8192 samples at 100 kS/s (83 cycles) with the comparator's noise
for the SNDR. The plots come from the run without mismatch at tt of the CI run of 3188bd0, made
by ``scripts/plots.tcl``.

The model's core follows charge conservation on the measured branch capacitances, with the top's
parasitic, its leakage and the tracking loop's time constant, and the comparator's trip, decision
time and noise from the comparator's own characterisation. It leaves out the reset switch's
feedthrough and the comparator's kick through the switches (its offset is the comparator's alone,
in every mode), vref settling, bottom-plate charge injection and the drivers' timing, the top's
voltage-dependent capacitance away from vcm, metastability and the supplies. The agree bench checks
it against the transistors on the dc bench's sixteen code-centre inputs at each corner, and a
quarter LSB either side of its own transitions at codes 4, 64, 128, 192 and 252.

.. image:: dnl_inl.png

.. image:: spectrum.png

Layout
------

The drawn array measures 278 x 146 um (doc/layout.png, from ``layout/plot.py``): 256 units in a
16 x 16 common-centroid grid inside 68 dummies, with the twenty switch slices and the reset switch
in a row along the edge next to the comparator. The top buses of branches 5 to 7, which float when
they are cut off, are kept from those of the branches in use by vss shields. KLayout's and Magic's
DRC found no error and LVS matches, but density and antenna rules were not run.

.. image:: layout.png
