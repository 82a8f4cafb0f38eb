* Torbit offset bench: MSB trip of the core in 5- and 8-bit modes, bisected on vin, one mismatch sample a run

.include ../spice/core.spice

.param vddd=1.8 vcm=0.9 vref=0.9
.param mc_mm_switch=1

* Frame timing as the logic gives it, from the start of tracking: sampling instant at 1 us, MSB
* trial at 1.5 us, comparator clock high from 2 to 2.5 us and q read as it falls. The 5-bit frame
* comes first, so branches 5 to 7 rejoin through the 8-bit frame's tracking. The run starts in the
* 5-bit frame's tracking, whose settled state is the operating point, with branches 5 to 7 parked
* (top TG closed, bottom on gnd) as in the frame after a drop; at k0 they are cut off at both plates.
.param f5=0 f8=2.75u
.param edge=5n
.param t_park=0.5u t_trial=1.5u t_clock=2u t_read=2.5u
.csparam f5={f5}
.csparam f8={f8}
.csparam t_clock={t_clock}
.csparam t_read={t_read}
.csparam t_end={f8+t_read+edge}
.csparam supply={vdd}

* supplies
Vdda vdda 0 {vdd}

* references and input, each through its source impedance
Vref vref_drive 0 {vref}
Rref vref_drive vref 1k
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k
Rvin vin_drive vin 10k

* vin: the ideal MSB trip (vref/2) plus each frame's own shift from it, set with alter between
* runs, so the circuit and its mismatch draw are parsed once
Vshift5 shift5 0 0
Vshift8 shift8 0 0
Vframe8 frame8 0 PWL(0 0 {f8-0.2u} 0 {f8-0.2u+edge} 1)
Bvin vin_drive 0 V = {vref/2} + v(shift5) * (1 - v(frame8)) + v(shift8) * v(frame8)

* reset: closed while each frame tracks
Vrst rst_drive 0 PWL(0 {vddd} {f5+1u} {vddd} {f5+1u+edge} 0
+ {f8} 0 {f8+edge} {vddd} {f8+1u} {vddd} {f8+1u+edge} 0)

* comparator clock, once a frame
Vclk cmp_clk_drive 0 PWL(0 0
+ {f5+t_clock} 0 {f5+t_clock+edge} {vddd} {f5+t_read} {vddd} {f5+t_read+edge} 0
+ {f8+t_clock} 0 {f8+t_clock+edge} {vddd} {f8+t_read} {vddd} {f8+t_read+edge} 0)

* top TGs: branches 0 to 4 always in; 5 to 7 parked, then cut off in the 5-bit frame
Vtop_array top_array_drive 0 {vddd}
Vtop_high top_high_drive 0 PWL(0 {vddd} {f5+t_park} {vddd} {f5+t_park+edge} 0 {f8} 0 {f8+edge} {vddd})

* sampling TGs: closed while tracking in the frames that use the branch
Vsmp_array smp_array_drive 0 PWL(0 {vddd} {f5+1u} {vddd} {f5+1u+edge} 0
+ {f8} 0 {f8+edge} {vddd} {f8+1u} {vddd} {f8+1u+edge} 0)
Vsmp_high smp_high_drive 0 PWL(0 0
+ {f8} 0 {f8+edge} {vddd} {f8+1u} {vddd} {f8+1u+edge} 0)

* MSB trial of each frame: its branch to vref, the rest of the frame's array to gnd
Vup4 up4_drive 0 PWL(0 0 {f5+t_trial} 0 {f5+t_trial+edge} {vddd} {f8} {vddd} {f8+edge} 0)
Vup7 up7_drive 0 PWL(0 0 {f8+t_trial} 0 {f8+t_trial+edge} {vddd})
Vup_off up_off_drive 0 0

* gnd switches: the trial's others, and the bottoms of the branches that the 5-bit frame parks
Vdn_low dn_low_drive 0 PWL(0 0
+ {f5+t_trial} 0 {f5+t_trial+edge} {vddd} {f8} {vddd} {f8+edge} 0
+ {f8+t_trial} 0 {f8+t_trial+edge} {vddd})
Vdn4 dn4_drive 0 PWL(0 0
+ {f8+t_trial} 0 {f8+t_trial+edge} {vddd})
Vdn_high dn_high_drive 0 PWL(0 {vddd} {f5+t_park} {vddd} {f5+t_park+edge} 0
+ {f8+t_trial} 0 {f8+t_trial+edge} {vddd})
Vdn7 dn7_drive 0 PWL(0 {vddd} {f5+t_park} {vddd} {f5+t_park+edge} 0)

* logic inputs of the core, 100 ohm each
Rrst rst_drive rst 100
Rclk cmp_clk_drive cmp_clk 100
Rtop7 top_high_drive top7 100
Rtop6 top_high_drive top6 100
Rtop5 top_high_drive top5 100
Rtop4 top_array_drive top4 100
Rtop3 top_array_drive top3 100
Rtop2 top_array_drive top2 100
Rtop1 top_array_drive top1 100
Rtop0 top_array_drive top0 100
Rup7 up7_drive up7 100
Rup6 up_off_drive up6 100
Rup5 up_off_drive up5 100
Rup4 up4_drive up4 100
Rup3 up_off_drive up3 100
Rup2 up_off_drive up2 100
Rup1 up_off_drive up1 100
Rup0 up_off_drive up0 100
Rsmp8 smp_array_drive smp8 100
Rsmp7 smp_high_drive smp7 100
Rsmp6 smp_high_drive smp6 100
Rsmp5 smp_high_drive smp5 100
Rsmp4 smp_array_drive smp4 100
Rsmp3 smp_array_drive smp3 100
Rsmp2 smp_array_drive smp2 100
Rsmp1 smp_array_drive smp1 100
Rsmp0 smp_array_drive smp0 100
Rdn8 dn_low_drive dn8 100
Rdn7 dn7_drive dn7 100
Rdn6 dn_high_drive dn6 100
Rdn5 dn_high_drive dn5 100
Rdn4 dn4_drive dn4 100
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

* the output's load: one logic input
Cq q 0 2f

* The top floats on as little as the 32-unit array. At reltol 1e-4 one ff_hot sample moved by three
* search steps against 1e-5, while 3e-5 gave the same figures as 1e-5 (doc/offset_bench.rst).
.option reltol=3e-5 klu

.control
set noaskquit
* A decision counts when the comparator wrote its SR latch within the clock's high phase: exactly
* one latch input (decided_p sets q, decided_n clears it) rose, and q agrees with it. Inside the
* search, a step where neither rose is a tie at that vin. Both ends must decide, and oppositely.
foreach m 5 8
  let lo$m = -0.05
  let hi$m = 0.05
end
let mm_first = 0
let step = -2
while step lt 8
  foreach m 5 8
    if step eq -2
      let x$m = lo$m
    end
    if step eq -1
      let x$m = hi$m
    end
    if step ge 0
      let x$m = (lo$m + hi$m) / 2
    end
    let x = x$m
    alter vshift$m dc = $&x
  end
  tran 50n $&t_end

  * one mismatch-bearing quantity, which must not move within a sample
  let mm = @m.xcore.xcmp.xm1.msky130_fd_pr__nfet_01v8[delvto]
  if step eq -2
    let mm_first = mm
  end
  if abs(mm - mm_first) gt 1e-12
    echo Error: mismatch was drawn again within the sample
    quit 1
  end
  echo offset step $&step mismatch $&mm

  foreach m 5 8
    let start = f$m
    let t_eval = start + t_clock + 10n
    let t_fall = start + t_read
    meas tran set_peak max v(xcore.xcmp.decided_p) from=$&t_eval to=$&t_fall
    meas tran clear_peak max v(xcore.xcmp.decided_n) from=$&t_eval to=$&t_fall
    meas tran q_read find v(q) at=$&t_fall
    let half = supply / 2
    let set_seen = set_peak gt half
    let clear_seen = clear_peak gt half
    let decision = q_read gt half
    let written = set_seen + clear_seen
    if written gt 1
      echo Error: both latch inputs rose in the frame of $m bits at step $&step
      quit 1
    end
    if written eq 1
      if decision ne set_seen
        echo Error: q disagrees with the latch input that rose in the frame of $m bits at step $&step
        quit 1
      end
    end
    if step lt 0
      if written eq 0
        echo Error: the comparator did not write its latch in the frame of $m bits at step $&step
        quit 1
      end
    end
    * q = 1: vin is below the MSB trial level, so the trip lies above x
    if step eq -2
      if decision eq 0
        echo Error: the low end of the search at $m bits decided 0
        quit 1
      end
    end
    if step eq -1
      if decision eq 1
        echo Error: the high end of the search at $m bits decided 1
        quit 1
      end
    end
    if step ge 0
      let x = x$m
      if written eq 0
        echo offset tie at $m bits, step $&step
        let lo$m = x
        let hi$m = x
      else
        if decision eq 1
          let lo$m = x
        else
          let hi$m = x
        end
      end
    end
  end
  let step = step + 1
end

* Input-referred offset: a positive source in series with vin reads positive. On the 5-bit array
* the 3-bit MSB trial is the 5-bit one switch for switch, so one search serves both modes.
let vos5 = -500 * (lo5 + hi5)
let vos8 = -500 * (lo8 + hi8)
let vos3 = vos5
echo vos3_mv = $&vos3
echo vos5_mv = $&vos5
echo vos8_mv = $&vos8
let worst = abs(vos5)
if abs(vos8) gt worst
  let worst = abs(vos8)
end
echo vos_mv = $&worst
rusage time
quit 0
.endc

.end
