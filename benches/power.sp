* Torbit power bench: analog power in 8-bit and in 3-bit mode over whole cycles of one input list

.include ../spice/core.spice
.include ../spice/torbit.spice
.include $ROOT/build/power_stimulus.spice

* defaults for a run by hand; the corner's own come after
.param vddd=1.8 vcm=0.9 vref=0.9

.include $ROOT/benches/torbit_harness.spice

.tran 100n {stimulus_end}

* Windows of four whole frames (one cycle of the list), from a quiet point 0.75 us before k0.
.param p8_from={frame_k0_2-0.75u} p8_to={frame_k0_6-0.75u}
.param p3_from={frame_k0_8-0.75u} p3_to={frame_k0_11+9.25u}

* source currents flow into the + node, so a source that delivers power reads negative
.meas tran i8_vdda avg i(Vdda) from={p8_from} to={p8_to}
.meas tran i8_vref avg i(Vref) from={p8_from} to={p8_to}
.meas tran i8_vcm avg i(Vcm) from={p8_from} to={p8_to}
.meas tran i3_vdda avg i(Vdda) from={p3_from} to={p3_to}
.meas tran i3_vref avg i(Vref) from={p3_from} to={p3_to}
.meas tran i3_vcm avg i(Vcm) from={p3_from} to={p3_to}

.meas tran p8_vdda_uw param='-1e6 * vdd * i8_vdda'
.meas tran p8_vref_uw param='-1e6 * vref * i8_vref'
.meas tran p8_vcm_uw param='-1e6 * vcm * i8_vcm'
.meas tran p3_vdda_uw param='-1e6 * vdd * i3_vdda'
.meas tran p3_vref_uw param='-1e6 * vref * i3_vref'
.meas tran p3_vcm_uw param='-1e6 * vcm * i3_vcm'
.meas tran p8_uw param='p8_vdda_uw + p8_vref_uw + p8_vcm_uw'
.meas tran p3_uw param='p3_vdda_uw + p3_vref_uw + p3_vcm_uw'
.meas tran ratio_pct param='100 * p3_uw / p8_uw'

* Shares of vdda: each slice driver, the comparator, and the rest (the reset switch's buffer and
* the junction currents). ngspice can probe a terminal of a top-level instance only, so a share is
* the channel current of every PMOS whose source is on vdda. The kit reports [id] as a magnitude,
* so each is signed by its own source-drain voltage. Device names follow xschem/drv.sch and
* xschem/cmp.sch and must be kept in step with them.
.csparam p8_from={p8_from} p8_to={p8_to} p3_from={p3_from} p3_to={p3_to} supply={vdd}

.control
save all
foreach k 0 1 2 3 4 5 6 7 8
  save @m.xdut.xcore.xdrv{$k}.xmt1p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xdrv{$k}.xmt2p.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xcore.xdrv{$k}.xmup.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xdrv{$k}.xmdbp.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xcore.xdrv{$k}.xmds.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xdrv{$k}.xmspp.msky130_fd_pr__pfet_g5v0d10v5[id]
  save @m.xdut.xcore.xdrv{$k}.xmsnp.msky130_fd_pr__pfet_g5v0d10v5[id]
end
save @m.xdut.xcore.xcmp.xm8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xcmp.xm9.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xcore.xcmp.xm10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcmp.xm11.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xcmp.xm16.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcmp.xm18.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xcmp.xm26.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcmp.xm30.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xcmp.xm34.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcmp.xm36.msky130_fd_pr__pfet_01v8[id]
run

* Each share is the mean over the same whole frames as the totals above. A device that is missing
* leaves its share empty, because every vector is removed before the next one is formed.
define sgn_sd(x) x / (abs(x) + 1e-9)
let uw = 1e6 * supply
meas tran all8 avg i(Vdda) from=$&p8_from to=$&p8_to
meas tran all3 avg i(Vdda) from=$&p3_from to=$&p3_to
let rest8 = -all8 * uw
let rest3 = -all3 * uw

* slice drivers
foreach k 0 1 2 3 4 5 6 7 8
  let t1 = @m.xdut.xcore.xdrv{$k}.xmt1p.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.tg_p{$k}))
  let t2 = @m.xdut.xcore.xdrv{$k}.xmt2p.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.tg_n{$k}))
  let t3 = @m.xdut.xcore.xdrv{$k}.xmup.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.up_p{$k}))
  let t4 = @m.xdut.xcore.xdrv{$k}.xmdbp.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.xdrv{$k}.dn_b))
  let t5 = @m.xdut.xcore.xdrv{$k}.xmds.msky130_fd_pr__pfet_g5v0d10v5[id] * sgn_sd(v(vdda) - v(xdut.xcore.xdrv{$k}.dn_mid))
  let t6 = @m.xdut.xcore.xdrv{$k}.xmspp.msky130_fd_pr__pfet_g5v0d10v5[id] * sgn_sd(v(vdda) - v(xdut.xcore.smp_p{$k}))
  let t7 = @m.xdut.xcore.xdrv{$k}.xmsnp.msky130_fd_pr__pfet_g5v0d10v5[id] * sgn_sd(v(vdda) - v(xdut.xcore.smp_n{$k}))
  let i_share = t1 + t2 + t3 + t4 + t5 + t6 + t7
  meas tran share8 avg i_share from=$&p8_from to=$&p8_to
  meas tran share3 avg i_share from=$&p3_from to=$&p3_to
  let p8_share = share8 * uw
  let p3_share = share3 * uw
  let rest8 = rest8 - p8_share
  let rest3 = rest3 - p3_share
  echo "p8_slice{$k}_uw = $&p8_share"
  echo "slice_uw = $&p8_share"
  echo "p3_slice{$k}_uw = $&p3_share"
  unlet t1 t2 t3 t4 t5 t6 t7 i_share share8 share3 p8_share p3_share
end

* comparator
let t1 = @m.xdut.xcore.xcmp.xm8.msky130_fd_pr__pfet_01v8_lvt[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.out_p))
let t2 = @m.xdut.xcore.xcmp.xm10.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.out_p))
let t3 = @m.xdut.xcore.xcmp.xm9.msky130_fd_pr__pfet_01v8_lvt[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.out_n))
let t4 = @m.xdut.xcore.xcmp.xm11.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.out_n))
let t5 = @m.xdut.xcore.xcmp.xm16.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.clk_b))
let t6 = @m.xdut.xcore.xcmp.xm18.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.clk_buf))
let t7 = @m.xdut.xcore.xcmp.xm26.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.nor_cut_mid))
let t8 = @m.xdut.xcore.xcmp.xm30.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.nor_q_mid))
let t9 = @m.xdut.xcore.xcmp.xm34.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.xcore.xcmp.nor_qb_mid))
let t10 = @m.xdut.xcore.xcmp.xm36.msky130_fd_pr__pfet_01v8[id] * sgn_sd(v(vdda) - v(xdut.q))
let i_share = t1 + t2 + t3 + t4 + t5 + t6 + t7 + t8 + t9 + t10
meas tran share8 avg i_share from=$&p8_from to=$&p8_to
meas tran share3 avg i_share from=$&p3_from to=$&p3_to
let p8_share = share8 * uw
let p3_share = share3 * uw
let rest8 = rest8 - p8_share
let rest3 = rest3 - p3_share
echo "p8_cmp_uw = $&p8_share"
echo "p3_cmp_uw = $&p3_share"
echo "p8_rest_uw = $&rest8"
echo "p3_rest_uw = $&rest3"

* One run is all: a batch deck with a control section would otherwise be run again.
rusage time
quit
.endc

.end
