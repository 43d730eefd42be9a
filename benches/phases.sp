phase order of the mapped logic on transistors
* ==========================================================================
* phases.sp        phase lead, gaps and codes of mdac_logic
* ==========================================================================

* --------------------------------------------------------------------------
* Supply, phases and reset
* --------------------------------------------------------------------------

vdd     vdd     0   {vdd}
vss     vss     0   0

vph1    ph1_src 0   pulse(0 {vdd} 0   100p 100p 21.9n 50n)
vph2    ph2_src 0   pulse(0 {vdd} 25n 100p 100p 23.9n 50n)
rph1    ph1_src ph1_in 50
rph2    ph2_src ph2_in 50

vrst    rst_n   0   pwl(0 0 50n 0 50.1n {vdd})

* --------------------------------------------------------------------------
* Comparator stand-ins
* --------------------------------------------------------------------------

* Decisions 1 ns after ph1_in falls, q one edge behind done, done cleared
* when comp_clk falls. Periods after reset give D = +1, 0, -1, then a late
* high decision after the deadline that must leave D = 0.
vdone_hi done_hi 0 pwl(0 0
+ 23n 0 23.1n {vdd} 50.3n {vdd} 50.4n 0
+ 73n 0 73.1n {vdd} 100.3n {vdd} 100.4n 0
+ 123n 0 123.1n {vdd} 150.3n {vdd} 150.4n 0
+ 173n 0 173.1n {vdd} 200.3n {vdd} 200.4n 0
+ 225.5n 0 225.6n {vdd} 250.3n {vdd} 250.4n 0)
vdone_lo done_lo 0 pwl(0 0
+ 23n 0 23.1n {vdd} 50.3n {vdd} 50.4n 0
+ 73n 0 73.1n {vdd} 100.3n {vdd} 100.4n 0
+ 123n 0 123.1n {vdd} 150.3n {vdd} 150.4n 0
+ 173n 0 173.1n {vdd} 200.3n {vdd} 200.4n 0
+ 223n 0 223.1n {vdd} 250.3n {vdd} 250.4n 0)
vq_hi   q_hi    0   pwl(0 0 23.1n 0 23.2n {vdd} 123.1n {vdd} 123.2n 0 225.6n 0 225.7n {vdd})
vq_lo   q_lo    0   pwl(0 0 173.1n 0 173.2n {vdd} 223.1n {vdd} 223.2n 0)

* --------------------------------------------------------------------------
* Device under test and loads
* --------------------------------------------------------------------------

xdut vdd vss ph1_in ph2_in rst_n q_hi done_hi q_lo done_lo ph1 ph1_b ph1e
+ ph1e_b ph2 ph2_b comp_clk dp dp_b dz dz_b dm dm_b d1 d0 rst rst_b mdac_logic

* ph1e drives the bootstrapped top-plate switches, whose gates are the
* sampling edges. vcmi comes from the bias cell, as in the stage.
xbias   vdd vss ib vcmi vss bias
xib     ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm_src vcm_s 0 0.9
rvcm    vcm_s vcm 25

.subckt top_switch_load on on_b vcm vcmi top_p top_n vdd vss
xswitch vdd vss on_b vcm vcmi top_p top_n top_switch
cgate   xswitch.gate vss 3f
cplate_p top_p vss 0.5p
cplate_n top_n vss 0.5p
.ends top_switch_load

* Next stage's logic on swapped phases, comparator inputs low
xnext vdd vss ph2_in ph1_in rst_n vss vss vss vss next_ph1 next_ph1_b next_ph1e
+ next_ph1e_b next_ph2 next_ph2_b next_comp_clk next_dp next_dp_b next_dz next_dz_b
+ next_dm next_dm_b next_d1 next_d0 next_rst next_rst_b mdac_logic

xnext_top next_ph1e next_ph1e_b vcm vcmi next_tp next_tn vdd vss top_switch_load
cnext_ph1    next_ph1    0 50f
cnext_ph1_b  next_ph1_b  0 50f

cph1      ph1      0 50f
cph1_b    ph1_b    0 50f
xtop ph1e ph1e_b vcm vcmi tp tn vdd vss top_switch_load
cph2      ph2      0 50f
cph2_b    ph2_b    0 50f
ccomp_clk comp_clk 0 50f
cdp       dp       0 50f
cdp_b     dp_b     0 50f
cdz       dz       0 50f
cdz_b     dz_b     0 50f
cdm       dm       0 50f
cdm_b     dm_b     0 50f
cd1       d1       0 50f
cd0       d0       0 50f
crst      rst      0 50f
crst_b    rst_b    0 50f

* --------------------------------------------------------------------------
* Run and checks
* --------------------------------------------------------------------------

* Gaps are taken at 10 % of vdd on both edges, so each switch is nearly off
* before the next one starts to turn on. The ph1e-to-ph1 interval, and the
* lead of the next stage's ph1e fall over the ph2 fall, are taken at 50 %
* of vdd, with ph1e read at the boosted top-plate gates.
.control
save vdd ph1 ph1e ph2 comp_clk dp dz dm d1 d0 next_ph1e xtop.xswitch.gate xnext_top.xswitch.gate
tran 20p 250n

let vdd_level = v(vdd)[0]
let low = 0.1 * vdd_level
let mid = 0.5 * vdd_level

* Expected code for periods 0 (reset) to 4
compose want_d1 values 0 1 0 0 0
compose want_d0 values 1 0 1 0 1
compose want_dp values 0 1 0 0 0
compose want_dz values 1 0 1 0 1
compose want_dm values 0 0 0 1 0
compose want_cc values 0 1 1 1 1

let lead_min = 1
let next_lead_min = 1
let gap_ph1_ph2_min = 1
let gap_ph2_ph1e_min = 1
let select_idle_max = 0
let logic_errors = 0

foreach period 0 1 2 3 4
  let k = $period
  let start = 50e-9 * k

  meas tran ph1e_fall when v(xtop.xswitch.gate)=$&mid fall=$&k+1
  meas tran ph1_fall  when v(ph1)=$&mid  fall=$&k+1
  let lead = ph1_fall - ph1e_fall
  if lead < lead_min
    let lead_min = lead
  end

  meas tran ph1_off when v(ph1)=$&low fall=$&k+1
  meas tran ph2_on  when v(ph2)=$&low rise=$&k+1
  let gap = ph2_on - ph1_off
  if gap < gap_ph1_ph2_min
    let gap_ph1_ph2_min = gap
  end

  if k < 4
    meas tran ph2_off when v(ph2)=$&low fall=$&k+1
    meas tran ph1e_on when v(xtop.xswitch.gate)=$&low rise=$&k+2
    let gap = ph1e_on - ph2_off
    if gap < gap_ph2_ph1e_min
      let gap_ph2_ph1e_min = gap
    end

    meas tran ph2_mid_fall when v(ph2)=$&mid fall=$&k+1
    meas tran next_ph1e_fall when v(xnext_top.xswitch.gate)=$&mid fall=$&k+1
    let lead = ph2_mid_fall - next_ph1e_fall
    if lead < next_lead_min
      let next_lead_min = lead
    end
  end

* ph2 and the selects now fall about 1 ns after the bench ph2, past the
* period boundary, so the idle window opens 2 ns into the period.
  let idle_start = start + 2e-9
  let idle_end = start + 24.5e-9
  meas tran dp_idle max v(dp) from=$&idle_start to=$&idle_end
  meas tran dz_idle max v(dz) from=$&idle_start to=$&idle_end
  meas tran dm_idle max v(dm) from=$&idle_start to=$&idle_end
  let select_idle_max = max(select_idle_max, max(dp_idle, max(dz_idle, dm_idle)))

  let sample = start + 48.8e-9
  let clock_sample = start + 30e-9
  meas tran d1_{$period} find v(d1) at=$&sample
  meas tran d0_{$period} find v(d0) at=$&sample
  meas tran dp_{$period} find v(dp) at=$&sample
  meas tran dz_{$period} find v(dz) at=$&sample
  meas tran dm_{$period} find v(dm) at=$&sample
  meas tran comp_clk_{$period} find v(comp_clk) at=$&clock_sample
  print d1_{$period} d0_{$period} dp_{$period} dz_{$period} dm_{$period} comp_clk_{$period}

  let logic_errors = logic_errors + ((d1_{$period} gt mid) ne want_d1[k])
  let logic_errors = logic_errors + ((d0_{$period} gt mid) ne want_d0[k])
  let logic_errors = logic_errors + ((dp_{$period} gt mid) ne want_dp[k])
  let logic_errors = logic_errors + ((dz_{$period} gt mid) ne want_dz[k])
  let logic_errors = logic_errors + ((dm_{$period} gt mid) ne want_dm[k])
  let logic_errors = logic_errors + ((comp_clk_{$period} gt mid) ne want_cc[k])
end

let ph1e_lead_ns = lead_min * 1e9
let phase_gap_ns = min(gap_ph1_ph2_min, gap_ph2_ph1e_min) * 1e9
let next_lead_ns = next_lead_min * 1e9
let select_idle_v = select_idle_max
print ph1e_lead_ns phase_gap_ns next_lead_ns select_idle_v logic_errors
.endc

.end
