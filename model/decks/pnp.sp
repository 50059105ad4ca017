visbgr model: pnp VEB against current and temperature
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}

* one W3p40 unit, as in bgr_pnp
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
ie 0 e dc 1u

.control
set wr_singlescale
set appendwrite
save v(e)
foreach current {currents}
  alter ie dc = $current
  dc temp {temps}
  wrdata {out}.dat v(e)
end
.endc
.end
