visbgr rampdip: 10 ms ramp, then a supply dip
.include ../cells/visbgr.spice
* 10 ms ramp to {vdd}; at 10.5 ms a dip to 0.5 V with 1 us edges, held 30 us
vsup vdd 0 pwl(0 0 10m {vdd} 10.5m {vdd} 10.501m 0.5 10.531m 0.5 10.532m {vdd})
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
cload vref 0 5p
.control
save v(vref) i(vsup)
tran 0.5u 10.9m 0 2u
meas tran vref_ramp avg v(vref) from=10.4m to=10.5m
let idd_ua = -i(vsup)*1e6
meas tran vref_peak_ramp max v(vref) from=0 to=10.5m
meas tran vref_peak_dip max v(vref) from=10.5m to=10.9m
meas tran idd_peak_ua max idd_ua
wrdata vref.dat v(vref)
.endc
.end
