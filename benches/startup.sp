visbgr startup: 10 us ramp, 5 pF on VREF
.include ../cells/visbgr.spice
vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref visbgr
cload vref 0 5p
.control
save v(vref)
* steps of at most 0.2 us resolve the 1% band's last crossing
tran 0.2u 300u 0 0.2u
wrdata vref.dat v(vref)
.endc
.end
