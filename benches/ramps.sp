visbgr ramps: 1 us and 1 ms supply ramps
.include ../cells/visbgr.spice
* en tied to each supply through a 1 kOhm driver

* 1 us ramp
vfast vddf 0 pwl(0 0 1u {vdd})
renf vddf enf 1k
* trim at mid-code: trim6 high, the rest low
xfast vddf 0 vreff enf vddf 0 0 0 0 0 0 visbgr
cloadf vreff 0 5p

* 1 ms ramp
vslow vdds 0 pwl(0 0 1m {vdd})
rens vdds ens 1k
* trim at mid-code: trim6 high, the rest low
xslow vdds 0 vrefs ens vdds 0 0 0 0 0 0 visbgr
cloads vrefs 0 5p

.control
save v(vreff) v(vrefs) i(vfast) i(vslow)
tran 0.5u 1.2m 0 0.5u

* peaks
let idd_fast_ua = -i(vfast)*1e6
let idd_slow_ua = -i(vslow)*1e6
meas tran vref_peak_1us max v(vreff)
meas tran vref_peak_1ms max v(vrefs)
meas tran idd_peak_ua_1us max idd_fast_ua
meas tran idd_peak_ua_1ms max idd_slow_ua

* both settled
meas tran vref_1us avg v(vreff) from=1.1m to=1.2m
meas tran vref_1ms avg v(vrefs) from=1.1m to=1.2m
.endc
.end
