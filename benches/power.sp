* Torbit power bench: analog power in 8-bit and in 3-bit mode over whole cycles of one input list

.include ../spice/core.spice
.include ../spice/torbit.spice
.include $ROOT/build/power_stimulus.spice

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

.tran 100n {stimulus_end}

* Windows of four whole frames (one cycle of the list), from a quiet point 0.75 us before k0.
.param p8_from={frame_k0_2-0.75u} p8_to={frame_k0_6-0.75u}
.param p3_from={frame_k0_8-0.75u} p3_to={frame_k0_11+9.25u}

* source currents flow into the + node, so a source that delivers power reads negative
.meas tran i8_vdda avg i(Vdda) from={p8_from} to={p8_to}
.meas tran i8_vref avg i(Vref) from={p8_from} to={p8_to}
.meas tran i8_vcm avg i(Vcm) from={p8_from} to={p8_to}
.meas tran i3_vdda avg i(Vdda) from={p3_from} to={p3_to}
.meas tran i3_vref avg i(Vref) from={p3_from} to={p3_to}
.meas tran i3_vcm avg i(Vcm) from={p3_from} to={p3_to}

.meas tran p8_vdda_uw param='-1e6 * vdd * i8_vdda'
.meas tran p8_vref_uw param='-1e6 * vref * i8_vref'
.meas tran p8_vcm_uw param='-1e6 * vcm * i8_vcm'
.meas tran p3_vdda_uw param='-1e6 * vdd * i3_vdda'
.meas tran p3_vref_uw param='-1e6 * vref * i3_vref'
.meas tran p3_vcm_uw param='-1e6 * vcm * i3_vcm'
.meas tran p8_uw param='p8_vdda_uw + p8_vref_uw + p8_vcm_uw'
.meas tran p3_uw param='p3_vdda_uw + p3_vref_uw + p3_vcm_uw'
.meas tran ratio_pct param='100 * p3_uw / p8_uw'

.end
