* Torbit test harness: supplies, references and inputs through their source impedances, the converter and its output loads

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
