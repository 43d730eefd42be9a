* ==========================================================================
* ota_fast_fixture.sp        the ota fixture with slow low, shared by the
*                           ota and ota_loop benches
* ==========================================================================

.param vcm = 0.9
.param vslow = 0

* Gate capacitance copied onto the broken loops: cgg of M1 and of MT3 in
* the tt schematic operating point. A layout run keeps these values.
.param cgate_in  = 89f
.param cgate_cmc = 200f

.include ota_fixture.sp
