comparator threshold search
* ==========================================================================
* comparator.sp        threshold search of both sub-ADC comparators
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and ladder references
* --------------------------------------------------------------------------

vsup      vdd      0        {vdd}
vtop      lad_src  0        1.15
rtop      lad_src  lad_top  25
vbot      bot_src  0        0.65
rbot      bot_src  lad_bot  25

* --------------------------------------------------------------------------
* Differential input and clock
* --------------------------------------------------------------------------

vinp      inp_src  0        0.9
vinn      inn_src  0        0.9
rinp      inp_src  vinp     100
rinn      inn_src  vinn     100

* evaluate from 22.2 ns, reset from the start of each period
vclk      clk_src  0        pulse(0 {vdd} 22.15n 100p 100p 27.7n 50n)
rclk      clk_src  clk      50

* --------------------------------------------------------------------------
* Ladder and comparators
* --------------------------------------------------------------------------

xlad      lad_top  lad_bot  thi  tlo  0  ladder
xhigh     vdd 0 clk vinp vinn thi tlo q_hi q_hi_b done_hi comparator
xlow      vdd 0 clk vinn vinp thi tlo q_lo q_lo_b done_lo comparator

* kit inverters as output loads
xl_qh     q_hi     0 0 vdd vdd nq_hi     sky130_fd_sc_hd__inv_1
xl_qhb    q_hi_b   0 0 vdd vdd nq_hi_b   sky130_fd_sc_hd__inv_1
xl_dh     done_hi  0 0 vdd vdd ndone_hi  sky130_fd_sc_hd__inv_1
xl_ql     q_lo     0 0 vdd vdd nq_lo     sky130_fd_sc_hd__inv_1
xl_qlb    q_lo_b   0 0 vdd vdd nq_lo_b   sky130_fd_sc_hd__inv_1
xl_dl     done_lo  0 0 vdd vdd ndone_lo  sky130_fd_sc_hd__inv_1

.control
save vtop#branch v(vdd) v(clk) v(q_hi) v(q_lo) v(done_hi) v(done_lo) v(xhigh.outb) v(xlow.outb)

* ladder current
op
let ladder_ua = -i(vtop) * 1e6
print ladder_ua
destroy all

* --------------------------------------------------------------------------
* Bisection of each threshold
* --------------------------------------------------------------------------

* Each step runs up to 5.8 ns into the first evaluation and reads q there,
* so that an input close to the threshold has time to resolve.

* high comparator, window +61 to +189 mV
let lo = 61
let hi = 189
let step = 0
while step < 9
  let mid = (lo + hi) / 2
  let vd_p = 0.9 + mid * 0.5e-3
  let vd_n = 0.9 - mid * 0.5e-3
  alter vinp dc = $&vd_p
  alter vinn dc = $&vd_n
  tran 20p 28n
  meas tran q_end find v(q_hi) at=28n
  meas tran v_sup find v(vdd) at=28n
  if q_end > v_sup / 2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let thr_high = (lo + hi) / 2
let threshold_error_high_mv = thr_high - 125
print threshold_error_high_mv

* low comparator, window -189 to -61 mV
let lo = -189
let hi = -61
let step = 0
while step < 9
  let mid = (lo + hi) / 2
  let vd_p = 0.9 + mid * 0.5e-3
  let vd_n = 0.9 - mid * 0.5e-3
  alter vinp dc = $&vd_p
  alter vinn dc = $&vd_n
  tran 20p 28n
  meas tran q_end find v(q_lo) at=28n
  meas tran v_sup find v(vdd) at=28n
  if q_end > v_sup / 2
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let step = step + 1
end
let thr_low = (lo + hi) / 2
let threshold_error_low_mv = thr_low + 125
print threshold_error_low_mv

* --------------------------------------------------------------------------
* Decision time at 2 mV overdrive
* --------------------------------------------------------------------------

let vd_p = 0.9 + (thr_high + 2) * 0.5e-3
let vd_n = 0.9 - (thr_high + 2) * 0.5e-3
alter vinp dc = $&vd_p
alter vinn dc = $&vd_n
tran 10p 28n
meas tran v_half find v(vdd) at=1n
let v_half = v_half / 2
set v_half = $&v_half
meas tran t_high trig v(clk) val=$v_half rise=1 targ v(done_hi) val=$v_half rise=1
meas tran winner_high_min_v min v(xhigh.outb) from=22.2n to=28n
set t_high = $&t_high
set winner_high = $&winner_high_min_v
destroy all

let vd_p = 0.9 + (thr_low - 2) * 0.5e-3
let vd_n = 0.9 - (thr_low - 2) * 0.5e-3
alter vinp dc = $&vd_p
alter vinn dc = $&vd_n
tran 10p 28n
meas tran t_low trig v(clk) val=$v_half rise=1 targ v(done_lo) val=$v_half rise=1
meas tran winner_low_min_v min v(xlow.outb) from=22.2n to=28n

let decision_ns = ($t_high + t_low + abs($t_high - t_low)) / 2 * 1e9
print decision_ns
let winner_high_min_v = $winner_high
print winner_high_min_v winner_low_min_v
.endc

.end
