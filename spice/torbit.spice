* Torbit: analog core and sar_ctrl, the logic running in Icarus through d_cosim

.subckt torbit vin vref vcm vdda vddd vss clk_bit clk_samp en sel8 sel7 sel6 sel5 sel4 sel3
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done

* logic inputs
.model logic_in adc_bridge in_low={vddd / 2} in_high={vddd / 2}
ain [%vd(clk_bit vss) %vd(clk_samp vss) %vd(en vss)
+ %vd(sel8 vss) %vd(sel7 vss) %vd(sel6 vss) %vd(sel5 vss) %vd(sel4 vss) %vd(sel3 vss) %vd(q vss)]
+ [d_clk_bit d_clk_samp d_en d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_q] logic_in

* sar_ctrl
* d_cosim takes the module's inputs and then its outputs, in port order, each vector MSB first.
.model sar_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"]
actrl [d_clk_bit d_clk_samp d_en d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_q]
+ [d_rst d_cmp_clk
+ d_top7 d_top6 d_top5 d_top4 d_top3 d_top2 d_top1 d_top0
+ d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+ d_smp8 d_smp7 d_smp6 d_smp5 d_smp4 d_smp3 d_smp2 d_smp1 d_smp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done] sar_ctrl_logic

* logic outputs
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n
aout [d_rst d_cmp_clk
+ d_top7 d_top6 d_top5 d_top4 d_top3 d_top2 d_top1 d_top0
+ d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+ d_smp8 d_smp7 d_smp6 d_smp5 d_smp4 d_smp3 d_smp2 d_smp1 d_smp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done]
+ [rst cmp_clk
+ top7 top6 top5 top4 top3 top2 top1 top0
+ up7 up6 up5 up4 up3 up2 up1 up0
+ smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 smp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done] logic_out


* analog core
xcore vin vref vcm vdda vss rst cmp_clk
+ top7 top6 top5 top4 top3 top2 top1 top0
+ up7 up6 up5 up4 up3 up2 up1 up0
+ smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 smp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ q core

.ends torbit
