interstage gain, 4 conversions with D = 0
* ==========================================================================
* gain.sp        interstage gain error with mismatch
* ==========================================================================

.csparam nconv=4

* --------------------------------------------------------------------------
* Held inputs: 0, -80, +80 and +40 mV differential
* --------------------------------------------------------------------------

vinp_src vinp_s 0 pwl(0 0.9 123n 0.9 123.5n 0.86 173n 0.86 173.5n 0.94 223n 0.94 223.5n 0.92 300n 0.92)
vinn_src vinn_s 0 pwl(0 0.9 123n 0.9 123.5n 0.94 173n 0.94 173.5n 0.86 223n 0.86 223.5n 0.88 300n 0.88)
rinp vinp_s vinp 100
rinn vinn_s vinn 100

.include ../spice/mdac_stage.spice
.include stage_fixture.sp

.tran 0.1n 305n

.include conversions.sp

.end
