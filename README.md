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

The figures below come from one run of `.ci/run` in a clean clone of commit f04894a on
2026-12-24 (8 cores), whose circuits, benches and tests are those of this commit; later commits
change only documents and `signoff/pending`. Every torbit row simulates the extracted
array (capacitance-only extraction of `layout/cdac.tcl`) with the slice drivers and comparator as
schematics; `signoff/schematic.toml` holds the dc row on the schematic array with its estimated
wire loads, and `signoff/cdac.toml` the drawn array alone. The model, the logic bench and the flow
are not built yet.

| row | limit | figure | source | status |
|---|---|---|---|---|
| dc_codes | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | extracted array, dc bench | met |
| dc_codes (schematic) | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | schematic array, dc bench | met |
| dc_codes_typical | <= 1 LSB at tt | 0 LSB | extracted array, dc bench | met |
| top_plate_in_rails | >= 0 mV | 367.3 mV (ss_cold); 447.9 tt, 496.9 ff_hot | extracted array, dc bench | met |
| offset | <= 12 mV, 30 samples at each corner | worst 6.45 mV at tt, 3.71 at ss_cold, 9.57 at ff_hot; no sample tied | extracted array, offset bench | met |
| droop | <= 0.25 LSB at ff_hot | 0.062 LSB in the core; 0.042 LSB on the array alone (cdac) | extracted array, droop benches | met |
| power_8bit | <= 1.5 uW at tt | 0.859 uW | extracted array, power bench | met |
| power_ratio_3bit | <= 40 % at tt | 29.5 % (0.254 uW at 3 bits) | extracted array, power bench | met |
| model_dnl | <= 0.5 LSB | not built | model | pending |
| model_inl | <= 0.75 LSB | not built | model | pending |
| model_monotonic | 0 reversals | not built | model | pending |
| model_sndr | >= 46 dB | not built | model | pending |
| model_agreement | <= 1 LSB | not built | model against transistors | pending |
| model_sndr_stretch | >= 48 dB (stretch) | not built | model | printed only |
| model_dnl_stretch | <= 0.3 LSB (stretch) | not built | model | printed only |
| logic_bench | 0 failures | not built | logic bench | pending |
| logic_reset | 0 unknown outputs | not built | Icarus | pending |
| flow_routed | 0 violations | not built | OpenROAD flow | pending |
| flow_setup | >= 0 ns | not built | OpenROAD flow | pending |
| flow_hold | >= 0 ns | not built | OpenROAD flow | pending |
| flow_derate | >= 5 % | not built | OpenROAD flow | pending |
| cdac DRC, LVS | 0 errors, match | 0 errors (KLayout and Magic), 390 devices and 61 ports match | extracted array | met |

Project rows:

| row | limit | figure | source | status |
|---|---|---|---|---|
| mode_drop_codes | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | extracted array, dc bench | met |
| droop_schematic | <= 0.25 LSB at ff_hot | 0.074 LSB | schematic array, droop bench | met |
| comparator_kick | <= 1.1 fC | 0.69 fC (ff_hot) | comparator bench on the schematic 5-bit array | met |
| comparator_decision | <= 100 ns for 0.4 mV | 77.4 ns (ss_cold) | comparator bench | met |
| comparator_regeneration | <= 20 ns | 1.50 ns (ss_cold) | comparator bench | met |
| driver_break_before_make | >= 0 ns | 0.79 ns (ff_hot) | driver bench, extracted array | met |
| sampling_after_reset | >= 0 ns | 7.8 ns (ff_hot) | driver bench, extracted array | met |
| slice_power | <= 0.012 uW a slice at tt | 0.013 to 0.066 uW | extracted array, power bench | unmet after two attempts, pending |

Offset per mode without mismatch (the offset bench's deck from that run with mismatch off, extracted
array, one search each; the 3-bit trial is the 5-bit one on the 32-unit floor):

| mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3 bits | -3.71 mV | -0.59 mV | -6.45 mV |
| 5 bits | -3.71 mV | -0.59 mV | -6.45 mV |
| 8 bits | -0.20 mV | 0.20 mV | -0.98 mV |

Over the 30 samples of that run the 5-bit offset had a mean of -3.12 mV at tt, 0.08 at ss_cold
and -6.21 at ff_hot (sigma 2.01, 1.85 and 2.16 mV), and the 8-bit offset 0.07, 0.78 and -0.55 mV
(sigma 1.47, 1.48, 1.54), so the systematic part dominates at ff_hot; `doc/failures/offset_on_extracted_array.rst` gives its cause. The power
bench prints each share: at 8 bits the nine slice drivers draw 0.276 uW in all (0.013 to 0.066 uW
each, branch 7 the largest) and the comparator 0.106 uW; at 3 bits the six slices in use draw
0.013 to 0.025 uW each, the cut-off ones under 0.001 uW, and the comparator 0.039 uW.

Each block's shortest bench also ran once at four crossings of the specification's ranges, outside
CI (`make crossings`); every row held, and `doc/crossings.rst` records the figures.

### CI time

The run of f04894a ended `8 passed, 0 failed`, with SIGNOFF PASS on cdac and schematic and SIGNOFF
OPEN on torbit. It took 1215 s of wall time on 8 cores and 109.5 CPU-minutes (the CPU time of every
process that the test runner waited for, user and system, as the kernel counts it), within the 120
CPU-minute budget. torbit runs on six cores and the other two configurations on one each, beside the
offset bench's known-answer runs. Each ngspice run prints its analysis CPU time, and
`scripts/bench_times.tcl` sums it by bench (the kit's model parse, about a second a run, and the
fault and known-answer copies are not in the table):

| configuration | bench | runs | CPU minutes | seconds a run |
|---|---|---|---|---|
| torbit | offset | 90 | 80.7 | 54 |
| torbit | dc | 3 | 12.6 | 252 |
| schematic | dc | 3 | 10.6 | 211 |
| torbit | power | 1 | 1.1 | 66 |
| torbit | comparator | 3 | 1.0 | 20 |
| schematic | droop | 1 | 0.6 | 38 |
| torbit | droop | 1 | 0.6 | 35 |
| cdac | droop | 1 | 0.5 | 28 |
| torbit | driver | 3 | 0.2 | 3 |

A second clean-clone run, of 601fdf8 with the same circuits, ended `8 passed, 0 failed` as well but
took 121.3 CPU-minutes and 1426 s, because eight crossing runs shared the machine (its dc runs took
419 s of CPU against 252), so the budget is met only on a machine that CI has to itself and stays
on `signoff/pending`.

The dc bench runs at reltol 2e-4, because at the default the comparator decided 1 to 2 mV inputs
the wrong way (`doc/failures/schematic_dc_codes.rst`), and the offset bench at 3e-5
(`doc/offset_bench.rst`). A run of f330acd with a lighter slice driver took 77.0 CPU-minutes but
missed the offset row, so that driver was taken out (`doc/failures/driver_offset.rst`).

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
drawn array with Magic into `build/layout` and the logic for co-simulation. The test command is
`make test`: it runs the Tcl unit tests, checks that the committed array netlists are what their
generator writes, then runs `signoff run` on every configuration in `signoff/` side by side with
the offset bench's known-answer cases, prints each bench's CPU time, `signoff/pending` and the CPU
time, and ends with `N passed, N failed`. `.ci/run` installs the packages and calls it.
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges,
outside CI, and `make plot` redraws `doc/layout.png`.

The EDA tools (ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, KLayout) and the SKY130 kit
under `PDK_ROOT` come with the machine.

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
Branches above the array are cut off at both plates and their gates do not toggle.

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
| `benches/` | ngspice decks `dc`, `offset`, `droop`, `droop_array`, `power`, `comparator`, `driver` and the input tables of dc and power |
| `crossings/` | the crossings configuration and its runner |
| `scripts/` | bench stimulus generator, the dc code measurement and the bench time summary |
| `signoff/` | `torbit.toml`, `schematic.toml`, `cdac.toml`, the locked limits and the open items |
| `tests/` | unit tests, the offset known-answer test, planted faults in `faults/`, test inputs in `cases/` |
| `doc/` | design review, offset bench, crossings, design failure notes in `failures/`, layout plot |
