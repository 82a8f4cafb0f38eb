# Torbit

Torbit is a successive-approximation ADC for one channel of a neural recording implant. It converts a
single-ended 0 to 0.9 V input at 100 kS/s with a resolution of 3 to 8 bits, chosen by pin, and its
analog power falls as the resolution drops. It is built in SKY130 at 1.8 V (1.7 to 1.9 V, 0 to 70 C)
as a hard macro.

Each branch of the binary capacitor array has its own top-plate and bottom-plate switches, so the
branches that the selected resolution does not use are cut off from the top plate, keep their bottom
plates on gnd and draw no charge.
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

The figures below come from one run of `.ci/run` in a clean clone of commit 53f4ef4 on
2026-12-25 (8 cores), whose circuits, benches and tests are those of this commit; later commits
change only documents and `signoff/pending`. The datasheet (`doc/datasheet.rst`) gives the same
table with its plots. Every torbit row simulates the extracted
array (capacitance-only extraction of `layout/cdac.tcl`) with the slice drivers and comparator as
schematics; `signoff/schematic.toml` holds the dc row on the schematic array with its estimated
wire loads, and `signoff/cdac.toml` the drawn array alone. The model rows come from the
real-number model (`model/`), whose bench measures its parameters on the extracted array and the
comparator at the same corner and sample.

| row | limit | figure | source | status |
|---|---|---|---|---|
| dc_codes | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | extracted array, dc bench | met |
| dc_codes (schematic) | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | schematic array, dc bench | met |
| dc_codes_typical | <= 1 LSB at tt | 0 LSB | extracted array, dc bench | met |
| top_plate_in_rails | >= 0 mV | 327.8 mV (ss_cold); 488.9 at most | extracted array, dc bench | met |
| offset | <= 12 mV, 30 samples at each corner | worst 5.27 mV at tt, 6.05 at ss_cold, 7.23 at ff_hot; no sample tied | extracted array, offset bench | met |
| droop | <= 0.25 LSB at ff_hot | 0.063 LSB in the core and on the array alone (cdac) | extracted array, droop benches | met |
| power_8bit | <= 1.5 uW at tt | 0.815 uW | extracted array, power bench | met |
| power_ratio_3bit | <= 40 % at tt | 28.0 % (0.228 uW at 3 bits) | extracted array, power bench | met |
| model_dnl | <= 0.5 LSB, 30 samples at each corner | 0.125 LSB (ff_hot sample 2) | model | met |
| model_inl | <= 0.75 LSB, 30 samples at each corner | 0.078 LSB (ff_hot sample 18) | model | met |
| model_monotonic | 0 reversals | 0 in all 90 samples | model | met |
| model_sndr | >= 46 dB | 49.25 dB (ff_hot); 49.42 tt, 49.51 ss_cold | model | met |
| model_agreement | <= 1 LSB | 0 LSB at every corner, 16 inputs | model against extracted array | met |
| model_sndr_stretch | >= 48 dB (stretch) | 49.25 dB | model | met, printed only |
| model_dnl_stretch | <= 0.3 LSB (stretch) | 0.125 LSB | model | met, printed only |
| logic_bench | 0 failures | 0 of 139 checks | Icarus, model/torbit.sv | met |
| logic_reset | 0 unknown outputs | 0 | Icarus, sar_ctrl | met |
| flow_routed | 0 violations | 0 | OpenROAD flow, sky130_fd_sc_hd | met |
| flow_setup | >= 0 ns | 56.84 ns (slow corner) | OpenROAD flow | met |
| flow_hold | >= 0 ns | 0.112 ns (fast corner) | OpenROAD flow | met |
| flow_derate | >= 5 % | 5 % early and late | OpenROAD flow | met |
| cdac DRC, LVS | 0 errors, match | 0 errors (KLayout and Magic), 390 devices and 61 ports match | extracted array | met |

Project rows:

| row | limit | figure | source | status |
|---|---|---|---|---|
| mode_drop_codes | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | extracted array, dc bench | met |
| droop_schematic | <= 0.25 LSB at ff_hot | 0.074 LSB | schematic array, droop bench | met |
| comparator_kick | <= 1.1 fC | 0.85 fC (ff_hot) | comparator bench on the schematic 5-bit array | met |
| comparator_decision | <= 100 ns for 0.4 mV | 77.4 ns (ss_cold) | comparator bench | met |
| comparator_regeneration | <= 20 ns | 1.50 ns (ss_cold) | comparator bench | met |
| driver_break_before_make | >= 0 ns | 0.36 ns (tt) | driver bench, extracted array | met |
| sampling_after_reset | >= 0 ns | 5.8 ns (ff_hot) | driver bench, extracted array | met |
| slice_power | <= 0.012 uW a slice at tt | 0.0094 to 0.058 uW (8 of 9 over) | extracted array, power bench | unmet after three attempts (`doc/attempts/`), out of reach for branches 6 and 7, pending |

Offset per mode without mismatch (the offset bench's decks of 62fbd81 from `signoff sim` with
mismatch off, extracted array, one search each with a 0.39 mV last step; the 3-bit trial is the
5-bit one on the 32-unit floor):

| mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3 bits | -0.20 mV | 1.37 mV | -0.59 mV |
| 5 bits | -0.20 mV | 1.37 mV | -0.59 mV |
| 8 bits | -0.20 mV | 0.59 mV | -0.20 mV |

Over the 30 samples of the CI run the 5-bit offset had a mean of -0.07 mV at tt, 1.45 at ss_cold
and -0.55 at ff_hot (sigma 2.27, 2.07 and 2.78 mV), and the 8-bit offset -0.04, 0.44 and -0.29 mV
(sigma 1.64, 1.55 and 1.94). By the budget's conversion of 1.1 fC to 2 mV on the 32-unit floor, the
net charge on the top at the decision is within about 0.75 fC at every corner; it was 2.4 to 3.9 fC
before the reset switch's rails were moved and the dropped branches' bottoms grounded
(`doc/failures/offset_on_extracted_array.rst`). The power bench prints each share: at 8 bits the
nine slice drivers draw 0.211 uW in all (0.0094 to 0.058 uW each, branch 7 the largest) and the
comparator 0.110 uW; at 3 bits the six slices in use draw 0.0094 to 0.017 uW each, the cut-off ones
under 0.001 uW, and the comparator 0.040 uW.

Each block's shortest bench also ran once at four crossings of the specification's ranges, outside
CI (`make crossings`, circuits of 62fbd81); every row held, and `doc/crossings.rst` records the
figures.

### CI time

The run of 53f4ef4 ended `9 passed, 0 failed`, with SIGNOFF PASS on cdac and schematic and SIGNOFF
OPEN on torbit, open only on slice_power. All four planted faults were caught: the layout fault by
LVS (cdac), the top TG's well on vref by droop_schematic (schematic), the swapped comparator sense
by dc_codes_typical (494 LSB) and the comparator pair of unequal width by model_sndr (31.7 to 35.0
dB) in torbit. It took 993 s of wall time on 8 cores and 92.9 CPU-minutes (the CPU time of every
process that the test runner waited for, user and system, as the kernel counts it), within the
120 CPU-minute budget, with nothing else running on the machine. torbit runs on six cores and the
other two configurations on one each, beside the offset bench's known-answer runs. Each ngspice
deck prints its analysis CPU time, and each command bench its own CPU time and that of every
program it waited for; `scripts/bench_times.tcl` sums them by bench (the kit's model parse, about a
second a deck, and the fault and known-answer copies are not in the table):

| configuration | bench | runs | CPU minutes | seconds a run |
|---|---|---|---|---|
| torbit | offset | 90 | 50.5 | 34 |
| torbit | model | 93 | 10.7 | 7 |
| torbit | dc | 3 | 7.4 | 148 |
| schematic | dc | 3 | 6.3 | 125 |
| torbit | agree | 3 | 5.0 | 99 |
| torbit | flow | 1 | 2.8 | 167 |
| torbit | comparator | 3 | 1.1 | 21 |
| torbit | power | 1 | 0.9 | 51 |
| torbit | droop | 1 | 0.5 | 29 |
| schematic | droop | 1 | 0.4 | 24 |
| cdac | droop | 1 | 0.3 | 20 |
| torbit | driver | 3 | 0.1 | 3 |
| torbit | logic | 1 | 0.0 | 1 |

With the lighter slice driver (16 devices against 23) an offset run took 33 to 40 s rather than
54 s and a dc run 138 to 175 s rather than 252 s (CI runs of 53f4ef4, 62fbd81 and f04894a). CPU time on this machine rises with its load: a run of 601fdf8 that shared
the machine with eight crossing runs took 121.3 CPU-minutes against 109.5 for the same circuits
alone. The dc bench runs at reltol 2e-4, because at the default the comparator decided 1 to 2 mV
inputs the wrong way (`doc/failures/schematic_dc_codes.rst`), and the offset bench at 3e-5
(`doc/offset_bench.rst`).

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
by side with the offset bench's known-answer cases, prints each bench's CPU time,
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
| en | in | low: reset switch closed at once, bottom plates grounded after two clk_bit edges, dout = 0 |
| sel[8:3] | in | one-hot resolution, latched on the clk_bit edge before clk_samp rises; highest set bit wins, none set is 8 bits |
| dout[7:0] | out | MSB-aligned code, held until the next done |
| done | out | high for one clk_bit cycle when dout is new |

## Modes

Each mode samples on its array and tries its branches MSB first, one a clk_bit cycle. Below 5 bits
the array stays the 5-bit one and only its upper branches are tried: the lower branches sample vin
with the termination and go to gnd with it. The code is then that of an N-bit array, and a fixed
charge on the top plate (comparator kick, reset feedthrough) lands on 32 units rather than 8.
Branches above the array are cut off at the top and keep their bottoms on gnd; their gates do not
toggle. A grounded bottom holds the dropped branch's floating top net still, which the drawn wiring
couples to the array's top (51 fF for branches 5 to 7; doc/failures/offset_on_extracted_array.rst).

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
| `benches/` | ngspice decks `dc`, `offset`, `droop`, `droop_array`, `power`, `power_modes`, `comparator`, `driver` and their shared harness; the command benches `model` and `agree` with the model's characterisation decks and testbench; the input tables of dc and power |
| `tb/` | the logic bench `logic.tcl`: the self-checking bench of the model and the reset test of sar_ctrl |
| `flow/` | sar_ctrl through the stock OpenROAD flow: `run.tcl`, `config.mk`, `sar_ctrl.sdc` |
| `crossings/`, `sweeps/` | configurations and runners of the runs outside CI |
| `scripts/` | bench stimulus generator, the dc code measurement, code-density and sine-fit measurement, the bench time summary and the datasheet plots |
| `signoff/` | `torbit.toml`, `schematic.toml`, `cdac.toml`, the locked limits and the open items |
| `tests/` | unit tests, the offset known-answer test, planted faults in `faults/`, test inputs in `cases/` |
| `doc/` | datasheet and its plots, design note, design review, offset bench, crossings, design failure notes in `failures/`, the records of slice_power's attempts in `attempts/` |
