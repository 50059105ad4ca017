visbgr dc: settled VREF and supply current
.include ../cells/visbgr.spice
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
* real edge: 10 us ramp from 0; signoff sets {vdd}
vsup vdd 0 pwl(0 0 10u {vdd})
* the ADC's reference input
cload vref 0 5p
.tran 0.2u 300u
.meas tran vref avg v(vref) from=250u to=300u
.meas tran idd_ua avg par('-i(vsup)*1e6') from=250u to=300u
.end
