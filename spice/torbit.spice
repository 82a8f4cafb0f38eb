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
.model logic_out dac_bridge out_low=0 out_high={vddd}
aout [d_rst d_cmp_clk
+ d_top7 d_top6 d_top5 d_top4 d_top3 d_top2 d_top1 d_top0
+ d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+ d_smp8 d_smp7 d_smp6 d_smp5 d_smp4 d_smp3 d_smp2 d_smp1 d_smp0
+ d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done]
+ [a_rst a_cmp_clk
+ a_top7 a_top6 a_top5 a_top4 a_top3 a_top2 a_top1 a_top0
+ a_up7 a_up6 a_up5 a_up4 a_up3 a_up2 a_up1 a_up0
+ a_smp8 a_smp7 a_smp6 a_smp5 a_smp4 a_smp3 a_smp2 a_smp1 a_smp0
+ a_dn8 a_dn7 a_dn6 a_dn5 a_dn4 a_dn3 a_dn2 a_dn1 a_dn0
+ a_dout7 a_dout6 a_dout5 a_dout4 a_dout3 a_dout2 a_dout1 a_dout0 a_done] logic_out

* output cells, so the core and the pins see real logic edges
xbuf_rst a_rst vss vss vddd vddd rst sky130_fd_sc_hd__buf_2
xbuf_cmp_clk a_cmp_clk vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
xbuf_top7 a_top7 vss vss vddd vddd top7 sky130_fd_sc_hd__buf_2
xbuf_top6 a_top6 vss vss vddd vddd top6 sky130_fd_sc_hd__buf_2
xbuf_top5 a_top5 vss vss vddd vddd top5 sky130_fd_sc_hd__buf_2
xbuf_top4 a_top4 vss vss vddd vddd top4 sky130_fd_sc_hd__buf_2
xbuf_top3 a_top3 vss vss vddd vddd top3 sky130_fd_sc_hd__buf_2
xbuf_top2 a_top2 vss vss vddd vddd top2 sky130_fd_sc_hd__buf_2
xbuf_top1 a_top1 vss vss vddd vddd top1 sky130_fd_sc_hd__buf_2
xbuf_top0 a_top0 vss vss vddd vddd top0 sky130_fd_sc_hd__buf_2
xbuf_up7 a_up7 vss vss vddd vddd up7 sky130_fd_sc_hd__buf_2
xbuf_up6 a_up6 vss vss vddd vddd up6 sky130_fd_sc_hd__buf_2
xbuf_up5 a_up5 vss vss vddd vddd up5 sky130_fd_sc_hd__buf_2
xbuf_up4 a_up4 vss vss vddd vddd up4 sky130_fd_sc_hd__buf_2
xbuf_up3 a_up3 vss vss vddd vddd up3 sky130_fd_sc_hd__buf_2
xbuf_up2 a_up2 vss vss vddd vddd up2 sky130_fd_sc_hd__buf_2
xbuf_up1 a_up1 vss vss vddd vddd up1 sky130_fd_sc_hd__buf_2
xbuf_up0 a_up0 vss vss vddd vddd up0 sky130_fd_sc_hd__buf_2
xbuf_smp8 a_smp8 vss vss vddd vddd smp8 sky130_fd_sc_hd__buf_2
xbuf_smp7 a_smp7 vss vss vddd vddd smp7 sky130_fd_sc_hd__buf_2
xbuf_smp6 a_smp6 vss vss vddd vddd smp6 sky130_fd_sc_hd__buf_2
xbuf_smp5 a_smp5 vss vss vddd vddd smp5 sky130_fd_sc_hd__buf_2
xbuf_smp4 a_smp4 vss vss vddd vddd smp4 sky130_fd_sc_hd__buf_2
xbuf_smp3 a_smp3 vss vss vddd vddd smp3 sky130_fd_sc_hd__buf_2
xbuf_smp2 a_smp2 vss vss vddd vddd smp2 sky130_fd_sc_hd__buf_2
xbuf_smp1 a_smp1 vss vss vddd vddd smp1 sky130_fd_sc_hd__buf_2
xbuf_smp0 a_smp0 vss vss vddd vddd smp0 sky130_fd_sc_hd__buf_2
xbuf_dn8 a_dn8 vss vss vddd vddd dn8 sky130_fd_sc_hd__buf_2
xbuf_dn7 a_dn7 vss vss vddd vddd dn7 sky130_fd_sc_hd__buf_2
xbuf_dn6 a_dn6 vss vss vddd vddd dn6 sky130_fd_sc_hd__buf_2
xbuf_dn5 a_dn5 vss vss vddd vddd dn5 sky130_fd_sc_hd__buf_2
xbuf_dn4 a_dn4 vss vss vddd vddd dn4 sky130_fd_sc_hd__buf_2
xbuf_dn3 a_dn3 vss vss vddd vddd dn3 sky130_fd_sc_hd__buf_2
xbuf_dn2 a_dn2 vss vss vddd vddd dn2 sky130_fd_sc_hd__buf_2
xbuf_dn1 a_dn1 vss vss vddd vddd dn1 sky130_fd_sc_hd__buf_2
xbuf_dn0 a_dn0 vss vss vddd vddd dn0 sky130_fd_sc_hd__buf_2
xbuf_dout7 a_dout7 vss vss vddd vddd dout7 sky130_fd_sc_hd__buf_2
xbuf_dout6 a_dout6 vss vss vddd vddd dout6 sky130_fd_sc_hd__buf_2
xbuf_dout5 a_dout5 vss vss vddd vddd dout5 sky130_fd_sc_hd__buf_2
xbuf_dout4 a_dout4 vss vss vddd vddd dout4 sky130_fd_sc_hd__buf_2
xbuf_dout3 a_dout3 vss vss vddd vddd dout3 sky130_fd_sc_hd__buf_2
xbuf_dout2 a_dout2 vss vss vddd vddd dout2 sky130_fd_sc_hd__buf_2
xbuf_dout1 a_dout1 vss vss vddd vddd dout1 sky130_fd_sc_hd__buf_2
xbuf_dout0 a_dout0 vss vss vddd vddd dout0 sky130_fd_sc_hd__buf_2
xbuf_done a_done vss vss vddd vddd done sky130_fd_sc_hd__buf_2

* analog core
xcore vin vref vcm vdda vss rst cmp_clk
+ top7 top6 top5 top4 top3 top2 top1 top0
+ up7 up6 up5 up4 up3 up2 up1 up0
+ smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 smp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ q core

.ends torbit
