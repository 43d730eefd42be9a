bias start-up under fast and slow supply ramps
* ==========================================================================
* bias.sp        start-up time of the bias generator
* ==========================================================================

* supplies: fast and slow ramps
vfast vddf 0 pwl(0 0 100n {vdd})
vslow vdds 0 pwl(0 0 5u {vdd})

xfast vddf 0 ibf vcmif 0 bias
xslow vdds 0 ibs vcmis 0 bias

* ota reference diodes
vsensef ibf ibf_d 0
vsenses ibs ibs_d 0
xloadf ibf_d ibf_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloads ibs_d ibs_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top-plate switch load on vcmi
cwf vcmif 0 0.6p
cws vcmis 0 0.6p

.tran 5n 30u
.save i(vsensef) i(vsenses) v(vcmif) v(vcmis)

.control
run

* settling: last time each quantity is 5% off its final value
meas tran ibf_end find i(vsensef) at=30u
meas tran ibs_end find i(vsenses) at=30u
meas tran vcf_end find v(vcmif) at=30u
meas tran vcs_end find v(vcmis) at=30u
let ef = abs(i(vsensef) / ibf_end - 1)
let es = abs(i(vsenses) / ibs_end - 1)
let vf = abs(v(vcmif) / vcf_end - 1)
let vs = abs(v(vcmis) / vcs_end - 1)
meas tran t_ibf when ef=0.05 fall=last
meas tran t_ibs when es=0.05 fall=last
meas tran t_vcf when vf=0.05 fall=last
meas tran t_vcs when vs=0.05 fall=last

* from the supply reaching its value
* a quantity already settled when the ramp ends counts as zero
let tf = (t_ibf + t_vcf + abs(t_ibf - t_vcf)) / 2 - 100n
let ts = (t_ibs + t_vcs + abs(t_ibs - t_vcs)) / 2 - 5u
let fast_us = (tf + abs(tf)) / 2 * 1e6
let slow_us = (ts + abs(ts)) / 2 * 1e6
let startup_us = (fast_us + slow_us + abs(fast_us - slow_us)) / 2
let ib_ua = ibs_end * 1e6
let vcmi = vcs_end
print fast_us slow_us startup_us ib_ua vcmi
.endc
.end
