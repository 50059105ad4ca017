visbgr model: mirror output against drain voltage and temperature
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}
.include {netlist}

* M1 as a diode on a fixed current sets pg; M2 and M3 drains on sources
xmir vdd vdd pg pg nb d3 bgr_mirror
vsup vdd 0 {vdd}
iref pg 0 dc {current} ac 1
vnb nb 0 dc {drain}
vd3 d3 0 dc {drain}

* current sense for the noise run: v(sense) is I(M3) at 1 V/A
hsense sense 0 vd3 1

.control
set wr_singlescale
dc vd3 {drains} temp {temps}
wrdata {out}.dat v(pg) i(vd3) i(vnb)
{noise}
.endc
.end
