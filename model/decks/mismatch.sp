visbgr model: one mismatch sample of each block
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}
.include {netlist}
vsup vdd 0 {vdd}

* amplifier, in the fixture of amp.sp
xamp vdd vdd 0 inp inn out kick 0 vdd 0 bgr_amp
bcm cm 0 v = {cm0} + {cm1} * (temper - 27) + {cm2} * (temper - 27) * (temper - 27)
bout lvl 0 v = {out0} + {out1} * (temper - 27) + {out2} * (temper - 27) * (temper - 27)
vsig inp cm dc 0
binn inn 0 v = v(cm) + v(out) - v(lvl)
.nodeset v(kick)=0.4 v(out)={out0}

* mirror, as in mirror.sp, both drains at one voltage
xmir vdd vdd pg pg nb d3 bgr_mirror
iref pg 0 dc {current}
vnb nb 0 dc {drain}
vd3 d3 0 dc {drain}

* resistors: whole units and each partial piece, 1 uA each
xu1 u1 0 0 sky130_fd_pr__res_high_po_0p69 l={unit_length}
xu2 u2 0 0 sky130_fd_pr__res_high_po_0p69 l={unit_length}
xu3 u3 0 0 sky130_fd_pr__res_high_po_0p69 l={unit_length}
xu4 u4 0 0 sky130_fd_pr__res_high_po_0p69 l={unit_length}
xr0p a 0 0 sky130_fd_pr__res_high_po_0p69 l={r0_piece_length}
xr2p b 0 0 sky130_fd_pr__res_high_po_0p69 l={r2_piece_length}
iu1 0 u1 dc 1u
iu2 0 u2 dc 1u
iu3 0 u3 dc 1u
iu4 0 u4 dc 1u
ia 0 a dc 1u
ib 0 b dc 1u

* trim: two 2p85 units and the three 5p73 pieces, bit 2 first
xt1 t1 0 0 sky130_fd_pr__res_high_po_2p85 l={trim_unit_length}
xt2 t2 0 0 sky130_fd_pr__res_high_po_2p85 l={trim_unit_length}
xt3 t3 0 0 sky130_fd_pr__res_high_po_5p73 l={fine1}
xt4 t4 0 0 sky130_fd_pr__res_high_po_5p73 l={fine2}
xt5 t5 0 0 sky130_fd_pr__res_high_po_5p73 l={fine3}
it1 0 t1 dc 1u
it2 0 t2 dc 1u
it3 0 t3 dc 1u
it4 0 t4 dc 1u
it5 0 t5 dc 1u

* pnp units at Q1's current
xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 0 0 e4 sky130_fd_pr__pnp_05v5_W3p40L3p40
ie1 0 e1 dc {pnp_current}
ie2 0 e2 dc {pnp_current}
ie3 0 e3 dc {pnp_current}
ie4 0 e4 dc {pnp_current}

* one sample, so one die, at each temperature
.control
set wr_singlescale
set appendwrite
foreach degrees {temps}
  dc temp $degrees $degrees 1
  wrdata {out}.dat v(inp) v(inn) v(out) v(lvl) i(vd3) i(vnb) v(u1) v(u2) v(u3) v(u4) v(a) v(b) v(e1) v(e2) v(e3) v(e4) v(t1) v(t2) v(t3) v(t4) v(t5)
end
.endc
.end
