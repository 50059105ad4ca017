visbgr model: the whole circuit's VREF against temperature
.include {header}
.include {netlist}
.include {cells}/visbgr.spice

xdut vdd 0 vref visbgr
vsup vdd 0 {vdd}
cload vref 0 5p

.control
set wr_singlescale
save v(vref)
dc temp {temps}
wrdata {out}.dat v(vref)
.endc
.end
