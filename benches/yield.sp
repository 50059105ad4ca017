visbgr yield: power-up, one mismatch sample a run
.include ../cells/visbgr.spice
vsup vdd 0 pwl(0 0 10u {vdd})
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
cload vref 0 5p
.control
save v(vref)
tran 0.2u 300u 0 0.2u
wrdata vref.dat v(vref)
.endc
.end
