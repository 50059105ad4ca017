visbgr wake: en rising with VDD steady
.include ../cells/visbgr.spice
vsup vdd 0 pwl(0 0 10u {vdd})
* en low through power-up, then a 100 ns edge at 300 us from a 1 kOhm driver
ven end 0 pwl(0 0 300u 0 300.1u {vdd})
ren end en 1k
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
cload vref 0 5p
.control
save v(vref) i(vsup)
tran 0.2u 600u 0 0.2u
let idd_ua = -i(vsup)*1e6
meas tran vref_peak max v(vref) from=300u to=600u
meas tran idd_peak_ua max idd_ua from=300u to=600u
wrdata vref.dat v(vref)
.endc
.end
