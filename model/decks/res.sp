visbgr model: lone resistors of each drawn length
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}

* 1 uA through each: resistance in ohms is v / 1e-6
xunit u 0 0 sky130_fd_pr__res_high_po_0p69 l={unit_length}
xr0p a 0 0 sky130_fd_pr__res_high_po_0p69 l={r0_piece_length}
xr2p b 0 0 sky130_fd_pr__res_high_po_0p69 l={r2_piece_length}
iu 0 u dc 1u
ia 0 a dc 1u
ib 0 b dc 1u

.control
set wr_singlescale
save v(u) v(a) v(b)
dc temp {temps}
wrdata {out}.dat v(u) v(a) v(b)
.endc
.end
