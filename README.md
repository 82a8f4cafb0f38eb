# Torbit

Torbit is a successive-approximation ADC for one channel of a neural recording implant. It converts a
single-ended 0 to 0.9 V input at 100 kS/s with a resolution of 3 to 8 bits, chosen by pin, and its
analog power falls as the resolution drops. It is built in SKY130 at 1.8 V (1.7 to 1.9 V, 0 to 70 C)
as a hard macro.

Each branch of the binary capacitor array has its own top-plate and bottom-plate switches, so the
branches that the selected resolution does not use are cut off at both plates and draw no charge.
The top plate is reset to mid-rail and the full scale is 0.9 V, so the top plate stays between the
rails without a negative supply.

```
 vin ──10k── sampling TG ──┐   one slice a branch (k = 0..7) and one for the termination
 vref ─1k─── vref switch ──┼── bottom_k ──|| 2^k Cu ── top_k ── top TG ──┐
 gnd ─────── gnd switch ───┘                                              │
 vcm ─1k──┬────────────── reset switch (sw_rst) ───────────────── top ───┤
          └──────────────────────────────────────── cmp (StrongARM) ◄────┘
                                                     │ q
 clk_bit, clk_samp, en, sel[8:3] ──► sar_ctrl ──► dout[7:0], done
                                       │ rst, cmp_clk, top[7:0], smp[8:0], up[7:0], dn[8:0]
                                       ▼
                          drv: nine slice drivers on vdda
```

## Results

The figures below come from one run of `.ci/run` in a clean clone of commit 8bc4501 at a path with
capital letters on 2026-12-25 (8 cores), whose circuits, benches and tests are those of this
commit; later commits change only documents, plots and `signoff/pending`. Every figure came out as
in the run of a9e0afc before it, and every analog and model figure as in the run of 3188bd0. The
transistor benches enable six or more clk_bit rises ahead of clk_samp, where the late-enable fix of
sar_ctrl alters no switch control. The datasheet
(`doc/datasheet.rst`) gives the same table with its plots. Every torbit row simulates the
extracted array (capacitance-only extraction of `layout/cdac.tcl`) with the slice drivers and
the comparator as schematics; `signoff/schematic.toml` holds the dc row on the schematic array
with its estimated wire loads, and `signoff/cdac.toml` the drawn array alone. The model rows come
from the real-number model (`model/`), whose bench measures its parameters on the extracted
array and the comparator at the same corner and sample.

| row | limit | figure | source | status |
|---|---|---|---|---|
| dc_codes | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | extracted array, dc bench | met |
| dc_codes (schematic) | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | schematic array, dc bench | met |
| dc_codes_typical | <= 1 LSB at tt | 0 LSB | extracted array, dc bench | met |
| top_plate_in_rails | >= 0 mV | 361.5 mV (ss_cold); 437.3 tt, 497.9 ff_hot | extracted array, dc bench | met |
| offset | <= 12 mV, 30 samples at each corner | worst 8.01 mV at tt, 7.62 at ss_cold, 9.57 at ff_hot | extracted array, offset bench | met |
| droop | <= 0.25 LSB at ff_hot | 0.063 LSB in the core, 0.062 on the array alone (cdac) | extracted array, droop benches | met |
| power_8bit | <= 1.5 uW at tt | 0.896 uW | extracted array, power bench | met |
| power_ratio_3bit | <= 40 % at tt | 28.3 % (0.253 uW at 3 bits) | extracted array, power bench | met |
| model_dnl | <= 0.5 LSB, 30 samples at each corner | 0.14 LSB (ff_hot sample 10) | model | met |
| model_inl | <= 0.75 LSB, 30 samples at each corner | 0.09 LSB (ff_hot sample 25) | model | met |
| model_monotonic | 0 reversals | 0 in all 90 samples | model | met |
| model_sndr | >= 46 dB | 49.22 dB (ff_hot); 49.39 tt, 49.50 ss_cold | model | met |
| model_agreement | <= 1 LSB | 0 LSB at every corner, 16 inputs | model against extracted array | met |
| model_sndr_stretch | >= 48 dB (stretch) | 49.22 dB | model | met, printed only |
| model_dnl_stretch | <= 0.3 LSB (stretch) | 0.14 LSB | model | met, printed only |
| logic_bench | 0 failures | 0 of 597 checks | Icarus, model/torbit.sv | met |
| logic_reset | 0 unknown outputs | 0 with en low at power-up | Icarus, sar_ctrl | met |
| flow_routed | 0 violations | 0 | OpenROAD flow, sky130_fd_sc_hd | met |
| flow_setup | >= 0 ns | 56.21 ns (slow corner) | OpenROAD flow | met |
| flow_hold | >= 0 ns | 0.129 ns (fast corner) | OpenROAD flow | met |
| flow_derate | >= 5 % | 5 % early and late | OpenROAD flow | met |
| cdac DRC, LVS | 0 errors, match | 0 errors (KLayout and Magic), LVS match; density and antenna rules not run | extracted array | met |

Project rows:

| row | limit | figure | source | status |
|---|---|---|---|---|
| mode_drop_codes | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | extracted array, dc bench | met |
| logic_first_frame | 0 failures | 0, in the first two frames after en rises two clk_bit rises before clk_samp, every mode | Icarus, model/torbit.sv | met |
| droop_schematic | <= 0.25 LSB at ff_hot | 0.075 LSB | schematic array, droop bench | met |
| cutoff_charge | <= 2 fC a frame | 0.97 fC (ff_hot); 0.023 tt, 0.014 ss_cold | schematic slices of branches 5 to 7, cut-off bench | met |
| agree_transitions | equal codes | 0 LSB at every corner, 10 inputs | model against extracted array | met |
| sampling_error | <= 0.1 LSB | 0.0036 LSB (ff_hot) | extracted array, sampling bench | met |
| cmp_device_margin | >= 0 V | 7.2 mV (ff_hot); 65.2 tt, 85.6 ss_cold | comparator bench alone | met |
| drv_device_margin | >= 0 V | 3.2 mV (ff_hot); 100.5 tt, 201.1 ss_cold | driver bench alone, extracted array | met |
| driver_interlock | >= 0 V | 0.40 V at every corner | driver bench, extracted array | met |
| comparator_kick | <= 1.1 fC | 0.78 fC (ff_hot) | comparator bench on the schematic 5-bit array | met |
| comparator_decision | <= 100 ns for 0.4 mV | 90.7 ns (ss_cold) | comparator bench | met |
| comparator_regeneration | <= 20 ns | 1.56 ns (ss_cold) | comparator bench | met |
| driver_break_before_make | >= 0 ns | 0.21 ns (tt); 0.13 ns with 0.5 ns input edges (tt, printed) | driver bench, extracted array | met |
| sampling_after_reset | >= 0 ns | 6.1 ns (ff_hot) | driver bench, extracted array | met |
| slice_power | <= 0.012 uW a slice at tt | 0.01196 to 0.0759 uW (8 of 9 over; the termination's 0.01196 is within) | extracted array, power bench | unmet, pending without out_of_reach until the drawn driver's attempt |

The two device-margin rows hold on the comparator bench and the driver bench alone. In the whole
converter at ff_hot (1.9 V), the switch slices' sampling PFET, the comparator and the drivers
exceed 1.95 V for a few ns each frame; no CI bench measures this, and the switch slices have no
margin row.

The known-answer cases passed: 20 mV in series with vin moved every offset of both tt samples by
19.9 to 20.3 mV (20 +- 0.5), the copy with the comparator clock held low failed, and a model
whose comparator offset is 1 mV off gave other codes on five of the ten transition inputs and
failed agree_transitions. The en-high reset case is a listed miss (40 unknown output bits until the
second clk_samp pulse), which is why en must be low at power-up.

Offset per mode without mismatch (the offset bench's decks of 3188bd0 from `signoff sim` with
mismatch off, extracted array, one search each with a 0.39 mV last step; the 3-bit trial is the
5-bit one on the 32-unit floor):

| mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3 bits | 1.37 mV | 1.37 mV | 1.37 mV |
| 5 bits | 1.37 mV | 1.37 mV | 1.37 mV |
| 8 bits | 0.20 mV | 0.20 mV | -0.20 mV |

Over the 30 samples of the CI run the 5-bit offset had a mean of 1.33 mV at tt, 1.37 at ss_cold
and 1.15 at ff_hot (sigma 2.59, 2.44 and 2.85 mV), and the 8-bit offset -0.13, 0.04 and -0.23 mV
(sigma 1.97, 1.92 and 2.14). The power bench prints each share: at 8 bits vdda draws 0.452 uW,
vref 0.414 and vcm 0.030; the nine slice drivers draw 0.257 uW in all (0.01196 to 0.0759 uW each,
branch 7 the largest) and the comparator 0.133 uW. At 3 bits the six slices in use draw 0.0119
to 0.0191 uW each, the cut-off ones nothing measurable, and the comparator 0.048 uW. Against the
circuits of 53f4ef4 the analog power rose from 0.815 to 0.896 uW: the comparator's held flags
and wider latch cost 0.023 uW, and the driver's delayed sampling stage with the second smp_p rail
that cancels its edge on the top about 0.046 uW.

Each block's shortest bench also ran once at four crossings of the specification's ranges, outside
CI (`make crossings`, circuits of 3188bd0); every row held, and `doc/crossings.rst` records the
figures.

### CI time

The run of 8bc4501 ended `10 passed, 0 failed`, with SIGNOFF PASS on cdac and schematic and SIGNOFF
OPEN on torbit, open only on slice_power. All four planted faults were caught: the layout fault by
LVS (cdac), the top TG's well on vref by droop_schematic (18.0 LSB, schematic), the swapped
comparator sense by logic_bench (74 failures) and the comparator pair of unequal width by model_sndr
(30.9 to 33.8 dB) in torbit. The swapped sense is a slip in the logic, so the logic bench catches
it, where dc_codes_typical took a transistor run of about 3.5 CPU-minutes. The run took 2130 s of
wall time on 8 cores and 163.4 CPU-minutes (the CPU time of every process that the test runner
waited for, user and system, as the kernel counts it), with nothing else running on the machine.
That is over the 120 CPU-minute budget. The decks are those of the run of 3188bd0, which took 108.3
CPU-minutes. An offset run took 57 s in this CI run, and 40 s alone on the same machine after it
(two runs one at a time, `signoff sim` at tt on one core), as against 41 s on the machine of
3188bd0. The CI run of a9e0afc, with the same decks, took 2760 s and 206.3 CPU-minutes. torbit
runs on four cores and the other two configurations on one each, beside the known-answer runs of
the offset (two cores) and agree benches. Each ngspice deck prints its analysis CPU time, and each
command bench its own CPU time and that of every program it waited for; `scripts/bench_times.tcl`
sums them by bench (148.2 CPU-minutes in this run; the kit's model parse, about a second a deck,
and the fault and known-answer copies are not in the table):

| configuration | bench | runs | CPU minutes | seconds a run |
|---|---|---|---|---|
| torbit | offset | 90 | 85.1 | 57 |
| torbit | model | 93 | 15.6 | 10 |
| torbit | agree | 3 | 15.2 | 304 |
| schematic | dc | 3 | 11.7 | 234 |
| torbit | dc | 3 | 11.5 | 229 |
| torbit | flow | 1 | 3.4 | 202 |
| torbit | power | 1 | 1.8 | 109 |
| torbit | comparator | 3 | 1.2 | 24 |
| torbit | droop | 1 | 0.8 | 46 |
| schematic | droop | 1 | 0.7 | 42 |
| cdac | droop | 1 | 0.4 | 25 |
| torbit | sampling | 3 | 0.4 | 8 |
| torbit | driver | 3 | 0.3 | 7 |
| torbit | cutoff | 3 | 0.1 | 1 |
| torbit | logic | 1 | 0.0 | 2 |

CPU time rises with the machine's load as well as its speed. On the machine of the run of 3188bd0
one offset run alone took 41 s, and about 36 s with the slice driver of 53f4ef4. The agree bench is
the costliest a corner because its transition inputs run at reltol 3e-5 (about 150 of its 238 s a
corner in the run of 3188bd0). The dc bench runs at reltol 2e-4, because at the default the
comparator decided 1 to 2 mV inputs the wrong way (`doc/failures/schematic_dc_codes.rst`), and the
offset bench at 3e-5 (`doc/offset_bench.rst`).

Torbit has no feedback amplifier and no self-biased block (the analog circuits are switches,
drivers and a clocked comparator), so no stability or start-up bench applies.

## Sign-off

The project needs the `signoff` command of this machine. It runs the benches at the corners and holds
each figure to the specification; only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is on the list of open items, `signoff/pending`, which CI prints.

## Set-up and test

```
apt-get install -y tcl tcllib make rsync patch
make
```

`make` builds the xschem netlists into `build/xschem`, the array netlists from their generator, the
drawn array with Magic into `build/layout`, the logic for co-simulation and the bench stimuli. The
test command is `make test`: it runs the Tcl unit tests, checks that the committed array netlists
are what their generator writes, then runs `signoff run` on every configuration in `signoff/` side
by side with the known-answer cases of the offset and agree benches, prints each bench's CPU time,
`signoff/pending` and the CPU time, and ends with `N passed, N failed`. `.ci/run` installs the
packages and calls it. Outside CI, `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges, `make power-modes` the analog power in all six modes, and
`make plots` redraws the datasheet's plots (it needs ImageMagick, the records of a sign-off run and
those of `make power-modes`).

The EDA tools (ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, KLayout, and
OpenROAD-flow-scripts under `FLOW_HOME`) and the SKY130 kit under `PDK_ROOT` come with the machine.

## Pins

| pin | dir | function |
|---|---|---|
| vin | in | input, 0 to 0.9 V, from a 10 kohm source |
| vref | in | 0.9 V reference, 1 kohm source |
| vcm | in | mid-rail (vdda/2), 1 kohm source; top-plate reset level and comparator reference |
| vdda, vddd, vss | supply | analog and logic 1.8 V, ground |
| clk_bit | in | 1 MHz bit clock |
| clk_samp | in | 100 kHz sample clock, high for 1 us, edges on clk_bit falling edges; its fall is the sampling instant |
| en | in | low: reset switch closed at once, bottom plates grounded after two clk_bit edges, dout = 0; must be low at power-up |
| sel[8:3] | in | one-hot resolution, latched on the clk_bit edge before clk_samp rises; highest set bit wins, none set is 8 bits |
| dout[7:0] | out | MSB-aligned code, held until the next done |
| done | out | high for one clk_bit cycle when dout is new |

## Modes

Each mode samples on its array and tries its branches MSB first, one a clk_bit cycle. Below 5 bits
the array stays the 5-bit one and only its upper branches are tried: the lower branches sample vin
with the termination and go to gnd with it. The code is then that of an N-bit array, and a fixed
charge on the top plate (comparator kick, reset feedthrough) lands on 32 units rather than 8.
A branch that a mode drops is parked in that mode's first tracking phase, up to the clk_bit rise
inside it, with its bottom on gnd and its top TG and the reset switch closed. From that rise on,
every switch of both its plates is open for as long as the mode lasts, and its gates do not toggle.
Its top bus is kept apart from those of the branches in use by vss shields, because the floating
branch otherwise carries the trials onto the top (doc/failures/cutoff_bus_coupling.rst).

| sel (highest set bit) | bits N | array (units) | branches tried | code on |
|---|---|---|---|---|
| sel[8], or none set | 8 | branches 0 to 7 and the termination (256) | 7 to 0 | dout[7:0] |
| sel[7] | 7 | 0 to 6 (128) | 6 to 0 | dout[7:1] |
| sel[6] | 6 | 0 to 5 (64) | 5 to 0 | dout[7:2] |
| sel[5] | 5 | 0 to 4 (32) | 4 to 0 | dout[7:3] |
| sel[4] | 4 | 0 to 4 (32) | 4 to 1 | dout[7:4] |
| sel[3] | 3 | 0 to 4 (32) | 4 to 2 | dout[7:5] |

The bit of branch k goes to dout[k + 8 - max(N, 5)], and the lower bits of dout are 0.

## Files

| folder | content |
|---|---|
| `xschem/` | leaf cells: `sw_slice`, `sw_rst`, `drv`, `cmp` |
| `spice/` | `cdac.spice` and `cdac_wired.spice` (typed out by `cdac.tcl`), estimated wire loads, `core.spice`, `torbit.spice` |
| `layout/` | `cdac.tcl`, the Magic script of the drawn array and its switch row; `plot.py` for its picture |
| `rtl/` | `sar_ctrl.sv` |
| `model/` | the real-number core `torbit_core.sv` and the chip-level model `torbit.sv` |
| `benches/` | ngspice decks `dc`, `offset`, `droop`, `droop_array`, `power`, `power_modes`, `comparator`, `driver`, `sampling`, `cutoff` and their shared harness; the command benches `model` and `agree` with the model's characterisation decks and testbench; the input tables of dc and power |
| `tb/` | the logic bench `logic.tcl`: the self-checking bench of the model and the reset test of sar_ctrl |
| `flow/` | sar_ctrl through the stock OpenROAD flow: `run.tcl`, `config.mk`, `sar_ctrl.sdc` |
| `crossings/`, `sweeps/` | configurations and runners of the runs outside CI |
| `scripts/` | bench stimulus generator, the dc code measurement, code-density and sine-fit measurement, the device-voltage margin lines of the comparator and driver benches (`margins.tcl`, written into `build/` by `make`), the bench time summary and the datasheet plots |
| `signoff/` | `torbit.toml`, `schematic.toml`, `cdac.toml`, the locked limits and the open items |
| `tests/` | unit tests, the known-answer tests of the offset and agree benches, planted faults in `faults/`, test inputs in `cases/`, listed misses in `misses` |
| `doc/` | datasheet and its plots, design note, design review, offset bench, crossings, design failure notes in `failures/`, the records of slice_power's attempts in `attempts/` |
