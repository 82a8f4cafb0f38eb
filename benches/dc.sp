* Torbit dc bench: one conversion an input in 3-, 5-, 7- and 8-bit modes, top plate watched throughout

.include ../spice/core.spice
.include ../spice/torbit.spice
.include $ROOT/build/dc_stimulus.spice

* defaults for a run by hand; the corner's own come after
.param vddd=1.8 vcm=0.9 vref=0.9

.include $ROOT/benches/torbit_harness.spice

* At the default reltol the comparator decided 1.1 to 1.7 mV inputs the wrong way in 8-bit frames:
* the Newton tolerance on its 1.4 V drain nodes is then about 1.4 mV (doc/failures/schematic_dc_codes.rst).
.option reltol=2e-4 klu

.tran 100n {stimulus_end}

* top plate against the rails over the whole run
.meas tran top_min min v(xdut.xcore.top)
.meas tran top_max max v(xdut.xcore.top)

.end
