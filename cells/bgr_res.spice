* bgr_res core resistors and tap capacitors
.subckt bgr_res vss na ta nb tb ne vref r2b

* R1A, na to tap ta to vss
* unit res_high_po W = 0.69, L = 44 (21.2 kOhm): one size, so sheet, end and TC cancel in the ratios
* R1 = 24 units split 7 : 17, so the taps sit at k = 17/24 of VEB (0.31 to 0.61 V)
xr1at_01 na r1at_1 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1at_02 r1at_1 r1at_2 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1at_03 r1at_2 r1at_3 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1at_04 r1at_3 r1at_4 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1at_05 r1at_4 r1at_5 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1at_06 r1at_5 r1at_6 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1at_07 r1at_6 ta vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_01 ta r1ab_1 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_02 r1ab_1 r1ab_2 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_03 r1ab_2 r1ab_3 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_04 r1ab_3 r1ab_4 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_05 r1ab_4 r1ab_5 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_06 r1ab_5 r1ab_6 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_07 r1ab_6 r1ab_7 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_08 r1ab_7 r1ab_8 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_09 r1ab_8 r1ab_9 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_10 r1ab_9 r1ab_10 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_11 r1ab_10 r1ab_11 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_12 r1ab_11 r1ab_12 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_13 r1ab_12 r1ab_13 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_14 r1ab_13 r1ab_14 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_15 r1ab_14 r1ab_15 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_16 r1ab_15 r1ab_16 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1ab_17 r1ab_16 vss vss sky130_fd_pr__res_high_po_0p69 l=44

* R1B, nb to tap tb to vss
xr1bt_01 nb r1bt_1 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bt_02 r1bt_1 r1bt_2 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bt_03 r1bt_2 r1bt_3 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bt_04 r1bt_3 r1bt_4 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bt_05 r1bt_4 r1bt_5 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bt_06 r1bt_5 r1bt_6 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bt_07 r1bt_6 tb vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_01 tb r1bb_1 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_02 r1bb_1 r1bb_2 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_03 r1bb_2 r1bb_3 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_04 r1bb_3 r1bb_4 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_05 r1bb_4 r1bb_5 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_06 r1bb_5 r1bb_6 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_07 r1bb_6 r1bb_7 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_08 r1bb_7 r1bb_8 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_09 r1bb_8 r1bb_9 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_10 r1bb_9 r1bb_10 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_11 r1bb_10 r1bb_11 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_12 r1bb_11 r1bb_12 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_13 r1bb_12 r1bb_13 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_14 r1bb_13 r1bb_14 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_15 r1bb_14 r1bb_15 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_16 r1bb_15 r1bb_16 vss sky130_fd_pr__res_high_po_0p69 l=44
xr1bb_17 r1bb_16 vss vss sky130_fd_pr__res_high_po_0p69 l=44

* R0, nb to ne
* 2 units and a partial piece: R1/R0 sets equal VREF at -40 and 125 C at tt
xr0_01 nb r0_1 vss sky130_fd_pr__res_high_po_0p69 l=44
xr0_02 r0_1 r0_2 vss sky130_fd_pr__res_high_po_0p69 l=44
xr0_p r0_2 ne vss sky130_fd_pr__res_high_po_0p69 l=14.68

* R2, vref to r2b; the trim below r2b
* 10 units and a partial piece: VREF = 0.6 V at tt with the trim at mid-code
xr2_01 vref r2_1 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_02 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_03 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_04 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_05 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_06 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_07 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_08 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_09 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p69 l=44
xr2_p r2_10 r2b vss sky130_fd_pr__res_high_po_0p69 l=40.35

* dummies at the array ends
xrd1 vss vss vss sky130_fd_pr__res_high_po_0p69 l=44
xrd2 vss vss vss sky130_fd_pr__res_high_po_0p69 l=44
xrd3 vss vss vss sky130_fd_pr__res_high_po_0p69 l=44
xrd4 vss vss vss sky130_fd_pr__res_high_po_0p69 l=44

* tap capacitors across R1A and R1B top sections
* 44 x 44 um (4 pF): core's lowest pole 0.29 to 0.39 MHz extracted, 3.4 times the crossover or more; top plate on the tap
xcta ta na sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xctb tb nb sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends bgr_res
