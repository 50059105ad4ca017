visbgr model: trim pieces at their drawn lengths and beside them
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}

* 1 uA through each: resistance in ohms is v / 1e-6
* 2p85: the unit, and half and twice it to separate head and body
xc1 c1 0 0 sky130_fd_pr__res_high_po_2p85 l={coarse1}
xc2 c2 0 0 sky130_fd_pr__res_high_po_2p85 l={coarse2}
xc3 c3 0 0 sky130_fd_pr__res_high_po_2p85 l={coarse3}
* 5p73: bits 2, 1 and 0, and a longer piece
xf1 f1 0 0 sky130_fd_pr__res_high_po_5p73 l={fine1}
xf2 f2 0 0 sky130_fd_pr__res_high_po_5p73 l={fine2}
xf3 f3 0 0 sky130_fd_pr__res_high_po_5p73 l={fine3}
xf4 f4 0 0 sky130_fd_pr__res_high_po_5p73 l={fine4}
ic1 0 c1 dc 1u
ic2 0 c2 dc 1u
ic3 0 c3 dc 1u
if1 0 f1 dc 1u
if2 0 f2 dc 1u
if3 0 f3 dc 1u
if4 0 f4 dc 1u

.control
set wr_singlescale
save v(c1) v(c2) v(c3) v(f1) v(f2) v(f3) v(f4)
dc temp {temps}
wrdata {out}.dat v(c1) v(c2) v(c3) v(f1) v(f2) v(f3) v(f4)
.endc
.end
