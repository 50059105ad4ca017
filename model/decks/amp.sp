visbgr model: amplifier offset and input noise
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}
.include {netlist}
xamp vdd vdd 0 inp inn out kick 0 vdd 0 bgr_amp
vsup vdd 0 {vdd}

* fixture: ideal unity DC feedback from out to inn, so the amplifier settles where out
* meets its operating level and v(inp) - v(inn) reads its offset
bcm cm 0 v = {cm0} + {cm1} * (temper - 27) + {cm2} * (temper - 27) * (temper - 27)
bout lvl 0 v = {out0} + {out1} * (temper - 27) + {out2} * (temper - 27) * (temper - 27)
vsig inp cm dc 0 ac 1
binn inn 0 v = v(cm) + v(out) - v(lvl)
.nodeset v(kick)=0.4 v(out)={out0}

.control
set wr_singlescale
dc temp {temps}
wrdata {out}.dat v(inp) v(inn) v(out) v(lvl)
{noise}
.endc
.end
