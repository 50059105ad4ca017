visbgr model: the trim switch on and off against temperature
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}

* on: gate at each supply, the branch current into the drain
xon1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=129 ps=129
xon2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=129 ps=129
xon3 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=129 ps=129
vg1 g1 0 dc {supply1}
vg2 g2 0 dc {supply2}
vg3 g3 0 dc {supply3}
id1 0 d1 dc {current}
id2 0 d2 dc {current}
id3 0 d3 dc {current}

* off: gate at vss, drain at the voltage across bit 6's segment
xoff d4 0 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=129 ps=129
vd4 d4 0 dc {off_drain}

.control
set wr_singlescale
save v(d1) v(d2) v(d3) i(vd4)
dc temp {temps}
wrdata {out}.dat v(d1) v(d2) v(d3) i(vd4)
.endc
.end
