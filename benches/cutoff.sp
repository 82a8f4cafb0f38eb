* Torbit cut-off bench: charge that branches 5 to 7 take in the 3-bit frames after a drop from 8 bits

.param vddd=1.8 vcm=0.9 vref=0.9

* Timing from the start of the parked tracking phase: k0 at 0.5 us, sampling instant at 1 us, then
* three 3-bit frames: the first with vin at 0.9 V (top below vcm), the third at 0 V (top above).
* vin moves in the second, which is not measured, because a moving input couples into the floating
* bottoms and out again over its own period.
.param edge=5n frame=10u
.param k0=0.5u t_sample=1u
.param t1={t_sample} t2={t_sample+frame} t3={t_sample+2*frame} t_end={t_sample+3*frame}
.param trial1=0.45 trial2=0.225 trial3=0.1125

* The slices are the array's own. Their xschem netlist is a flat deck, so it is wrapped here.
.subckt sw_slice top topk bot vin vref vdda vss tg_n tg_p smp_n smp_p up_p dn_n
.include ../build/xschem/sw_slice.spice
.ends sw_slice

.include ../spice/cdac_wires.spice

* supplies: the drivers' own, and the slices' n-wells on vdda
Vdda_driver vdda_driver 0 {vdd}
Vdda_slice vdda_slice 0 {vdd}

* references and input through their source impedances; each meter carries the cut-off slices alone
Vref vref_drive 0 {vref}
Rref vref_drive vref 1k
Vmeter_vref vref vref_cut 0
Vvin vin_drive 0 PWL(0 {vref} {t2+5u} {vref} {t2+5u+edge} 0)
Rvin vin_drive vin 10k
Vmeter_vin vin vin_cut 0

* The array's top: vcm while tracking, then the three trials of each measured frame at full swing
* (vin at 0.9 V keeps every trial, at 0 V rejects them); the second frame holds the top at vcm.
Vtop top_drive 0 PWL(0 {vcm}
+ {t1+0.5u} {vcm} {t1+0.5u+edge} {vcm-trial1}
+ {t1+1.5u} {vcm-trial1} {t1+1.5u+edge} {vcm-trial1+trial2}
+ {t1+2.5u} {vcm-trial1+trial2} {t1+2.5u+edge} {vcm-trial1+trial2+trial3}
+ {t2-1u} {vcm-trial1+trial2+trial3} {t2-1u+edge} {vcm}
+ {t3+0.5u} {vcm} {t3+0.5u+edge} {vcm+trial1}
+ {t3+1.5u} {vcm+trial1} {t3+1.5u+edge} {vcm+trial2}
+ {t3+2.5u} {vcm+trial2} {t3+2.5u+edge} {vcm+trial3}
+ {t_end-1u} {vcm+trial3} {t_end-1u+edge} {vcm})
Vmeter_top top_drive top 0

* logic inputs of the dropped branches' drivers, 100 ohm each: parked until k0, then all low
Vpark park_drive 0 PWL(0 {vddd} {k0} {vddd} {k0+edge} 0)
Vlow low_drive 0 0
Rtop5 park_drive top5 100
Rtop6 park_drive top6 100
Rtop7 park_drive top7 100
Rdn5 park_drive dn5 100
Rdn6 park_drive dn6 100
Rdn7 park_drive dn7 100
Rlow low_drive low 100

xdrv5 top5 low low dn5 vdda_driver 0 tg_n5 tg_p5 smp_n5 smp_p5 up_p5 dn_n5 drv
xdrv6 top6 low low dn6 vdda_driver 0 tg_n6 tg_p6 smp_n6 smp_p6 up_p6 dn_n6 drv
xdrv7 top7 low low dn7 vdda_driver 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 drv

* branches 5 to 7: 2, 4 and 8 slices, each slice with 16 units
xs5_0 top topk5 bot5 vin_cut vref_cut vdda_slice 0 tg_n5 tg_p5 smp_n5 smp_p5 up_p5 dn_n5 sw_slice
xs5_1 top topk5 bot5 vin_cut vref_cut vdda_slice 0 tg_n5 tg_p5 smp_n5 smp_p5 up_p5 dn_n5 sw_slice
xs6_0 top topk6 bot6 vin_cut vref_cut vdda_slice 0 tg_n6 tg_p6 smp_n6 smp_p6 up_p6 dn_n6 sw_slice
xs6_1 top topk6 bot6 vin_cut vref_cut vdda_slice 0 tg_n6 tg_p6 smp_n6 smp_p6 up_p6 dn_n6 sw_slice
xs6_2 top topk6 bot6 vin_cut vref_cut vdda_slice 0 tg_n6 tg_p6 smp_n6 smp_p6 up_p6 dn_n6 sw_slice
xs6_3 top topk6 bot6 vin_cut vref_cut vdda_slice 0 tg_n6 tg_p6 smp_n6 smp_p6 up_p6 dn_n6 sw_slice
xs7_0 top topk7 bot7 vin_cut vref_cut vdda_slice 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 sw_slice
xs7_1 top topk7 bot7 vin_cut vref_cut vdda_slice 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 sw_slice
xs7_2 top topk7 bot7 vin_cut vref_cut vdda_slice 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 sw_slice
xs7_3 top topk7 bot7 vin_cut vref_cut vdda_slice 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 sw_slice
xs7_4 top topk7 bot7 vin_cut vref_cut vdda_slice 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 sw_slice
xs7_5 top topk7 bot7 vin_cut vref_cut vdda_slice 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 sw_slice
xs7_6 top topk7 bot7 vin_cut vref_cut vdda_slice 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 sw_slice
xs7_7 top topk7 bot7 vin_cut vref_cut vdda_slice 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 sw_slice

* One 12 x 12 um MIM a slice stands in for its 16 units: the same area, a quarter of the perimeter.
XC5_0 topk5 bot5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC5_1 topk5 bot5 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC6_0 topk6 bot6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC6_1 topk6 bot6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC6_2 topk6 bot6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC6_3 topk6 bot6 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC7_0 topk7 bot7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC7_1 topk7 bot7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC7_2 topk7 bot7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC7_3 topk7 bot7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC7_4 topk7 bot7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC7_5 topk7 bot7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC7_6 topk7 bot7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC7_7 topk7 bot7 sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* wire loads of branches 5 to 7; the other branches' nets are left on gnd
xwires top 0 0 0 0 0 topk5 topk6 topk7 0
+ 0 0 0 0 0 bot5 bot6 bot7 0 vin_cut vref_cut 0 cdac_wires

.save i(Vmeter_vin) i(Vmeter_vref) i(Vmeter_top) i(Vdda_slice) i(Vdda_driver) bot5 bot6 bot7 topk5 topk6 topk7
* gmin's 1e-12 S at every device node would read as tens of pA of leakage, more than the devices' own
.option method=gear gmin=1e-15
.tran 20n {t_end}

* Charge a frame from each source, as the mean current over the frame from one sampling instant to
* the next: the trials' swings couple in and out again, leaving what the branches really take.
.meas tran i_vin_1 avg i(Vmeter_vin) from={t1} to={t2}
.meas tran i_vref_1 avg i(Vmeter_vref) from={t1} to={t2}
.meas tran i_top_1 avg i(Vmeter_top) from={t1} to={t2}
.meas tran i_vdda_1 avg i(Vdda_slice) from={t1} to={t2}
.meas tran i_driver_1 avg i(Vdda_driver) from={t1} to={t2}
.meas tran i_vin_2 avg i(Vmeter_vin) from={t3} to={t_end}
.meas tran i_vref_2 avg i(Vmeter_vref) from={t3} to={t_end}
.meas tran i_top_2 avg i(Vmeter_top) from={t3} to={t_end}
.meas tran i_vdda_2 avg i(Vdda_slice) from={t3} to={t_end}
.meas tran i_driver_2 avg i(Vdda_driver) from={t3} to={t_end}

.meas tran charge_1_fc param='1e15 * frame * (abs(i_vin_1) + abs(i_vref_1) + abs(i_top_1) + abs(i_vdda_1))'
.meas tran charge_2_fc param='1e15 * frame * (abs(i_vin_2) + abs(i_vref_2) + abs(i_top_2) + abs(i_vdda_2))'
.meas tran charge_fc param='max(charge_1_fc, charge_2_fc)'

* The drivers' own leakage goes on in every mode; it is printed beside the branches' charge.
.meas tran driver_fc param='1e15 * frame * max(abs(i_driver_1), abs(i_driver_2))'

* floating plates at the end of the last frame
.meas tran bot7_v find v(bot7) at={t_end-0.1u}
.meas tran topk7_v find v(topk7) at={t_end-0.1u}

.end
