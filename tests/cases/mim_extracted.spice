* bgr_core, extracted by Magic
.subckt bgr_core vdd vss out pg vref na kick
X0 xamp_o1 tb xamp_cs vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=20
X1 ta na sky130_fd_pr__cap_mim_m3_1 l=44 w=44
X2 xamp/xo out sky130_fd_pr__cap_mim_m3_1 l=60 w=60
X3 xres/tb xres/nb
+ sky130_fd_pr__cap_mim_m3_1 l=44 w=44
X4 na net_12_5 vss sky130_fd_pr__res_high_po_0p69 l=44
Cw0 kick out 1.89e-14
Cw1 na ta 1.7091e-13
Cw2 out xamp/xo 3.0998e-13
Cw3 xamp/xo out 2.5f
Cw4 xres/nb xres/tb
+ 173.05f
Cw5 out vss 4.2e-15
Cw6 ta xres/nb 6.1e-15
Cw7 na vss 2.2e-14
Cw8 xamp/xo vdd 1.1e-15
.ends bgr_core

* the start-up: same net names as the core's MIM pair, but its own nets
.subckt bgr_startup vdd vss pg na kick
X0 ta na vss sky130_fd_pr__res_high_po_0p69 l=10
C0 na ta 3e-15
.ends bgr_startup
