* Torbit power against resolution: analog power in every mode over whole cycles of one input list

.include ../spice/core.spice
.include ../spice/torbit.spice
.include $ROOT/build/power_modes_stimulus.spice

* defaults for a run by hand; the corner's own come after
.param vddd=1.8 vcm=0.9 vref=0.9

.include $ROOT/benches/torbit_harness.spice

.tran 100n {stimulus_end}

* Windows of four whole frames (one cycle of the list) after two settling frames in each mode,
* from a quiet point 0.75 us before k0.
.param p8_from={frame_k0_2-0.75u} p8_to={frame_k0_6-0.75u}
.param p7_from={frame_k0_8-0.75u} p7_to={frame_k0_12-0.75u}
.param p6_from={frame_k0_14-0.75u} p6_to={frame_k0_18-0.75u}
.param p5_from={frame_k0_20-0.75u} p5_to={frame_k0_24-0.75u}
.param p4_from={frame_k0_26-0.75u} p4_to={frame_k0_30-0.75u}
.param p3_from={frame_k0_32-0.75u} p3_to={frame_k0_35+9.25u}

* source currents flow into the + node, so a source that delivers power reads negative
.meas tran i8 avg par('vdd * i(Vdda) + vref * i(Vref) + vcm * i(Vcm)') from={p8_from} to={p8_to}
.meas tran i7 avg par('vdd * i(Vdda) + vref * i(Vref) + vcm * i(Vcm)') from={p7_from} to={p7_to}
.meas tran i6 avg par('vdd * i(Vdda) + vref * i(Vref) + vcm * i(Vcm)') from={p6_from} to={p6_to}
.meas tran i5 avg par('vdd * i(Vdda) + vref * i(Vref) + vcm * i(Vcm)') from={p5_from} to={p5_to}
.meas tran i4 avg par('vdd * i(Vdda) + vref * i(Vref) + vcm * i(Vcm)') from={p4_from} to={p4_to}
.meas tran i3 avg par('vdd * i(Vdda) + vref * i(Vref) + vcm * i(Vcm)') from={p3_from} to={p3_to}
.meas tran p8_uw param='-1e6 * i8'
.meas tran p7_uw param='-1e6 * i7'
.meas tran p6_uw param='-1e6 * i6'
.meas tran p5_uw param='-1e6 * i5'
.meas tran p4_uw param='-1e6 * i4'
.meas tran p3_uw param='-1e6 * i3'

.control
run
rusage time
quit
.endc

.end
