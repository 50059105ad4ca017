* bgr_pnp bipolar core, 1:8
.subckt bgr_pnp vss na ne
* Q1, emitter na
* W3p40 cell: the better-matched VEB
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, eight units on ne
xq2a vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring of the 5 x 5 array
xqd01 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd02 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd03 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd04 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd05 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd06 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd07 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd08 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd09 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bgr_pnp
