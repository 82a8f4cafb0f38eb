* Torbit sampling bench: shift of the 8-bit MSB and code-64 transitions against smp released 20 ns late

.include ../spice/core.spice

.param vddd=1.8 vcm=0.9 vref=0.9
.param edge=5n

* Frame A holds vin at the MSB transition and stops at its first trial. Frame B holds vin at the
* code-64 transition, rejects the MSB and stops at its second trial. The top is read 10 ns before
* each comparator clock; A's first trial has no clock, so both runs enter B in the same state.
.param fa=0 fb=2.75u
.param t_sample=1u t_trial=1.5u t_clock=2u t_read=2.5u
.param vin_a={vref/2} vin_b={vref/4}
.csparam read_a={fa+t_clock-10n}
.csparam read_b1={fb+t_clock-10n}
.csparam read_b2={fb+t_read+t_clock-t_trial-10n}
.csparam t_end={fb+t_read+t_clock-t_trial}
.csparam vin_a={vin_a}
.csparam vin_b={vin_b}
.csparam lsb={vref/256}

* supplies
Vdda vdda 0 {vdd}

* references and input, each through its source impedance
Vref vref_drive 0 {vref}
Rref vref_drive vref 1k
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k
Vvin vin_drive 0 PWL(0 {vin_a} {fa+t_trial} {vin_a} {fa+t_trial+edge} {vin_b})
Rvin vin_drive vin 10k

* reset and comparator clock
Vrst rst_drive 0 PWL(0 {vddd} {fa+t_sample} {vddd} {fa+t_sample+edge} 0
+ {fb} 0 {fb+edge} {vddd} {fb+t_sample} {vddd} {fb+t_sample+edge} 0)
Vclk cmp_clk_drive 0 PWL(0 0
+ {fb+t_clock} 0 {fb+t_clock+edge} {vddd} {fb+t_read} {vddd} {fb+t_read+edge} 0)

* Sampling TGs of every branch. The reference run (Esmp's gain 1) takes the copy whose fall comes
* 20 ns after rst's, when the array has settled from every edge of the reset switch. A behavioural
* source here made ngspice fail its first time point.
Vsmp_normal smp_normal 0 PWL(0 {vddd} {fa+t_sample} {vddd} {fa+t_sample+edge} 0
+ {fb} 0 {fb+edge} {vddd} {fb+t_sample} {vddd} {fb+t_sample+edge} 0)
Vsmp_late smp_late 0 PWL(0 {vddd} {fa+t_sample+20n} {vddd} {fa+t_sample+20n+edge} 0
+ {fb} 0 {fb+edge} {vddd} {fb+t_sample+20n} {vddd} {fb+t_sample+20n+edge} 0)
Esmp smp_drive smp_normal smp_late smp_normal 0

* top TGs closed throughout
Vtop top_drive 0 {vddd}

* MSB trial of both frames, and B's second trial after the MSB is rejected
Vup7 up7_drive 0 PWL(0 0 {fa+t_trial} 0 {fa+t_trial+edge} {vddd} {fb} {vddd} {fb+edge} 0
+ {fb+t_trial} 0 {fb+t_trial+edge} {vddd} {fb+t_read} {vddd} {fb+t_read+edge} 0)
Vup6 up6_drive 0 PWL(0 0 {fb+t_read} 0 {fb+t_read+edge} {vddd})
Vup_off up_off_drive 0 0
Vdn_low dn_low_drive 0 PWL(0 0 {fa+t_trial} 0 {fa+t_trial+edge} {vddd} {fb} {vddd} {fb+edge} 0
+ {fb+t_trial} 0 {fb+t_trial+edge} {vddd})
Vdn7 dn7_drive 0 PWL(0 0 {fb+t_read} 0 {fb+t_read+edge} {vddd})
Vdn6 dn6_drive 0 PWL(0 0 {fa+t_trial} 0 {fa+t_trial+edge} {vddd} {fb} {vddd} {fb+edge} 0
+ {fb+t_trial} 0 {fb+t_trial+edge} {vddd} {fb+t_read} {vddd} {fb+t_read+edge} 0)

* logic inputs of the core, 100 ohm each
Rrst rst_drive rst 100
Rclk cmp_clk_drive cmp_clk 100
Rtop7 top_drive top7 100
Rtop6 top_drive top6 100
Rtop5 top_drive top5 100
Rtop4 top_drive top4 100
Rtop3 top_drive top3 100
Rtop2 top_drive top2 100
Rtop1 top_drive top1 100
Rtop0 top_drive top0 100
Rup7 up7_drive up7 100
Rup6 up6_drive up6 100
Rup5 up_off_drive up5 100
Rup4 up_off_drive up4 100
Rup3 up_off_drive up3 100
Rup2 up_off_drive up2 100
Rup1 up_off_drive up1 100
Rup0 up_off_drive up0 100
Rsmp8 smp_drive smp8 100
Rsmp7 smp_drive smp7 100
Rsmp6 smp_drive smp6 100
Rsmp5 smp_drive smp5 100
Rsmp4 smp_drive smp4 100
Rsmp3 smp_drive smp3 100
Rsmp2 smp_drive smp2 100
Rsmp1 smp_drive smp1 100
Rsmp0 smp_drive smp0 100
Rdn8 dn_low_drive dn8 100
Rdn7 dn7_drive dn7 100
Rdn6 dn6_drive dn6 100
Rdn5 dn_low_drive dn5 100
Rdn4 dn_low_drive dn4 100
Rdn3 dn_low_drive dn3 100
Rdn2 dn_low_drive dn2 100
Rdn1 dn_low_drive dn1 100
Rdn0 dn_low_drive dn0 100

xcore vin vref vcm vdda 0 rst cmp_clk
+ top7 top6 top5 top4 top3 top2 top1 top0
+ up7 up6 up5 up4 up3 up2 up1 up0
+ smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 smp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ q core

Cq q 0 2f

.option reltol=3e-5 klu

.save xcore.top

.control
set noaskquit

* With a 50 ns step the ff_hot run ground to a time step too small while smp_p still rose after
* the sampling instant; with 10 ns every corner runs clean, and faster.
tran 10n $&t_end

* reference run
alter esmp gain = 1
tran 10n $&t_end
foreach plot tran1 tran2
  setplot $plot
  meas tran top_a find v(xcore.top) at=$&read_a
  meas tran top_b1 find v(xcore.top) at=$&read_b1
  meas tran top_b2 find v(xcore.top) at=$&read_b2
end
let top_a_normal = tran1.top_a
let top_b1_normal = tran1.top_b1
let top_b2_normal = tran1.top_b2
let top_a_late = tran2.top_a
let top_b2_late = tran2.top_b2

* Attenuation from vin to the top: the two frames' MSB trials differ by their inputs alone.
let atten = (top_b1_normal - top_a_normal) / (vin_a - vin_b)
echo atten = $&atten
if atten lt 0.5
  echo Error: attenuation $&atten is out of range
  quit 1
end

* A top higher by d needs d / atten more input to trip, so the transition moves up by that much.
let shift_msb = (top_a_normal - top_a_late) / atten
let shift_64 = (top_b2_normal - top_b2_late) / atten
let shift_msb_mv = 1e3 * shift_msb
let shift_64_mv = 1e3 * shift_64
echo shift_msb_mv = $&shift_msb_mv
echo shift_64_mv = $&shift_64_mv
let error_msb = abs(shift_msb) / lsb
let error_64 = abs(shift_64) / lsb
echo error_lsb = $&error_msb
echo error_lsb = $&error_64
rusage time
quit 0
.endc

.end
