* Torbit model bench: array weights, top parasitic, tracking loop and top leakage

* The deck that includes this file sets the kit, the cells, vdd, vddd, vcm and vref. At 100 kHz the
* top's 0.3 Mohm dwarfs every switch in series with it; at 1 MHz the loop's resistance and its
* capacitance's reactance are within a factor of three, so both read well.
.param f_weight=100k f_loop=1meg
.csparam f_weight={f_weight}
.csparam f_loop={f_loop}
.csparam supply={vdd}
.csparam common={vcm}

* supplies, references and input, each through its source impedance
Vdda vdda 0 {vdd}
Vref vref_drive 0 {vref}
Rref vref_drive vref 1k
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k
Vvin vin_drive 0 {vref/2}
Rvin vin_drive vin 10k

* The top is held at vcm through Rhold for the capacitance and leakage runs and let go for the loop.
Vtop top_drive 0 {vcm}
Rhold top_drive top 1

* Static switch gates, 100 ohm each: the conversion state with every top switch on, sampling
* switches and reset open, every bottom on gnd, comparator clock low
Vrst rst_drive 0 0
Rrst rst_drive rst 100
Vclk clk_drive 0 0
Rclk clk_drive cmp_clk 100
Von on_drive 0 {vdd}
Ron on_drive on 100
Voff off_drive 0 0
Roff off_drive off 100
Vsmp_n smp_n_drive 0 0
Rsmp_n smp_n_drive smp_n 100
Vsmp_p smp_p_drive 0 {vdd}
Rsmp_p smp_p_drive smp_p 100
Vtg_n5 tg_n5_drive 0 {vdd}
Rtg_n5 tg_n5_drive tg_n5 100
Vtg_p5 tg_p5_drive 0 0
Rtg_p5 tg_p5_drive tg_p5 100
Vtg_n6 tg_n6_drive 0 {vdd}
Rtg_n6 tg_n6_drive tg_n6 100
Vtg_p6 tg_p6_drive 0 0
Rtg_p6 tg_p6_drive tg_p6 100
Vtg_n7 tg_n7_drive 0 {vdd}
Rtg_n7 tg_n7_drive tg_n7 100
Vtg_p7 tg_p7_drive 0 0
Rtg_p7 tg_p7_drive tg_p7 100

* vref switches (active low) and gnd switches (active high) of each branch, 8 the termination
Vup0 up0_drive 0 {vdd}
Rup0 up0_drive up_p0 100
Vup1 up1_drive 0 {vdd}
Rup1 up1_drive up_p1 100
Vup2 up2_drive 0 {vdd}
Rup2 up2_drive up_p2 100
Vup3 up3_drive 0 {vdd}
Rup3 up3_drive up_p3 100
Vup4 up4_drive 0 {vdd}
Rup4 up4_drive up_p4 100
Vup5 up5_drive 0 {vdd}
Rup5 up5_drive up_p5 100
Vup6 up6_drive 0 {vdd}
Rup6 up6_drive up_p6 100
Vup7 up7_drive 0 {vdd}
Rup7 up7_drive up_p7 100
Vup8 up8_drive 0 {vdd}
Rup8 up8_drive up_p8 100
Vdn0 dn0_drive 0 {vdd}
Rdn0 dn0_drive dn_n0 100
Vdn1 dn1_drive 0 {vdd}
Rdn1 dn1_drive dn_n1 100
Vdn2 dn2_drive 0 {vdd}
Rdn2 dn2_drive dn_n2 100
Vdn3 dn3_drive 0 {vdd}
Rdn3 dn3_drive dn_n3 100
Vdn4 dn4_drive 0 {vdd}
Rdn4 dn4_drive dn_n4 100
Vdn5 dn5_drive 0 {vdd}
Rdn5 dn5_drive dn_n5 100
Vdn6 dn6_drive 0 {vdd}
Rdn6 dn6_drive dn_n6 100
Vdn7 dn7_drive 0 {vdd}
Rdn7 dn7_drive dn_n7 100
Vdn8 dn8_drive 0 {vdd}
Rdn8 dn8_drive dn_n8 100

* gmin's 1e-12 S at every device node reads as about 90 pS of leakage from the top at every corner,
* so it is lowered.
.option gmin=1e-15

xcdac top vin vref vcm vdda 0 rst
+ on on on on on tg_n5 tg_n6 tg_n7 on
+ off off off off off tg_p5 tg_p6 tg_p7 off
+ smp_n smp_n smp_n smp_n smp_n smp_n smp_n smp_n smp_n
+ smp_p smp_p smp_p smp_p smp_p smp_p smp_p smp_p smp_p
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8
+ dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8
+ cdac

* the top's load: the comparator, referred to vcm
xcmp top vcm cmp_clk q vdda 0 cmp
Cq q 0 2f

.control
set noaskquit
let omega = 2 * pi * f_weight

* Vectors made before the first analysis stay visible after it.
let base = 0
foreach k 0 1 2 3 4 5 6 7 8
  let cap$k = 0
end
foreach k 8 7 6 5
  let total$k = 0
end
foreach k 0 1 2
  let leak$k = 0
end
let level = 0
let n = 0
let value = 0
let z = 0
let loop_r = 0
let loop_c = 0

* branch k to vref alone: the current that vref's swing drives into the held top is C[k] plus
* vref's own coupling, which the run with every bottom on gnd gives
alter vref ac = 1
ac lin 1 $&f_weight $&f_weight
let base = imag(i(vtop)) / omega
foreach k 0 1 2 3 4 5 6 7 8
  alter vup$k dc = 0
  alter vdn$k dc = 0
  ac lin 1 $&f_weight $&f_weight
  let cap$k = imag(i(vtop)) / omega - base
  alter vup$k dc = $&supply
  alter vdn$k dc = $&supply
end
alter vref ac = 0

* whole top capacitance in 8-bit mode, then with branch 7, 6 and 5 cut off in turn at both plates
alter vtop ac = 1
ac lin 1 $&f_weight $&f_weight
let total8 = -imag(i(vtop)) / omega
foreach k 7 6 5
  alter vtg_n$k dc = 0
  alter vtg_p$k dc = $&supply
  alter vdn$k dc = 0
  ac lin 1 $&f_weight $&f_weight
  let total$k = -imag(i(vtop)) / omega
end
foreach k 7 6 5
  alter vtg_n$k dc = $&supply
  alter vtg_p$k dc = 0
  alter vdn$k dc = $&supply
end
alter vtop ac = 0

* current drawn from the held top at vcm - 0.2, vcm and vcm + 0.2 V
let n = 0
foreach shift -0.2 0 0.2
  let level = common + $shift
  alter vtop dc = $&level
  op
  let leak$&n = -i(vtop)
  let n = n + 1
end
alter vtop dc = $&common

* tracking: reset and sampling switches closed, vref and gnd switches open, top let go; the input
* impedance gives the loop's resistance and capacitance
alter rhold = 1e12
alter vrst dc = $&supply
alter vsmp_n dc = $&supply
alter vsmp_p dc = 0
foreach k 0 1 2 3 4 5 6 7 8
  alter vdn$k dc = 0
end
alter vvin ac = 1
ac lin 1 $&f_loop $&f_loop
let z = -1 / i(vvin)
let loop_r = real(z)
let loop_c = -1 / (2 * pi * f_loop * imag(z))

foreach k 0 1 2 3 4 5 6 7 8
  let value = cap$k
  echo model_value cap_$k $&value
end
foreach k 8 7 6 5
  let value = total$k
  echo model_value total_$k $&value
end
foreach k 0 1 2
  let value = leak$k
  echo model_value leak_$k $&value
end
echo model_value loop_r $&loop_r
echo model_value loop_c $&loop_c
rusage time
quit 0
.endc
