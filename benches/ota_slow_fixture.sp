* ==========================================================================
* ota_slow_fixture.sp        the ota fixture with slow asserted, shared by
*                            the ota_slow and ota_slow_levels benches
* ==========================================================================

.param vcm   = 0.9
.param vslow = {vdd}

* Gate capacitance copied onto the broken loops: cgg of M1 and of MT3 in
* the tt schematic operating point with slow asserted.
.param cgate_in  = 58f
.param cgate_cmc = 136f

.include ota_fixture.sp
