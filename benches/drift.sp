visbgr drift: VREF from -40 to 125 C
.include ../cells/visbgr.spice
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
* supply from {vdd} through a real source: DC here, the sweep is in temperature
vsup vdd 0 {vdd}
cload vref 0 5p
.control
save v(vref)
dc temp -40 125 5
wrdata drift.dat v(vref)
.endc
.end
