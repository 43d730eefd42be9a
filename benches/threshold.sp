stage conversions with inputs at the comparator thresholds
* ==========================================================================
* threshold.sp        stage runs at each threshold plus 0 to 30 mV
* ==========================================================================

.csparam nconv=11

* --------------------------------------------------------------------------
* Held inputs: +-(125 mV + 0, 0.1, 1, 10, 30 mV)
* --------------------------------------------------------------------------

* Either code is correct this close to a threshold, so the post script
* judges each residue against the code that the DAC used.
vinp_src vinp_s 0 pwl(
+ 0n 0.90000 123n 0.90000 123.5n 0.96250 173n 0.96250
+ 173.5n 0.83750 223n 0.83750 223.5n 0.96255 273n 0.96255
+ 273.5n 0.83745 323n 0.83745 323.5n 0.96300 373n 0.96300
+ 373.5n 0.83700 423n 0.83700 423.5n 0.96750 473n 0.96750
+ 473.5n 0.83250 523n 0.83250 523.5n 0.97750 573n 0.97750
+ 573.5n 0.82250 623n 0.82250 )
vinn_src vinn_s 0 pwl(
+ 0n 0.90000 123n 0.90000 123.5n 0.83750 173n 0.83750
+ 173.5n 0.96250 223n 0.96250 223.5n 0.83745 273n 0.83745
+ 273.5n 0.96255 323n 0.96255 323.5n 0.83700 373n 0.83700
+ 373.5n 0.96300 423n 0.96300 423.5n 0.83250 473n 0.83250
+ 473.5n 0.96750 523n 0.96750 523.5n 0.82250 573n 0.82250
+ 573.5n 0.97750 623n 0.97750 )
rinp vinp_s vinp 100
rinn vinn_s vinn 100

.include ../spice/mdac_stage.spice
.include stage_fixture.sp

.tran 0.1n 655n

.include conversions.sp

.end
