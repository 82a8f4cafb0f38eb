* Torbit slice driver bench: energy, break-before-make, sampling delay, interlock and device margins

.param vddd=1.8 vcm=0.9 vref=0.9

* Frame timing: A is rejected at its trial, B is kept. C and D repeat A and B with the 0.5 ns
* edges of the logic's bridges. The interlock tail then holds up and dn high together twice,
* entered once from vref and once from gnd.
.param ta=1u tb=11u tc=21u td=31u frame=10u edge=5n fast=0.5n
.param tl={td+4u} t_end={tl+2u}
.param from={ta-0.25u} to={ta+2*frame-0.25u}

* Switch gates count as conducting above n_on (NMOS, source at gnd or vin) and below p_on
* (PMOS, source at vref or vin): the lvt PMOS threshold is under 0.1 V at ff_hot.
.param n_on=0.4 p_on={vref}

* supplies, one for each driver so that each energy is its own
Vdrv7 vdda7 0 {vdd}
Vdrv0 vdda0 0 {vdd}
Varray vdda_array 0 {vdd}

* references and input, each through its source impedance
Vref vref_drive 0 {vref}
Rref vref_drive vref 1k
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k
Vvin vin_drive 0 {vref/2}
Rvin vin_drive vin 10k

* logic inputs as sar_ctrl gives them to one branch below the MSB
Vtop top_drive 0 {vddd}
Vsmp smp_drive 0 PWL(0 0 {ta} 0 {ta+edge} {vddd} {ta+1u} {vddd} {ta+1u+edge} 0
+ {tb} 0 {tb+edge} {vddd} {tb+1u} {vddd} {tb+1u+edge} 0
+ {tc} 0 {tc+fast} {vddd} {tc+1u} {vddd} {tc+1u+fast} 0
+ {td} 0 {td+fast} {vddd} {td+1u} {vddd} {td+1u+fast} 0)
Vrst rst_drive 0 PWL(0 {vddd} {ta+1u} {vddd} {ta+1u+edge} 0
+ {tb} 0 {tb+edge} {vddd} {tb+1u} {vddd} {tb+1u+edge} 0
+ {tc} 0 {tc+fast} {vddd} {tc+1u} {vddd} {tc+1u+fast} 0
+ {td} 0 {td+fast} {vddd} {td+1u} {vddd} {td+1u+fast} 0)
Vup up_drive 0 PWL(0 {vddd} {ta} {vddd} {ta+edge} 0
+ {ta+2.5u} 0 {ta+2.5u+edge} {vddd} {ta+3.5u} {vddd} {ta+3.5u+edge} 0
+ {tb+2.5u} 0 {tb+2.5u+edge} {vddd}
+ {tc} {vddd} {tc+fast} 0
+ {tc+2.5u} 0 {tc+2.5u+fast} {vddd} {tc+3.5u} {vddd} {tc+3.5u+fast} 0
+ {td+2.5u} 0 {td+2.5u+fast} {vddd}
+ {tl+0.5u} {vddd} {tl+0.5u+fast} 0 {tl+1u} 0 {tl+1u+fast} {vddd})
Vdn dn_drive 0 PWL(0 0 {ta+1.5u} 0 {ta+1.5u+edge} {vddd}
+ {ta+2.5u} {vddd} {ta+2.5u+edge} 0 {ta+3.5u} 0 {ta+3.5u+edge} {vddd}
+ {tb} {vddd} {tb+edge} 0 {tb+1.5u} 0 {tb+1.5u+edge} {vddd} {tb+2.5u} {vddd} {tb+2.5u+edge} 0
+ {tc+1.5u} 0 {tc+1.5u+fast} {vddd}
+ {tc+2.5u} {vddd} {tc+2.5u+fast} 0 {tc+3.5u} 0 {tc+3.5u+fast} {vddd}
+ {td} {vddd} {td+fast} 0 {td+1.5u} 0 {td+1.5u+fast} {vddd} {td+2.5u} {vddd} {td+2.5u+fast} 0
+ {tl} 0 {tl+fast} {vddd} {tl+1.5u} {vddd} {tl+1.5u+fast} 0)
Rtop top_drive top_in 100
Rsmp smp_drive smp 100
Rrst rst_drive rst 100
Rup up_drive up 100
Rdn dn_drive dn 100

* drivers under test: branch 7 (eight slices) and branch 0 (one)
xdrv7 top_in smp up dn vdda7 0 tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 drv
xdrv0 top_in smp up dn vdda0 0 tg_n0 tg_p0 smp_n0 smp_p0 up_p0 dn_n0 drv

* the array, the other branches held on gnd with their tops connected
xcdac top vin vref vcm vdda_array 0 rst
+ tg_n0 on on on on on on tg_n7 on
+ tg_p0 off off off off off off tg_p7 off
+ smp_n0 off off off off off off smp_n7 off
+ smp_p0 on on on on on on smp_p7 on
+ up_p0 on on on on on on up_p7 on
+ dn_n0 on on on on on on dn_n7 on
+ cdac
Von on 0 {vdd}
Voff off 0 0

* The margin lines read the drivers' inner nets as well.
.save top smp up dn rst top_in vdda7 vdda0 xcdac.xrst.gate_n xcdac.xrst.gate_p i(Vdrv7) i(Vdrv0)
+ tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 tg_n0 tg_p0 smp_n0 smp_p0 up_p0 dn_n0
+ xdrv7.smp_delay xdrv7.dn_b xdrv7.up_mid xdrv7.dn_mid
+ xdrv0.smp_delay xdrv0.dn_b xdrv0.up_mid xdrv0.dn_mid

* Gear keeps the crossings and the supply current free of trapezoidal ringing at a 10 ns step.
.option method=gear
.tran 10n {t_end}

* Energy a frame, over two whole frames that start and end in the same state. The mean is taken
* rather than the integral because ngspice integrates by Simpson's rule wherever steps repeat,
* which the trapezoidal ringing of a spiky supply current turns into a bias.
.meas tran i7 avg i(Vdrv7) from={from} to={to}
.meas tran i0 avg i(Vdrv0) from={from} to={to}
.meas tran energy8_fj param='-1e15 * vdd * i7 * frame'
.meas tran energy1_fj param='-1e15 * vdd * i0 * frame'

* A line through the two loads gives each of the nine drivers (20 slices in all) its energy.
.meas tran energy_mean_fj param='energy1_fj + (energy8_fj - energy1_fj) * (20 / 9 - 1) / 7'

* gaps, branch 7: A starts tracking from vref, B from gnd
.meas tran up_off_a when v(up_p7)={p_on} rise=1 td={ta-0.1u}
.meas tran smpn_on_a when v(smp_n7)={n_on} rise=1 td={ta-0.1u}
.meas tran smpp_on_a when v(smp_p7)={p_on} fall=1 td={ta-0.1u}
.meas tran dn_off_b when v(dn_n7)={n_on} fall=1 td={tb-0.1u}
.meas tran smpn_on_b when v(smp_n7)={n_on} rise=1 td={tb-0.1u}
.meas tran smpp_on_b when v(smp_p7)={p_on} fall=1 td={tb-0.1u}
.meas tran gap_track_vref param='min(smpn_on_a, smpp_on_a) - up_off_a'
.meas tran gap_track_gnd param='min(smpn_on_b, smpp_on_b) - dn_off_b'

* gaps, branch 7: gnd to vref at both trials, vref to gnd at A's rejection
.meas tran dn_off_t1 when v(dn_n7)={n_on} fall=1 td={ta+2.4u}
.meas tran up_on_t1 when v(up_p7)={p_on} fall=1 td={ta+2.4u}
.meas tran up_off_t2 when v(up_p7)={p_on} rise=1 td={ta+3.4u}
.meas tran dn_on_t2 when v(dn_n7)={n_on} rise=1 td={ta+3.4u}
.meas tran dn_off_t3 when v(dn_n7)={n_on} fall=1 td={tb+2.4u}
.meas tran up_on_t3 when v(up_p7)={p_on} fall=1 td={tb+2.4u}
.meas tran gap_to_vref param='min(up_on_t1 - dn_off_t1, up_on_t3 - dn_off_t3)'
.meas tran gap_to_gnd param='dn_on_t2 - up_off_t2'

* the same, branch 0
.meas tran lup_off_a when v(up_p0)={p_on} rise=1 td={ta-0.1u}
.meas tran lsmpn_on_a when v(smp_n0)={n_on} rise=1 td={ta-0.1u}
.meas tran lsmpp_on_a when v(smp_p0)={p_on} fall=1 td={ta-0.1u}
.meas tran ldn_off_b when v(dn_n0)={n_on} fall=1 td={tb-0.1u}
.meas tran lsmpn_on_b when v(smp_n0)={n_on} rise=1 td={tb-0.1u}
.meas tran lsmpp_on_b when v(smp_p0)={p_on} fall=1 td={tb-0.1u}
.meas tran ldn_off_t1 when v(dn_n0)={n_on} fall=1 td={ta+2.4u}
.meas tran lup_on_t1 when v(up_p0)={p_on} fall=1 td={ta+2.4u}
.meas tran lup_off_t2 when v(up_p0)={p_on} rise=1 td={ta+3.4u}
.meas tran ldn_on_t2 when v(dn_n0)={n_on} rise=1 td={ta+3.4u}
.meas tran ldn_off_t3 when v(dn_n0)={n_on} fall=1 td={tb+2.4u}
.meas tran lup_on_t3 when v(up_p0)={p_on} fall=1 td={tb+2.4u}
.meas tran lgap_track param='min(min(lsmpn_on_a, lsmpp_on_a) - lup_off_a, min(lsmpn_on_b, lsmpp_on_b) - ldn_off_b)'
.meas tran lgap_trial param='min(min(lup_on_t1 - ldn_off_t1, lup_on_t3 - ldn_off_t3), ldn_on_t2 - lup_off_t2)'

* gaps after tracking: both TG devices off before the first trial grounds the bottoms
.meas tran smpn_end when v(smp_n7)={n_on} fall=1 td={ta+0.9u}
.meas tran smpp_end when v(smp_p7)={p_on} rise=1 td={ta+0.9u}
.meas tran dn_on_first when v(dn_n7)={n_on} rise=1 td={ta+1.4u}
.meas tran lsmpn_end when v(smp_n0)={n_on} fall=1 td={ta+0.9u}
.meas tran lsmpp_end when v(smp_p0)={p_on} rise=1 td={ta+0.9u}
.meas tran ldn_on_first when v(dn_n0)={n_on} rise=1 td={ta+1.4u}
.meas tran gap_sample_end param='min(dn_on_first - max(smpn_end, smpp_end), ldn_on_first - max(lsmpn_end, lsmpp_end))'

.meas tran gap_ns param='1e9 * min(min(min(gap_track_vref, gap_track_gnd), min(gap_to_vref, gap_to_gnd)), min(min(lgap_track, lgap_trial), gap_sample_end))'

* every gap again in C and D, with fast edges
.meas tran f_up_off_a when v(up_p7)={p_on} rise=1 td={tc-0.1u}
.meas tran f_smpn_on_a when v(smp_n7)={n_on} rise=1 td={tc-0.1u}
.meas tran f_smpp_on_a when v(smp_p7)={p_on} fall=1 td={tc-0.1u}
.meas tran f_dn_off_b when v(dn_n7)={n_on} fall=1 td={td-0.1u}
.meas tran f_smpn_on_b when v(smp_n7)={n_on} rise=1 td={td-0.1u}
.meas tran f_smpp_on_b when v(smp_p7)={p_on} fall=1 td={td-0.1u}
.meas tran f_dn_off_t1 when v(dn_n7)={n_on} fall=1 td={tc+2.4u}
.meas tran f_up_on_t1 when v(up_p7)={p_on} fall=1 td={tc+2.4u}
.meas tran f_up_off_t2 when v(up_p7)={p_on} rise=1 td={tc+3.4u}
.meas tran f_dn_on_t2 when v(dn_n7)={n_on} rise=1 td={tc+3.4u}
.meas tran f_dn_off_t3 when v(dn_n7)={n_on} fall=1 td={td+2.4u}
.meas tran f_up_on_t3 when v(up_p7)={p_on} fall=1 td={td+2.4u}
.meas tran f_lup_off_a when v(up_p0)={p_on} rise=1 td={tc-0.1u}
.meas tran f_lsmpn_on_a when v(smp_n0)={n_on} rise=1 td={tc-0.1u}
.meas tran f_lsmpp_on_a when v(smp_p0)={p_on} fall=1 td={tc-0.1u}
.meas tran f_ldn_off_b when v(dn_n0)={n_on} fall=1 td={td-0.1u}
.meas tran f_lsmpn_on_b when v(smp_n0)={n_on} rise=1 td={td-0.1u}
.meas tran f_lsmpp_on_b when v(smp_p0)={p_on} fall=1 td={td-0.1u}
.meas tran f_ldn_off_t1 when v(dn_n0)={n_on} fall=1 td={tc+2.4u}
.meas tran f_lup_on_t1 when v(up_p0)={p_on} fall=1 td={tc+2.4u}
.meas tran f_lup_off_t2 when v(up_p0)={p_on} rise=1 td={tc+3.4u}
.meas tran f_ldn_on_t2 when v(dn_n0)={n_on} rise=1 td={tc+3.4u}
.meas tran f_ldn_off_t3 when v(dn_n0)={n_on} fall=1 td={td+2.4u}
.meas tran f_lup_on_t3 when v(up_p0)={p_on} fall=1 td={td+2.4u}
.meas tran f_smpn_end when v(smp_n7)={n_on} fall=1 td={tc+0.9u}
.meas tran f_smpp_end when v(smp_p7)={p_on} rise=1 td={tc+0.9u}
.meas tran f_dn_on_first when v(dn_n7)={n_on} rise=1 td={tc+1.4u}
.meas tran f_lsmpn_end when v(smp_n0)={n_on} fall=1 td={tc+0.9u}
.meas tran f_lsmpp_end when v(smp_p0)={p_on} rise=1 td={tc+0.9u}
.meas tran f_ldn_on_first when v(dn_n0)={n_on} rise=1 td={tc+1.4u}
.meas tran f_gap_track param='min(min(f_smpn_on_a, f_smpp_on_a) - f_up_off_a, min(f_smpn_on_b, f_smpp_on_b) - f_dn_off_b)'
.meas tran f_gap_trial param='min(min(f_up_on_t1 - f_dn_off_t1, f_up_on_t3 - f_dn_off_t3), f_dn_on_t2 - f_up_off_t2)'
.meas tran f_lgap_track param='min(min(f_lsmpn_on_a, f_lsmpp_on_a) - f_lup_off_a, min(f_lsmpn_on_b, f_lsmpp_on_b) - f_ldn_off_b)'
.meas tran f_lgap_trial param='min(min(f_lup_on_t1 - f_ldn_off_t1, f_lup_on_t3 - f_ldn_off_t3), f_ldn_on_t2 - f_lup_off_t2)'
.meas tran f_gap_sample_end param='min(f_dn_on_first - max(f_smpn_end, f_smpp_end), f_ldn_on_first - max(f_lsmpn_end, f_lsmpp_end))'
.meas tran gap_fast_ns param='1e9 * min(min(min(f_gap_track, f_gap_trial), min(f_lgap_track, f_lgap_trial)), f_gap_sample_end)'

* The sampling TGs must open after the reset switch: both are timed at half supply from the logic's fall.
.meas tran smp_fall when v(smp)={vddd/2} fall=1 td={ta+0.9u}
.meas tran smpn_off when v(smp_n7)={vdd/2} fall=1 td={ta+0.9u}
.meas tran smpp_off when v(smp_p7)={vdd/2} rise=1 td={ta+0.9u}
.meas tran lsmpn_off when v(smp_n0)={vdd/2} fall=1 td={ta+0.9u}
.meas tran lsmpp_off when v(smp_p0)={vdd/2} rise=1 td={ta+0.9u}
.meas tran rst_fall when v(rst)={vddd/2} fall=1 td={ta+0.9u}
.meas tran rstn_off when v(xcdac.xrst.gate_n)={vdd/2} fall=1 td={ta+0.9u}
.meas tran rstp_off when v(xcdac.xrst.gate_p)={vdd/2} rise=1 td={ta+0.9u}
.meas tran smp_delay_ns param='1e9 * (min(min(smpn_off, smpp_off), min(lsmpn_off, lsmpp_off)) - smp_fall)'
.meas tran rst_delay_ns param='1e9 * (max(rstn_off, rstp_off) - rst_fall)'
.meas tran smp_after_rst_ns param='smp_delay_ns - rst_delay_ns'

* interlock: up and dn both high, entered from vref (first) and from gnd (second)
.meas tran lock_up7_a min v(up_p7) from={tl+50n} to={tl+0.5u}
.meas tran lock_dn7_a max v(dn_n7) from={tl+50n} to={tl+0.5u}
.meas tran lock_up0_a min v(up_p0) from={tl+50n} to={tl+0.5u}
.meas tran lock_dn0_a max v(dn_n0) from={tl+50n} to={tl+0.5u}
.meas tran lock_up7_b min v(up_p7) from={tl+1u+50n} to={tl+1.5u}
.meas tran lock_dn7_b max v(dn_n7) from={tl+1u+50n} to={tl+1.5u}
.meas tran lock_up0_b min v(up_p0) from={tl+1u+50n} to={tl+1.5u}
.meas tran lock_dn0_b max v(dn_n0) from={tl+1u+50n} to={tl+1.5u}
.meas tran both_open_margin_v param='min(min(min(lock_up7_a, lock_up0_a), min(lock_up7_b, lock_up0_b)) - p_on,
+ n_on - max(max(lock_dn7_a, lock_dn0_a), max(lock_dn7_b, lock_dn0_b)))'

* settling of A's trial with 1 kohm on vref: top 0.5 us after the logic edge against its final value
.meas tran top_at_half find v(top) at={ta+3u}
.meas tran top_final find v(top) at={ta+3.45u}
.meas tran settle_mv param='1e3 * abs(top_at_half - top_final)'

.csparam supply={vdd}
.csparam half={vdd/2}
.csparam fall_a={ta+1u-10n}
.csparam fall_c={tc+1u-10n}

.control
set noaskquit
run

* The sampling gates must hold still until the reset switch has opened: the first 10 mV that any
* of them moves after the logic's fall, against the later of the reset gates' crossings, in A
* (smp_quiet_ns) and in C with fast edges (smp_quiet_fast_ns).
foreach frame 1 2
  if $frame eq 1
    let start = fall_a
  else
    let start = fall_c
  end
  meas tran open_n when v(xcdac.xrst.gate_n)=$&half fall=1 td=$&start
  meas tran open_p when v(xcdac.xrst.gate_p)=$&half rise=1 td=$&start
  let open = open_n
  if open_p gt open_n
    let open = open_p
  end
  let quiet_$frame = 1e3
  foreach gate smp_n7 smp_p7 smp_n0 smp_p0
    meas tran rest find v($gate) at=$&start
    let moved = abs(v($gate) - rest)
    meas tran move when moved=0.01 rise=1 td=$&start
    let quiet = 1e9 * (move - open)
    if quiet lt quiet_$frame
      let quiet_$frame = quiet
    end
  end
end
echo smp_quiet_ns = $&quiet_1
echo smp_quiet_fast_ns = $&quiet_2

* device margins of both drivers over the whole run
let margin_worst = 10
.include ../build/margins_driver.spice
if margin_worst ge 10
  echo Error: no margin line was evaluated
  quit 1
end
echo margin_v = $&margin_worst
echo least margin at $margin_device

* excursions of every output beyond the rails
let overshoot_mv = -1e3
let undershoot_mv = -1e3
foreach net tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 tg_n0 tg_p0 smp_n0 smp_p0 up_p0 dn_n0
  let above = 1e3 * (vecmax(v($net)) - supply)
  let below = -1e3 * vecmin(v($net))
  echo $net reaches $&above mV above vdda and $&below mV below gnd
  if above gt overshoot_mv
    let overshoot_mv = above
  end
  if below gt undershoot_mv
    let undershoot_mv = below
  end
end
echo overshoot_mv = $&overshoot_mv
echo undershoot_mv = $&undershoot_mv
rusage time
quit 0
.endc

.end
