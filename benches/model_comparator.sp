* Torbit model bench: comparator trip, decision time and noise

* The deck that includes this file sets the kit, the cells, vdd, vddd, vcm and vref, and c_top (the
* array's whole top capacitance) and nominal (1 on the run without mismatch).
.param edge=5n t_clock=20n t_fall=520n
.csparam t_clock={t_clock}
.csparam t_fall={t_fall}
.csparam supply={vdd}
.csparam common={vcm}

Vdda vdda 0 {vdd}
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k

* The top is held through 1 Mohm on a capacitance equal to the array's, so the comparator's kick at
* its clock edge moves it as much as it moves the floating top (a time constant of 5 us or more
* against a decision of tens of ns). Each step reads the input as the top stands at the clock edge.
Vtop top_drive 0 {vcm}
Rhold top_drive top 1meg
Ctop top 0 {c_top}

* comparator clock through 100 ohm, one rising edge, which Vclk_hold moves up for .noise
Vclk clk_edge 0 PWL(0 0 {t_clock} 0 {t_clock+edge} {vddd})
Vclk_hold clk_drive clk_edge 0
Rclk clk_drive cmp_clk 100

xcmp top vcm cmp_clk q vdda 0 cmp

* the output's load: one logic input
Cq q 0 2f

* For .noise the comparator is held in its integrating phase: outputs near vdd through 10 kohm and both
* decided nodes low, so its tail conducts and the latch cannot regenerate. These noiseless resistors are
* open (1e15 ohm) in every transient.
Vforce_out force_out 0 {vdd}
Rforce_p force_out xcmp.out_p 1e15 noisy=0
Rforce_n force_out xcmp.out_n 1e15 noisy=0
Rforce_dp 0 xcmp.decided_p 1e15 noisy=0
Rforce_dn 0 xcmp.decided_n 1e15 noisy=0

.option reltol=1e-4

.control
set noaskquit
let half = supply / 2
* A trip within 64 mV either way is found to 0.125 mV, so an unbalanced pair still gives a figure.
let lo = -0.064
let hi = 0.064
let top_lo = 0
let top_hi = 0
let step = -2
let x = 0
let level = 0
let written = 0
let decision = 0
let top_in = 0
let decide_set = 0
let decide_clear = 0
let trip = 0
let integration = 0
let sigma = 0

* Bisection on the top's shift from vcm. Both ends are simulated first and must decide oppositely. A
* decision counts when exactly one latch input rose while the clock was high and q agrees with it;
* inside the search a step where neither rose is a tie at that input, and the search closes on it.
while step lt 10
  if step eq -2
    let x = lo
  end
  if step eq -1
    let x = hi
  end
  if step ge 0
    let x = (lo + hi) / 2
  end
  let level = common + x
  alter vtop dc = $&level
  tran 1n $&t_fall

  let t_eval = t_clock + 10n
  meas tran set_peak max v(xcmp.decided_p) from=$&t_eval to=$&t_fall
  meas tran clear_peak max v(xcmp.decided_n) from=$&t_eval to=$&t_fall
  meas tran q_read find v(q) at=$&t_fall
  meas tran top_edge find v(top) at=$&t_clock
  meas tran vcm_edge find v(vcm) at=$&t_clock
  let top_in = top_edge - vcm_edge
  let written = (set_peak gt half) + (clear_peak gt half)
  let decision = q_read gt half
  echo comparator step $&step input $&top_in written $&written q $&decision
  if written gt 1
    echo model_failure both latch inputs rose at step $&step
    quit 1
  end
  if written eq 1
    if decision ne (set_peak gt half)
      echo model_failure q disagrees with the latch input that rose at step $&step
      quit 1
    end
  end

  if step lt 0
    if written eq 0
      echo model_failure the comparator did not decide at an end of the search
      quit 1
    end
  end

  * q = 1 when the top is above vcm
  if step eq -2
    if decision ne 0
      echo model_failure the low end of the search decided 1
      quit 1
    end
    meas tran decide_clear trig v(cmp_clk) val=$&half rise=1 targ v(xcmp.decided_n) val=$&half rise=1
    let top_lo = top_in
  end
  if step eq -1
    if decision ne 1
      echo model_failure the high end of the search decided 0
      quit 1
    end
    meas tran decide_set trig v(cmp_clk) val=$&half rise=1 targ v(xcmp.decided_p) val=$&half rise=1
    let top_hi = top_in
  end
  if step ge 0
    if written eq 0
      echo comparator tie at step $&step
      let lo = x
      let hi = x
      let top_lo = top_in
      let top_hi = top_in
    else
      if decision eq 1
        let hi = x
        let top_hi = top_in
      else
        let lo = x
        let top_lo = top_in
      end
    end
  end
  let step = step + 1
end
let trip = (top_lo + top_hi) / 2
echo model_value trip $&trip
let decide = (decide_set + decide_clear) / 2
echo model_value decide $&decide

if nominal eq 1
  * Integration time: from the clock edge until the outputs' common mode has fallen 0.1 V, at the trip
  let x = (lo + hi) / 2
  let level = common + x
  alter vtop dc = $&level
  tran 1n $&t_fall
  let common_out = (v(xcmp.out_p) + v(xcmp.out_n)) / 2
  let out_level = supply - 0.1
  meas tran integration trig v(cmp_clk) val=$&half rise=1 targ common_out val=$&out_level fall=1
  echo model_value integration $&integration

  * Input-referred noise density in the integrating phase, weighted by the integrator's sinc^2
  alter rhold = 1
  alter vtop dc = $&common
  alter vtop ac = 1
  alter vclk_hold dc = $&supply
  alter rforce_p = 10k
  alter rforce_n = 10k
  alter rforce_dp = 1
  alter rforce_dn = 1
  op
  let tail_current = @m.xcmp.xm5.msky130_fd_pr__nfet_01v8[id]
  echo model_value tail_current $&tail_current
  if tail_current lt 1e-8
    echo model_failure the held comparator's tail carries no current, so its nodes were not held
    quit 1
  end
  noise v(xcmp.out_p, xcmp.out_n) vtop dec 20 1k 10g
  setplot previous
  let window = pi * frequency * integration
  let density = inoise_spectrum ^ 2 * (sin(window) / window) ^ 2
  let count = length(density)
  let k = 1
  let sum = 0
  while k lt count
    let sum = sum + (density[k] + density[k - 1]) / 2 * (frequency[k] - frequency[k - 1])
    let k = k + 1
  end
  let sigma = sqrt(sum)
  echo model_value noise $&sigma
end
rusage time
quit 0
.endc
