* Torbit dc bench: one conversion an input in 3-, 5-, 7- and 8-bit modes, top plate watched throughout

.include ../spice/core.spice
.include ../spice/torbit.spice
.include $ROOT/build/dc_stimulus.spice

* defaults for a run by hand; the corner's own come after
.param vddd=1.8 vcm=0.9 vref=0.9

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* references, each through its source impedance
Vref vref_drive 0 {vref}
Rref vref_drive vref 1k
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k

* input, clocks and control through their source impedance
Rvin vin_drive vin 10k
Rclk_bit clk_bit_drive clk_bit 100
Rclk_samp clk_samp_drive clk_samp 100
Ren en_drive en 100
Rsel8 sel8_drive sel8 100
Rsel7 sel7_drive sel7 100
Rsel6 sel6_drive sel6 100
Rsel5 sel5_drive sel5 100
Rsel4 sel4_drive sel4 100
Rsel3 sel3_drive sel3 100

xdut vin vref vcm vdda vddd 0 clk_bit clk_samp en sel8 sel7 sel6 sel5 sel4 sel3
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done torbit

* output loads, one logic input each
Cdout7 dout7 0 2f
Cdout6 dout6 0 2f
Cdout5 dout5 0 2f
Cdout4 dout4 0 2f
Cdout3 dout3 0 2f
Cdout2 dout2 0 2f
Cdout1 dout1 0 2f
Cdout0 dout0 0 2f
Cdone done 0 2f

* At the default reltol the comparator decided 1.1 to 1.7 mV inputs the wrong way in 8-bit frames:
* the Newton tolerance on its 1.4 V drain nodes is then about 1.4 mV (doc/failures/schematic_dc_codes.rst).
.option reltol=2e-4 klu

.tran 100n {stimulus_end}

* top plate against the rails over the whole run
.meas tran top_min min v(xdut.xcore.top)
.meas tran top_max max v(xdut.xcore.top)

.end
