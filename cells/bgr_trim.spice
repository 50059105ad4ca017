* bgr_trim output level trim
.subckt bgr_trim vdd vss r2b trim6 trim5 trim4 trim3 trim2 trim1 trim0

* segments, r2b down to vss, bit 6 first
* One step is a thousandth of R2 at mid-code. Bits 3 to 6 are whole 2p85 units of 16 steps,
* 3 % head, so their TC sits within 5 ppm/K of R2's. Bits 0 to 2 each carry one switch's
* on-resistance more than their steps, so that every bit's weight less its switch is binary.
* bit 6, 64 steps: four units
xu6a r2b s6a vss sky130_fd_pr__res_high_po_2p85 l=33.41
xu6b s6a s6b vss sky130_fd_pr__res_high_po_2p85 l=33.41
xu6c s6b s6c vss sky130_fd_pr__res_high_po_2p85 l=33.41
xu6d s6c s5 vss sky130_fd_pr__res_high_po_2p85 l=33.41
* bit 5, 32 steps: two units
xu5a s5 s5a vss sky130_fd_pr__res_high_po_2p85 l=33.41
xu5b s5a s4 vss sky130_fd_pr__res_high_po_2p85 l=33.41
* bit 4, 16 steps: one unit
xu4a s4 s3 vss sky130_fd_pr__res_high_po_2p85 l=33.41
* bit 3, 8 steps: two units side by side
xu3a s3 s2 vss sky130_fd_pr__res_high_po_2p85 l=33.41
xu3b s3 s2 vss sky130_fd_pr__res_high_po_2p85 l=33.41
* bits 2 to 0: wide, so the head stays a small share
xu2 s2 s1 vss sky130_fd_pr__res_high_po_5p73 l=16.30
xu1 s1 s0 vss sky130_fd_pr__res_high_po_5p73 l=7.58
xu0 s0 vss vss sky130_fd_pr__res_high_po_5p73 l=3.22
* dummies at the row ends
xud1 vss vss vss sky130_fd_pr__res_high_po_2p85 l=33.41
xud2 vss vss vss sky130_fd_pr__res_high_po_2p85 l=33.41

* shunts, on while their bit is low
* W = 100: 6.5 to 11 ohm at tt, a twentieth of a step, so the code map stays monotonic
xs6 r2b tb6 s5 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=14.5 pd=101 ps=101
xs5 s5 tb5 s4 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=14.5 pd=101 ps=101
xs4 s4 tb4 s3 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=14.5 pd=101 ps=101
xs3 s3 tb3 s2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=14.5 pd=101 ps=101
xs2 s2 tb2 s1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=14.5 pd=101 ps=101
xs1 s1 tb1 s0 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=14.5 pd=101 ps=101
xs0 s0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=14.5 pd=101 ps=101

* pin inverters, on vdd so that a pin held at either rail draws nothing in power-down
xi6n tb6 trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6p tb6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5n tb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5p tb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4n tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keepers: an undriven pin stays low
* L = 8, as en's keeper: a weak pull-down, nothing once the pin is high
xk6 trim6 tb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk5 trim5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk4 trim4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3 trim3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 trim2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1 trim1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk0 trim0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bgr_trim
