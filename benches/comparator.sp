* Torbit comparator bench: kick, decision time, regeneration and energy on the 32-unit top

.param vdd=1.8 vddd=1.8 vcm=0.9 vref=0.9

* input: a step on vref after the top is left floating (V)
.param step=0

* timing: reset opens, the top's capacitance is measured, the input steps, then one compare
.param edge=5n
.param t_open=0.2u t_cal=0.25u t_input=0.35u t_clock=0.5u t_low=1u t_end=1.5u
.param q_cal=10f width_cal=20n
.csparam t_cal={t_cal}
.csparam t_clock={t_clock}
.csparam t_low={t_low}
.csparam t_end={t_end}
.csparam q_cal={q_cal}
.csparam width_cal={width_cal}
.csparam supply={vdd}

* The reset switch and the slices are the array's own. Their xschem netlists are flat decks, so
* they are wrapped here.
.subckt sw_rst top vcm rst vdda vss
.include ../build/xschem/sw_rst.spice
.ends sw_rst

.subckt sw_slice top topk bot vin vref vdda vss tg_n tg_p smp_n smp_p up_p dn_n
.include ../build/xschem/sw_slice.spice
.ends sw_slice

.include ../spice/cdac_wires.spice

* supplies, the array on its own so that Vdda carries the comparator alone
Vdda vdda 0 {vdd}
Vdda_array vdda_array 0 {vdd}

* vcm through its source impedance, which is also the comparator's inn
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k

* reset and comparator clock from the logic, 100 ohm each
Vrst rst_drive 0 PWL(0 {vddd} {t_open} {vddd} {t_open+edge} 0)
Rrst rst_drive rst 100
Vclk clk_drive 0 PWL(0 0 {t_clock} 0 {t_clock+edge} {vddd} {t_low} {vddd} {t_low+edge} 0)
Rclk clk_drive cmp_clk 100

* vref through its source impedance; its step after the reset opens is the input
Vref vref_drive 0 PWL(0 {vref} {t_input} {vref} {t_input+edge} {vref+step})
Rref vref_drive vref 1k
Vvin vin_drive 0 {vref/2}
Rvin vin_drive vin 10k

* The top is the 5-bit array of 32 units in its MSB trial: branch 4 on vref, branches 0 to 3 and
* the termination on gnd, each through its own slice. The slices' top TGs sit between the top and
* the units, so the comparator's fast kick sees them as it does in the converter.
xrst top vcm rst vdda_array 0 sw_rst
xs0 top topk0 bot0 vin vref vdda_array 0 on off off on on on sw_slice
xs1 top topk1 bot1 vin vref vdda_array 0 on off off on on on sw_slice
xs2 top topk2 bot2 vin vref vdda_array 0 on off off on on on sw_slice
xs3 top topk3 bot3 vin vref vdda_array 0 on off off on on on sw_slice
xs4 top topk4 bot4 vin vref vdda_array 0 on off off on off off sw_slice
xs8 top topk8 bot8 vin vref vdda_array 0 on off off on on on sw_slice
* wire loads of the array, those of the cut-off branches 5 to 7 tied to gnd
xwires top topk0 topk1 topk2 topk3 topk4 0 0 0 topk8
+ bot0 bot1 bot2 bot3 bot4 0 0 0 bot8 vin vref 0 cdac_wires
XC_b0_u0 topk0 bot0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b1_u0 topk1 bot1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b1_u1 topk1 bot1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b2_u0 topk2 bot2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b2_u1 topk2 bot2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b2_u2 topk2 bot2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b2_u3 topk2 bot2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b3_u0 topk3 bot3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b3_u1 topk3 bot3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b3_u2 topk3 bot3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b3_u3 topk3 bot3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b3_u4 topk3 bot3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b3_u5 topk3 bot3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b3_u6 topk3 bot3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b3_u7 topk3 bot3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u0 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u1 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u2 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u3 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u4 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u5 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u6 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u7 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u8 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u9 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u10 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u11 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u12 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u13 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u14 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_b4_u15 topk4 bot4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC_t_u0 topk8 bot8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* slice gates in the MSB trial state, as the drivers hold them
Von on 0 {vdd}
Voff off 0 0

* C_top from a charge pulse onto the floating top, taken off again before the clock
Ical 0 top PWL(0 0 {t_cal} 0 {t_cal+1n} {q_cal/width_cal} {t_cal+width_cal} {q_cal/width_cal} {t_cal+width_cal+1n} 0
+ {t_cal+50n} 0 {t_cal+51n} {-q_cal/width_cal} {t_cal+50n+width_cal} {-q_cal/width_cal}
+ {t_cal+51n+width_cal} 0)

xcmp top vcm cmp_clk q vdda 0 cmp

* the output's load: one logic input
Cq q 0 2f

* Every run starts with q = 0, so a decision for 1 writes the latch and one for 0 holds it.
.ic v(xcmp.latch_q)=0 v(xcmp.latch_qb)={vdd}

* At a 1 ns step the trapezoidal rule rings by tens of mV on the latch nodes, which the device-voltage
* check would read as overstress. Gear does not, and gave the figures of a 0.2 ns trapezoidal run
* within 0.5 mV of margin and 0.03 fC of kick at a quarter of its CPU time.
.option reltol=1e-4 method=gear

.control
set noaskquit
let half = supply / 2

* The trip is bisected on the vref step, both ends first. Then four runs at the trip +-0.4 mV
* and +-50 uV referred to the top give the decision time, the regeneration time constant from
* the slope against ln(input), the kick and the energy.
let steps = 21
let lo = -0.024
let hi = 0.024
let lo_end = lo
let gain = 0
let vin_lo = 0
let x_trip = 0
let ties = 0
let decide_max = 0
let sizes = vector(4)
let sizes[0] = 0.4e-3
let sizes[1] = -0.4e-3
let sizes[2] = 0.05e-3
let sizes[3] = -0.05e-3
let t_run = vector(4)
let energy_toggle = 0
let energy_hold = 0
let c_top = 0
let t_flag = 0
let decide = 0
let mm_first = 0
let margin_worst = 10
let flag_low = 10
let flag_high = -10
let run_index = -2
let last = steps + 4
while run_index lt last
  if run_index eq -2
    let x = lo
  end
  if run_index eq -1
    let x = hi
  end
  if run_index ge 0
    let x = (lo + hi) / 2
  end
  let timing = run_index - steps
  if timing ge 0
    let x = x_trip + sizes[timing] / gain
  end
  alterparam step = $&x
  reset
  tran 1n $&t_end
  rusage time

  * device voltages and the flags' range over the whole run
  .include ../build/margins_comparator.spice
  let low_now = vecmin(v(xcmp.decided_p))
  if vecmin(v(xcmp.decided_n)) lt low_now
    let low_now = vecmin(v(xcmp.decided_n))
  end
  let high_now = vecmax(v(xcmp.decided_p))
  if vecmax(v(xcmp.decided_n)) gt high_now
    let high_now = vecmax(v(xcmp.decided_n))
  end
  if low_now lt flag_low
    let flag_low = low_now
  end
  if high_now - supply gt flag_high
    let flag_high = high_now - supply
  end

  * one mismatch-bearing quantity, which must not move within a sample
  let mm = @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[delvto]
  if run_index eq -2
    let mm_first = mm
    let mm_pair = mm - @m.xcmp.xm2.msky130_fd_pr__nfet_01v8[delvto]
    echo comparator pair threshold difference $&mm_pair
  end
  if abs(mm - mm_first) gt 1e-12
    echo Error: mismatch was drawn again within the sample
    quit 1
  end

  * input at the top just before the clock, and the clock edge at the comparator's pin
  meas tran top_clock find v(top) at=$&t_clock
  meas tran inn_clock find v(vcm) at=$&t_clock
  let vin = top_clock - inn_clock
  meas tran t_edge when v(cmp_clk)=$&half rise=1

  * the latch input that rose within the clock's high phase, and q at its end
  meas tran set_peak max v(xcmp.decided_p) from=$&t_clock to=$&t_low
  meas tran clear_peak max v(xcmp.decided_n) from=$&t_clock to=$&t_low
  meas tran q_low find v(q) at=$&t_low
  let set_seen = set_peak gt half
  let clear_seen = clear_peak gt half
  let decision = q_low gt half
  if set_seen + clear_seen gt 1
    echo Error: both latch inputs rose at run $&run_index
    quit 1
  end
  if set_seen + clear_seen eq 1
    if decision ne set_seen
      echo Error: q disagrees with the latch input that rose at run $&run_index
      quit 1
    end
    if set_seen
      meas tran t_flag when v(xcmp.decided_p)=$&half rise=1 from=$&t_clock
    else
      meas tran t_flag when v(xcmp.decided_n)=$&half rise=1 from=$&t_clock
    end
    let decide = t_flag - t_edge
    if decide gt decide_max
      let decide_max = decide
    end
  end
  if run_index lt 0
    if set_seen + clear_seen eq 0
      echo Error: the comparator did not decide at the end $&x of the search
      quit 1
    end
  end
  if run_index eq -2
    if decision eq 1
      echo Error: the low end of the search decided 1
      quit 1
    end
    let vin_lo = vin
  end
  if run_index eq -1
    if decision eq 0
      echo Error: the high end of the search decided 0
      quit 1
    end
    let gain = (vin - vin_lo) / (hi - lo)
  end

  * a step with no decision within the window is a tie at that input
  if run_index ge 0
    if timing lt 0
      if set_seen + clear_seen eq 0
        let ties = ties + 1
        let lo = x
        let hi = x
      else
        if decision eq 1
          let hi = x
        else
          let lo = x
        end
      end
      let x_trip = (lo + hi) / 2
    end
  end

  * timing runs: decision time to the latch written, kick, energy and the top's capacitance
  if timing ge 0
    if set_seen + clear_seen eq 0
      echo Error: no decision in timing run $&timing
      quit 1
    end
    meas tran q_start find v(q) at=$&t_clock
    if q_start gt half
      echo Error: q was not 0 before the clock in timing run $&timing
      quit 1
    end
    if decision eq 1
      meas tran t_q when v(q)=$&half rise=1 from=$&t_clock
      if t_q gt t_flag
        let decide = t_q - t_edge
      end
    end
    let t_run[timing] = decide
    let t_before = t_cal - 1n
    let t_after = t_cal + width_cal + 10n
    meas tran top_before find v(top) at=$&t_before
    meas tran top_after find v(top) at=$&t_after
    let c_top = q_cal / (top_after - top_before)
    meas tran top_flag find v(top) at=$&t_flag
    let kick = c_top * (top_flag - top_clock)
    let t_from = t_clock - 10n
    let t_to = t_clock + 990n
    let power = -supply * i(Vdda)
    meas tran energy integ power from=$&t_from to=$&t_to
    if timing eq 0
      let energy_toggle = energy
    end
    if timing eq 1
      let energy_hold = energy
    end
    if timing lt 2
      let value = 1e15 * kick
      echo kick_fc = $&value
      let value = 1e9 * decide
      echo decide_ns = $&value
      let value = 1e15 * c_top
      echo c_top_ff = $&value
    end
  end
  let run_index = run_index + 1
end

* Trip referred to the top (q = 1 needs top - vcm above it). kick_fc is taken when the latch
* input rises, after the losing drain has fallen to the tail, while kick_eff_fc is the charge
* that the trip itself amounts to on this top.
let offset = vin_lo + gain * (x_trip - lo_end)
let value = 1e3 * offset
echo offset_mv = $&value
let value = -1e15 * c_top * offset
echo kick_eff_fc = $&value
let value = abs(value)
echo kick_net_fc = $&value

* regeneration: decision time against ln(input), each side of the trip
let tau_up = (t_run[2] - t_run[0]) / ln(8)
let tau_down = (t_run[3] - t_run[1]) / ln(8)
let value = 1e9 * tau_up
echo tau_ns = $&value
let value = 1e9 * tau_down
echo tau_ns = $&value
let tau = tau_up
if tau_down gt tau
  let tau = tau_down
end
let slow = t_run[0]
if t_run[1] gt slow
  let slow = t_run[1]
end
* 20 nV from the trip, extrapolated along that slope; the search itself ends within 10 nV
let value = 1e9 * (slow + tau * ln(0.4e-3 / 20e-9))
echo decide_20nv_ns = $&value
let value = 1e9 * decide_max
echo decide_search_max_ns = $&value
echo search_ties = $&ties

let value = 1e15 * (energy_toggle + energy_hold) / 2
echo energy_fj = $&value
let value = 1e15 * energy_toggle
echo energy_toggle_fj = $&value
let value = 1e15 * energy_hold
echo energy_hold_fj = $&value

echo margin_v = $&margin_worst
echo least margin at $margin_device
let value = 1e3 * flag_low
echo flag_low_mv = $&value
let value = 1e3 * flag_high
echo flag_above_rail_mv = $&value
quit 0
.endc

.end
