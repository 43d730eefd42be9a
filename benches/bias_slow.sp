bias start-up, currents and power in the slow mode
* ==========================================================================
* bias_slow.sp        bias cell with slow asserted
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and bias cells
* --------------------------------------------------------------------------

* slow follows each supply, as a tie-off to vdd would
vstep  vdd_step  0  pwl(0 0 100n {vdd})
vramp  vdd_ramp  0  pwl(0 0 5u {vdd})

xstep  vdd_step  0  ib_step  vcmi_step  vdd_step  bias
xramp  vdd_ramp  0  ib_ramp  vcmi_ramp  vdd_ramp  bias

* fast mode first, slow asserted once the supply is up
vchg   vdd_chg   0  pwl(0 0 100n {vdd})
vmode  slow_chg  0  pwl(0 0 20u 0 20.1u {vdd})

xchg   vdd_chg   0  ib_chg   vcmi_chg   slow_chg  bias

* probe cell on a steady supply, for the strength of the start-up sink
vprobe vdd_probe 0  {vdd}
iprobe vdd_probe xprobe.st  dc 0

xprobe vdd_probe 0  ib_probe vcmi_probe vdd_probe bias

* --------------------------------------------------------------------------
* Loads: ota reference diode and top-plate switches on vcmi
* --------------------------------------------------------------------------

vsense_step ib_step ibd_step 0
vsense_ramp ib_ramp ibd_ramp 0
vsense_chg  ib_chg  ibd_chg  0
vsense_prb  ib_probe ibd_probe 0
xload_step ibd_step ibd_step 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ramp ibd_ramp ibd_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_chg  ibd_chg  ibd_chg  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_prb  ibd_probe ibd_probe 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload_step vcmi_step 0 0.6p
cload_ramp vcmi_ramp 0 0.6p
cload_chg  vcmi_chg  0 0.6p

* --------------------------------------------------------------------------
* Transient
* --------------------------------------------------------------------------

* Gear integration: with trapezoidal steps the diode current rings by a
* factor of five from step to step at 65 nA and spoils the final values.
.option method=gear
.tran 100n 160u 0 10n

.save i(vsense_step) i(vsense_ramp) i(vsense_chg) i(vstep) i(vramp)
.save v(vcmi_step) v(vcmi_ramp) v(vcmi_chg) v(xstep.st) v(xramp.st)
.save v(xstep.rvs) v(xstep.bt) v(vdd_step)
.save @r.xstep.xr1.rbody[i] @r.xramp.xr1.rbody[i]
.save @m.xstep.xmsp.msky130_fd_pr__pfet_01v8[id] @m.xramp.xmsp.msky130_fd_pr__pfet_01v8[id]
.save v(xprobe.st) @m.xprobe.xmsp.msky130_fd_pr__pfet_01v8[id]

.control
* ------------------------------------------------------------------------
* Strength of the start-up sink
* ------------------------------------------------------------------------

* Once st is low the sink sits in triode and carries only the pull-up
* current. Its strength is read on the probe cell instead: current pushed
* into st until st reaches 0.15 V, where the sink has saturated and MST is
* still off, plus the pull-up there. A higher st only adds drain current.
dc iprobe 0 100u 0.5u
meas dc i_push when v(xprobe.st)=0.15 rise=1
meas dc i_pull find @m.xprobe.xmsp.msky130_fd_pr__pfet_01v8[id] at=i_push
let sink_na = 1e9 * (i_push + abs(i_pull))

* ------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------

run

* ------------------------------------------------------------------------
* Final values, averaged from 150 to 160 us
* ------------------------------------------------------------------------

meas tran ib_step_end  avg i(vsense_step) from=150u to=160u
meas tran ib_ramp_end  avg i(vsense_ramp) from=150u to=160u
meas tran ir_step_end  avg @r.xstep.xr1.rbody[i] from=150u to=160u
meas tran ir_ramp_end  avg @r.xramp.xr1.rbody[i] from=150u to=160u
meas tran ipu_step_end avg @m.xstep.xmsp.msky130_fd_pr__pfet_01v8[id] from=150u to=160u
meas tran ipu_ramp_end avg @m.xramp.xmsp.msky130_fd_pr__pfet_01v8[id] from=150u to=160u
meas tran idd_step_end avg i(vstep) from=150u to=160u
meas tran vdd_step_end avg v(vdd_step) from=150u to=160u
meas tran vc_step_end  avg v(vcmi_step) from=150u to=160u
meas tran vc_ramp_end  avg v(vcmi_ramp) from=150u to=160u
meas tran vc_chg_end   avg v(vcmi_chg) from=150u to=160u
meas tran st_step_end  avg v(xstep.st) from=150u to=160u
meas tran st_ramp_end  avg v(xramp.st) from=150u to=160u
meas tran tail_end     avg v(xstep.rvs) from=150u to=160u
meas tran bt_end       avg v(xstep.bt) from=150u to=160u

* ------------------------------------------------------------------------
* Start-up: last time ib_ota or vcmi is 5% off its final value
* ------------------------------------------------------------------------

let e_ib_step = abs(i(vsense_step) / ib_step_end - 1)
let e_ib_ramp = abs(i(vsense_ramp) / ib_ramp_end - 1)
let e_vc_step = abs(v(vcmi_step) / vc_step_end - 1)
let e_vc_ramp = abs(v(vcmi_ramp) / vc_ramp_end - 1)
meas tran t_ib_step when e_ib_step=0.05 fall=last
meas tran t_ib_ramp when e_ib_ramp=0.05 fall=last
meas tran t_vc_step when e_vc_step=0.05 fall=last
meas tran t_vc_ramp when e_vc_ramp=0.05 fall=last

* the operating point's sink current, beside the transient's vectors
let sink_na = dc1.sink_na
let st_step_mv = 1000 * st_step_end
let st_ramp_mv = 1000 * st_ramp_end
print st_step_mv st_ramp_mv

* ------------------------------------------------------------------------
* vcmi, its replica's tail level and the cell's supply
* ------------------------------------------------------------------------

let vcmi = vc_step_end
let replica_tail = tail_end
let buffer_tail = bt_end
let supply_na = -1e9 * idd_step_end
let power_uw = supply_na * 1e-3 * vdd_step_end
print vcmi replica_tail buffer_tail supply_na power_uw

* ------------------------------------------------------------------------
* Mode change: vcmi within 5 mV of its slow value after slow rises
* ------------------------------------------------------------------------

let e_chg = abs(v(vcmi_chg) - vc_chg_end)
meas tran t_chg when e_chg=5m fall=last
let mode_change_us = (t_chg - 20u) * 1e6
print mode_change_us
.endc

* ------------------------------------------------------------------------
* Start-up, sink ratio and reference current, worse of step and ramp
* ------------------------------------------------------------------------

.include bias_slow_judge.sp

.end
