whole stage, 24 conversions at 20 MS/s with held inputs
* ==========================================================================
* stage.sp        whole-stage conversions on transistors
* ==========================================================================

.csparam nconv=24

* --------------------------------------------------------------------------
* Held inputs, one value a period, changed after the sample is taken
* --------------------------------------------------------------------------

vinp_src vinp_s 0 pwl(
+ 0 0.9 123n 0.9 123.5n 0.675 173n 0.675 173.5n 0.725 223n 0.725 223.5n 0.775 273n 0.775
+ 273.5n 0.815 323n 0.815 323.5n 0.86 373n 0.86 373.5n 0.9 423n 0.9 423.5n 0.94 473n 0.94
+ 473.5n 0.985 523n 0.985 523.5n 1.025 573n 1.025 573.5n 1.075 623n 1.075 623.5n 1.125 673n 1.125
+ 673.5n 1.1 723n 1.1 723.5n 0.7 773n 0.7 773.5n 0.93 823n 0.93 823.5n 0.87 873n 0.87
+ 873.5n 1.05 923n 1.05 923.5n 0.75 973n 0.75 973.5n 1.0 1023n 1.0 1023.5n 0.8 1073n 0.8
+ 1073.5n 0.925 1123n 0.925 1123.5n 0.875 1173n 0.875 1173.5n 1.14 1223n 1.14 1223.5n 0.66 1273n 0.66
+ 1273.5n 0.9 )
vinn_src vinn_s 0 pwl(
+ 0 0.9 123n 0.9 123.5n 1.125 173n 1.125 173.5n 1.075 223n 1.075 223.5n 1.025 273n 1.025
+ 273.5n 0.985 323n 0.985 323.5n 0.94 373n 0.94 373.5n 0.9 423n 0.9 423.5n 0.86 473n 0.86
+ 473.5n 0.815 523n 0.815 523.5n 0.775 573n 0.775 573.5n 0.725 623n 0.725 623.5n 0.675 673n 0.675
+ 673.5n 0.7 723n 0.7 723.5n 1.1 773n 1.1 773.5n 0.87 823n 0.87 823.5n 0.93 873n 0.93
+ 873.5n 0.75 923n 0.75 923.5n 1.05 973n 1.05 973.5n 0.8 1023n 0.8 1023.5n 1.0 1073n 1.0
+ 1073.5n 0.875 1123n 0.875 1123.5n 0.925 1173n 0.925 1173.5n 0.66 1223n 0.66 1223.5n 1.14 1273n 1.14
+ 1273.5n 0.9 )
rinp vinp_s vinp 100
rinn vinn_s vinn 100

.include ../spice/mdac_stage.spice
.include stage_fixture.sp

.tran 0.1n 1305n

.include conversions.sp

.end
