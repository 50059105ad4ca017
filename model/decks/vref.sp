visbgr model: the whole circuit's VREF against temperature
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}
.include {netlist}
.include {cells}/visbgr.spice

* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
ren vdd en 1k
vsup vdd 0 {vdd}
cload vref 0 5p

.control
set wr_singlescale
save v(vref)
dc temp {temps}
wrdata {out}.dat v(vref)
.endc
.end
