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

All figures are from the schematic (every block as transistors, the array with estimated wire
loads), made by one run of `.ci/run` in a clean clone of commit 119b875 on 2026-12-24 (8 cores,
`signoff run signoff/torbit.toml`), whose circuits, benches and tests are those of this commit; nothing is drawn or extracted yet, and no model exists yet.
That CI run ended `4 passed, 0 failed` with SIGNOFF OPEN and took 61 minutes of wall time, over its 30-minute aim, mostly in the offset
bench's 90 mismatch runs.

| row | limit | figure | source | status |
|---|---|---|---|---|
| dc_codes | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | schematic, dc bench | met |
| dc_codes_typical | <= 1 LSB at tt | 0 LSB | schematic, dc bench | met |
| top_plate_in_rails | >= 0 mV | 394.4 mV (ss_cold); 445.4 tt, 498.1 ff_hot | schematic, dc bench | met |
| offset | <= 12 mV, 30 samples at each corner | tt worst 17.4 mV, 12 of 29 samples over 12; ss_cold worst 14.6 mV, 3 of 27 samples over 12; ff_hot worst 20.1 mV, 17 of 30 samples over 12 | schematic, offset bench | unmet, pending |
| droop | <= 0.25 LSB at ff_hot | 0.050 LSB | schematic, droop bench | met |
| power_8bit | <= 1.5 uW at tt | 0.695 uW | schematic, power bench | met |
| power_ratio_3bit | <= 40 % at tt | 21.6 % (0.150 uW at 3 bits) | schematic, power bench | met |
| model_dnl | <= 0.5 LSB | not built | model | pending |
| model_inl | <= 0.75 LSB | not built | model | pending |
| model_monotonic | 0 reversals | not built | model | pending |
| model_sndr | >= 46 dB | not built | model | pending |
| model_agreement | <= 1 LSB | not built | model against schematic | pending |
| model_sndr_stretch | >= 48 dB (stretch) | not built | model | printed only |
| model_dnl_stretch | <= 0.3 LSB (stretch) | not built | model | printed only |
| logic_bench | 0 failures | not built | logic bench | pending |
| logic_reset | 0 unknown outputs | not built | Icarus | pending |
| flow_routed | 0 violations | not built | OpenROAD flow | pending |
| flow_setup | >= 0 ns | not built | OpenROAD flow | pending |
| flow_hold | >= 0 ns | not built | OpenROAD flow | pending |
| flow_derate | >= 5 % | not built | OpenROAD flow | pending |
| mode_drop_codes (project row) | <= 1 LSB at every corner | 0 LSB at tt, ss_cold and ff_hot | schematic, dc bench | met |

The offset bench also prints each mode's offset (vos3_mv, vos5_mv, vos8_mv): the 3-bit mode is the
worst, with about 10 mV of systematic offset from reset feedthrough and comparator kick on its
0.2 pF array. Four of the 90 offset samples stopped without a figure: one search step landed so
near the trip that neither latch input rose within the bench's 300 ns compare, and the bench fails
rather than guess. The power bench prints the shares: at 8 bits vdda 0.347, vref 0.325 and vcm 0.023 uW; at 3 bits 0.139, 0.011 and 0.001 uW.

Bench CPU in that run, each ngspice run on one core while eight ran at once: dc 814 to 866 s a
corner, offset 255 s a sample, power 206 s, droop 133 s.

## Sign-off

The project needs the `signoff` command of this machine. It runs the benches at the corners and holds
each figure to the specification; only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is on the list of open items, `signoff/pending`, which CI prints.

## Set-up and test

```
apt-get install -y tcl tcllib make rsync patch
make
```

`make` builds the xschem netlists into `build/xschem`, the array netlist from its generator and the
logic for co-simulation. The test command is `make test`: it runs the Tcl unit tests, checks that the
committed array netlist is what its generator writes, runs the offset bench's known-answer cases,
then `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and ends with
`N passed, N failed`. `.ci/run` installs the packages and calls it.

The EDA tools (ngspice 45 with d_cosim, Icarus Verilog, xschem) and the SKY130 kit under `PDK_ROOT`
come with the machine.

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
| `spice/` | `cdac.spice` (typed out by `cdac.tcl`), estimated wire loads, `core.spice`, `torbit.spice` |
| `rtl/` | `sar_ctrl.sv` |
| `benches/` | ngspice decks `dc`, `offset`, `droop`, `power` and the input tables of dc and power |
| `scripts/` | bench stimulus generator and the dc code measurement |
| `signoff/` | `torbit.toml`, the locked limits and the open items |
| `tests/` | unit tests, the offset known-answer test, planted faults in `faults/`, test inputs in `cases/` |
| `doc/` | design review and design notes |
