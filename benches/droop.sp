* Torbit droop bench: 8-bit top plate held at vcm + 0.45 V and at vcm - 0.45 V for one conversion, comparator firing

.include ../spice/core.spice

.param vddd=1.8 vcm=0.9 vref=0.9

* holds: A with vin = 0 V (top above vcm), B with vin = 0.9 V (top below vcm)
.param ta=1u tb=12u hold=8u
.param edge=5n

* supplies
Vdda vdda 0 {vdd}

* references and input, each through its source impedance
Vref vref_drive 0 {vref}
Rref vref_drive vref 1k
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k
Vvin vin_drive 0 PWL(0 0 {tb-1u} 0 {tb-1u+edge} {vref})
Rvin vin_drive vin 10k

* reset: park, then tracking before each hold
Vrst rst_drive 0 PWL(0 {vddd} {ta+1u} {vddd} {ta+1u+edge} 0
+ {tb} 0 {tb+edge} {vddd} {tb+1u} {vddd} {tb+1u+edge} 0)

* sampling TGs: tracking before each hold
Vsmp smp_drive 0 PWL(0 0 {ta} 0 {ta+edge} {vddd} {ta+1u} {vddd} {ta+1u+edge} 0
+ {tb} 0 {tb+edge} {vddd} {tb+1u} {vddd} {tb+1u+edge} 0)

* MSB trial through each hold
Vup7 up7_drive 0 PWL(0 0 {ta+1.5u} 0 {ta+1.5u+edge} {vddd} {tb} {vddd} {tb+edge} 0
+ {tb+1.5u} 0 {tb+1.5u+edge} {vddd})

* the LSB step at the end of each hold, to scale the droop
Vup0 up0_drive 0 PWL(0 0 {ta+hold+2u} 0 {ta+hold+2u+edge} {vddd} {tb} {vddd} {tb+edge} 0
+ {tb+hold+2u} 0 {tb+hold+2u+edge} {vddd})
Vdn0 dn0_drive 0 PWL(0 {vddd} {ta} {vddd} {ta+edge} 0 {ta+1.5u} 0 {ta+1.5u+edge} {vddd}
+ {ta+hold+2u} {vddd} {ta+hold+2u+edge} 0
+ {tb+1.5u} 0 {tb+1.5u+edge} {vddd} {tb+hold+2u} {vddd} {tb+hold+2u+edge} 0)

* the other bottoms to gnd in each trial, and while parked
Vdn dn_drive 0 PWL(0 {vddd} {ta} {vddd} {ta+edge} 0 {ta+1.5u} 0 {ta+1.5u+edge} {vddd}
+ {tb} {vddd} {tb+edge} 0 {tb+1.5u} 0 {tb+1.5u+edge} {vddd})
Vdn7 dn7_drive 0 PWL(0 {vddd} {ta} {vddd} {ta+edge} 0)

* comparator fires eight times in each hold, as in a conversion
* (two bursts in series, which never overlap)
Vclk cmp_clk_mid 0 PULSE(0 {vddd} {ta+2u} {edge} {edge} 0.5u 1u 8)
Vclkb cmp_clk_drive cmp_clk_mid PULSE(0 {vddd} {tb+2u} {edge} {edge} 0.5u 1u 8)
Von on_drive 0 {vddd}
Voff off_drive 0 0

* logic inputs of the core, 100 ohm each
Rrst rst_drive rst 100
Rclk cmp_clk_drive cmp_clk 100
Rtop7 on_drive top7 100
Rtop6 on_drive top6 100
Rtop5 on_drive top5 100
Rtop4 on_drive top4 100
Rtop3 on_drive top3 100
Rtop2 on_drive top2 100
Rtop1 on_drive top1 100
Rtop0 on_drive top0 100
Rup7 up7_drive up7 100
Rup6 off_drive up6 100
Rup5 off_drive up5 100
Rup4 off_drive up4 100
Rup3 off_drive up3 100
Rup2 off_drive up2 100
Rup1 off_drive up1 100
Rup0 up0_drive up0 100
Rsmp8 smp_drive smp8 100
Rsmp7 smp_drive smp7 100
Rsmp6 smp_drive smp6 100
Rsmp5 smp_drive smp5 100
Rsmp4 smp_drive smp4 100
Rsmp3 smp_drive smp3 100
Rsmp2 smp_drive smp2 100
Rsmp1 smp_drive smp1 100
Rsmp0 smp_drive smp0 100
Rdn8 dn_drive dn8 100
Rdn7 dn7_drive dn7 100
Rdn6 dn_drive dn6 100
Rdn5 dn_drive dn5 100
Rdn4 dn_drive dn4 100
Rdn3 dn_drive dn3 100
Rdn2 dn_drive dn2 100
Rdn1 dn_drive dn1 100
Rdn0 dn0_drive dn0 100

xcore vin vref vcm vdda 0 rst cmp_clk
+ top7 top6 top5 top4 top3 top2 top1 top0
+ up7 up6 up5 up4 up3 up2 up1 up0
+ smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 smp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ q core

Cq q 0 2f

* The top plate floats on 5 pF for microseconds, so the solver must hold it to microvolts.
.option reltol=1e-5 vntol=1e-7

.tran 5n {tb+hold+2.5u}

* top plate at the start and end of each hold (comparator reset both times), then after the LSB step
.meas tran top_a0 find v(xcore.top) at={ta+1.95u}
.meas tran top_a1 find v(xcore.top) at={ta+hold+1.95u}
.meas tran top_a2 find v(xcore.top) at={ta+hold+2.4u}
.meas tran top_b0 find v(xcore.top) at={tb+1.95u}
.meas tran top_b1 find v(xcore.top) at={tb+hold+1.95u}
.meas tran top_b2 find v(xcore.top) at={tb+hold+2.4u}
.meas tran lsb_mv param='500 * (top_a2 - top_a1 + top_b2 - top_b1)'
.meas tran droop_a_mv param='1000 * (top_a1 - top_a0)'
.meas tran droop_b_mv param='1000 * (top_b1 - top_b0)'
.meas tran droop_lsb param='max(abs(droop_a_mv), abs(droop_b_mv)) / lsb_mv'

.end
