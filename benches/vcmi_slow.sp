vcmi buffer loop in the slow mode, phase margin and unity-gain frequency
* ==========================================================================
* vcmi_slow.sp        vcmi buffer stability with slow asserted
* ==========================================================================

.param vcm=0.9

* --------------------------------------------------------------------------
* Supply, bias cell and ota reference diode
* --------------------------------------------------------------------------

vdd    vdd  0  {vdd}
vcm    vcm  0  {vcm}

xdut   vdd  0  ib_ota  vcmi  vdd  bias
vsense ib_ota ib_d 0
xref   ib_d ib_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --------------------------------------------------------------------------
* Top-plate load in phase 1
* --------------------------------------------------------------------------

* Both top-plate switches and the equalizer are on. Each summing node
* carries Cs and Cf, the ota gate and its wire, with the bottom plates
* on the input source through the sampling switch.
xtp    sump vdd vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn    sumn vdd vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xeq    sump vdd sumn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsp   sump bp   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcfp   sump bp   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsn   sumn bn   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcfn   sumn bn   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
cgp    sump 0    65f
cgn    sumn 0    65f
rbp    bp   vcm  300
rbn    bn   vcm  300
cwire  vcmi 0    10f

* --------------------------------------------------------------------------
* Loop gain
* --------------------------------------------------------------------------

* The feedback wire of the unity-gain buffer lies inside the cell, so the
* loop can't be cut from here. AC current into the replica node moves the
* buffer input, and the loop gain follows from the closed-loop response H
* as T = H / (1 - H). With slow high a hand-cut copy of the cell gave a
* margin 0.7 deg lower at tt, ss and ff.
iinj   0    xdut.vrep  dc 0 ac 1u

.control
set filetype=ascii
save all

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

op
let vcmi = v(vcmi)
let vrep = v(xdut.vrep)
let offset_mv = 1000 * (v(vcmi) - v(xdut.vrep))
let replica_tail = v(xdut.rvs)
let tail_v = v(xdut.bt)
let ib_na = 1e9 * i(vsense)
let idd_na = -1e9 * i(vdd)
print vcmi vrep offset_mv replica_tail tail_v ib_na idd_na

* A wrong DC state ends the run with an error line, which voids every
* figure. The buffer tail sits in weak inversion, so 0.1 V (about 4 Vt)
* is its margin.
if vcmi < 0.55 or vcmi > 0.75
  echo "ERROR: vcmi outside 0.55 to 0.75 V"
end
if abs(offset_mv) > 20
  echo "ERROR: vcmi off the replica by more than 20 mV"
end
if tail_v < 0.1
  echo "ERROR: buffer tail below 0.1 V"
end
if ib_na < 30 or ib_na > 150
  echo "ERROR: bias current outside 30 to 150 nA"
end

* ------------------------------------------------------------------------
* Loop gain and margin
* ------------------------------------------------------------------------

ac dec 50 10 100Meg
let h = v(vcmi) / v(xdut.vrep)
let t = h / (1 - h)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac vcmi_loop_gain_db find t_db at=10
meas ac vcmi_ugf_hz when t_db=0 fall=1
meas ac t_deg_ugf find t_deg at=vcmi_ugf_hz
let vcmi_phase_margin_deg = 180 + t_deg_ugf
let vcmi_ugf_khz = vcmi_ugf_hz / 1e3
print vcmi_phase_margin_deg vcmi_ugf_khz vcmi_loop_gain_db
.endc
.end
