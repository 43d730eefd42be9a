stage on the routed logic, phase lead, gaps and register deadline
* ==========================================================================
* routed.sp        stage conversions on the placed and routed logic
* ==========================================================================

.csparam nconv=4

* --------------------------------------------------------------------------
* Held inputs: 0, +350, -350 and +140 mV differential
* --------------------------------------------------------------------------

* The last input sits 15 mV over the high threshold, so that comparator
* decides late in the window.
vinp_src vinp_s 0 pwl(0 0.9 123n 0.9 123.5n 1.075 173n 1.075 173.5n 0.725 223n 0.725 223.5n 0.97 300n 0.97)
vinn_src vinn_s 0 pwl(0 0.9 123n 0.9 123.5n 0.725 173n 0.725 173.5n 1.075 223n 1.075 223.5n 0.83 300n 0.83)
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* The stage with mdac_logic_routed in place of the mapped logic, written
* by make flow from spice/mdac_stage.spice
.include ../build/flow/mdac_stage_routed.spice
.include stage_fixture.sp

.save v(xdut.ph1_s) v(xdut.xtop.gate) v(xdut.dp) v(xdut.dz) v(xdut.dm)
.save v(xdut.xlogic.load_hi) v(xdut.xlogic.load_lo)

.tran 0.1n 305n

.include conversions.sp

* --------------------------------------------------------------------------
* Phase lead, gaps and register deadline at the switch gates
* --------------------------------------------------------------------------

.control
let vdd_level = v(vdd)[0]
let first_period = 100n
let sig_ph1e = v(xdut.xtop.gate)
let sig_ph1 = v(xdut.ph1_s)
let sig_ph2 = v(xdut.ph2_s)
let sig_load_hi = v(xdut.xlogic.load_hi)
let sig_load_lo = v(xdut.xlogic.load_lo)
let sig_selects = v(xdut.dp) + v(xdut.dz) + v(xdut.dm)
.endc

.include routed_timing.sp


.end
