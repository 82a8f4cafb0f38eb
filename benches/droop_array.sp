* Torbit droop bench on the drawn array: 8-bit top plate held at vcm + 0.45 V and at vcm - 0.45 V, comparator firing

.param vddd=1.8 vcm=0.9 vref=0.9

* holds: A with vin = 0 V (top above vcm), B with vin = 0.9 V (top below vcm)
.param ta=1u tb=12u hold=8u
.param edge=5n
* The slice drivers keep the gnd, vref and sampling switches apart; 20 ns stands in for that.
.param gap=20n

* comparator, from its xschem netlist
.subckt cmp inp inn clk q vdda vss
.include $ROOT/build/xschem/cmp.spice
.ends cmp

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

* sampling TGs: tracking before each hold, after the gnd switches open
Vsmpn smp_n_drive 0 PWL(0 0 {ta+gap} 0 {ta+gap+edge} {vdd} {ta+1u} {vdd} {ta+1u+edge} 0
+ {tb+gap} 0 {tb+gap+edge} {vdd} {tb+1u} {vdd} {tb+1u+edge} 0)
Vsmpp smp_p_drive 0 PWL(0 {vdd} {ta+gap} {vdd} {ta+gap+edge} 0 {ta+1u} 0 {ta+1u+edge} {vdd}
+ {tb+gap} {vdd} {tb+gap+edge} 0 {tb+1u} 0 {tb+1u+edge} {vdd})

* MSB trial through each hold
Vup7 up_p7_drive 0 PWL(0 {vdd} {ta+1.5u} {vdd} {ta+1.5u+edge} 0 {tb} 0 {tb+edge} {vdd}
+ {tb+1.5u} {vdd} {tb+1.5u+edge} 0)

* the LSB step at the end of each hold, to scale the droop
Vup0 up_p0_drive 0 PWL(0 {vdd} {ta+hold+2u+gap} {vdd} {ta+hold+2u+gap+edge} 0 {tb} 0 {tb+edge} {vdd}
+ {tb+hold+2u+gap} {vdd} {tb+hold+2u+gap+edge} 0)
Vdn0 dn_n0_drive 0 PWL(0 {vdd} {ta} {vdd} {ta+edge} 0 {ta+1.5u} 0 {ta+1.5u+edge} {vdd}
+ {ta+hold+2u} {vdd} {ta+hold+2u+edge} 0
+ {tb+1.5u} 0 {tb+1.5u+edge} {vdd} {tb+hold+2u} {vdd} {tb+hold+2u+edge} 0)

* the other bottoms to gnd in each trial, and while parked
Vdn dn_n_drive 0 PWL(0 {vdd} {ta} {vdd} {ta+edge} 0 {ta+1.5u} 0 {ta+1.5u+edge} {vdd}
+ {tb} {vdd} {tb+edge} 0 {tb+1.5u} 0 {tb+1.5u+edge} {vdd})
Vdn7 dn_n7_drive 0 PWL(0 {vdd} {ta} {vdd} {ta+edge} 0)

* comparator fires eight times in each hold, as in a conversion
* (two bursts in series, which never overlap)
Vclk cmp_clk_mid 0 PULSE(0 {vddd} {ta+2u} {edge} {edge} 0.5u 1u 8)
Vclkb cmp_clk_drive cmp_clk_mid PULSE(0 {vddd} {tb+2u} {edge} {edge} 0.5u 1u 8)
Von on_drive 0 {vdd}
Voff off_drive 0 0

* array gates as the slice drivers would set them, 100 ohm each; every top TG stays on
Rrst rst_drive rst 100
Rclk cmp_clk_drive cmp_clk 100
Rtgn0 on_drive tg_n0 100
Rtgn1 on_drive tg_n1 100
Rtgn2 on_drive tg_n2 100
Rtgn3 on_drive tg_n3 100
Rtgn4 on_drive tg_n4 100
Rtgn5 on_drive tg_n5 100
Rtgn6 on_drive tg_n6 100
Rtgn7 on_drive tg_n7 100
Rtgn8 on_drive tg_n8 100
Rtgp0 off_drive tg_p0 100
Rtgp1 off_drive tg_p1 100
Rtgp2 off_drive tg_p2 100
Rtgp3 off_drive tg_p3 100
Rtgp4 off_drive tg_p4 100
Rtgp5 off_drive tg_p5 100
Rtgp6 off_drive tg_p6 100
Rtgp7 off_drive tg_p7 100
Rtgp8 off_drive tg_p8 100
Rsmpn0 smp_n_drive smp_n0 100
Rsmpn1 smp_n_drive smp_n1 100
Rsmpn2 smp_n_drive smp_n2 100
Rsmpn3 smp_n_drive smp_n3 100
Rsmpn4 smp_n_drive smp_n4 100
Rsmpn5 smp_n_drive smp_n5 100
Rsmpn6 smp_n_drive smp_n6 100
Rsmpn7 smp_n_drive smp_n7 100
Rsmpn8 smp_n_drive smp_n8 100
Rsmpp0 smp_p_drive smp_p0 100
Rsmpp1 smp_p_drive smp_p1 100
Rsmpp2 smp_p_drive smp_p2 100
Rsmpp3 smp_p_drive smp_p3 100
Rsmpp4 smp_p_drive smp_p4 100
Rsmpp5 smp_p_drive smp_p5 100
Rsmpp6 smp_p_drive smp_p6 100
Rsmpp7 smp_p_drive smp_p7 100
Rsmpp8 smp_p_drive smp_p8 100
Rupp0 up_p0_drive up_p0 100
Rupp1 on_drive up_p1 100
Rupp2 on_drive up_p2 100
Rupp3 on_drive up_p3 100
Rupp4 on_drive up_p4 100
Rupp5 on_drive up_p5 100
Rupp6 on_drive up_p6 100
Rupp7 up_p7_drive up_p7 100
Rupp8 on_drive up_p8 100
Rdnn0 dn_n0_drive dn_n0 100
Rdnn1 dn_n_drive dn_n1 100
Rdnn2 dn_n_drive dn_n2 100
Rdnn3 dn_n_drive dn_n3 100
Rdnn4 dn_n_drive dn_n4 100
Rdnn5 dn_n_drive dn_n5 100
Rdnn6 dn_n_drive dn_n6 100
Rdnn7 dn_n7_drive dn_n7 100
Rdnn8 dn_n_drive dn_n8 100

xcdac top vin vref vcm vdda 0 rst
+ tg_n0 tg_n1 tg_n2 tg_n3 tg_n4 tg_n5 tg_n6 tg_n7 tg_n8
+ tg_p0 tg_p1 tg_p2 tg_p3 tg_p4 tg_p5 tg_p6 tg_p7 tg_p8
+ smp_n0 smp_n1 smp_n2 smp_n3 smp_n4 smp_n5 smp_n6 smp_n7 smp_n8
+ smp_p0 smp_p1 smp_p2 smp_p3 smp_p4 smp_p5 smp_p6 smp_p7 smp_p8
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8
+ dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8
+ cdac

* comparator on the top plate, referred to vcm
xcmp top vcm cmp_clk q vdda 0 cmp
Cq q 0 2f

* The top plate floats on 5 pF for microseconds, so the solver must hold it to microvolts.
.option reltol=1e-5 vntol=1e-7

.tran 5n {tb+hold+2.5u}

* top plate at the start and end of each hold (comparator reset both times), then after the LSB step
.meas tran top_a0 find v(top) at={ta+1.95u}
.meas tran top_a1 find v(top) at={ta+hold+1.95u}
.meas tran top_a2 find v(top) at={ta+hold+2.4u}
.meas tran top_b0 find v(top) at={tb+1.95u}
.meas tran top_b1 find v(top) at={tb+hold+1.95u}
.meas tran top_b2 find v(top) at={tb+hold+2.4u}
.meas tran lsb_mv param='500 * (top_a2 - top_a1 + top_b2 - top_b1)'
.meas tran droop_a_mv param='1000 * (top_a1 - top_a0)'
.meas tran droop_b_mv param='1000 * (top_b1 - top_b0)'
.meas tran droop_lsb param='max(abs(droop_a_mv), abs(droop_b_mv)) / lsb_mv'

.end
