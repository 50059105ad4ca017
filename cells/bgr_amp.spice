* bgr_amp error amplifier
.subckt bgr_amp vdd vddc vss inp inn out kick bias en hold

* bias cell, beta multiplier
* weak inversion, so the 1:4 pair sets I_u by VT; L = 8 keeps pb on VDD
xbn1 kick kick vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2a pb kick rs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2b pb kick rs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2c pb kick rs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2d pb kick rs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Rb: 9 core units, I_u = n VT ln4 / Rb about 0.25 uA at 27 C
xrb1 rs rb1 vss sky130_fd_pr__res_high_po_0p69 l=44
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=44
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=44
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p69 l=44
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p69 l=44
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p69 l=44
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p69 l=44
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p69 l=44
xrb9 rb8 vss vss sky130_fd_pr__res_high_po_0p69 l=44
* PMOS unit: VSG 0.49 to 0.85 V; the tail keeps 0.23 V of VSD at ss, -40 C, 1.62 V
xbp2 pb pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1 kick pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy for the start-up: it sees the cell run only once this side conducts
xbc bias pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down: pb and pc to vddc
xeb pb en vddc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xec pc en vddc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-gate bias
* W/L a quarter of the unit: pc sits about one Vov under pb, so the buffer sources keep
* their VSD at fs, 125 C
xpcp pc pc vddc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcn pc kick vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, 8 units (2 uA at 27 C)
xt1 cs pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 cs pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 cs pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 cs pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 cs pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 cs pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 cs pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8 cs pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 960 um2 a side
* about a third of the amplifier's sigma(Vos), 0.85 to 0.88 mV measured; bulk on vdd: the body effect lifts cs, so the pair keeps its VSD at 125 C
xpa1 d1 inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpa2 d1 inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpa3 d1 inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpa4 d1 inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb1 o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb2 o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb3 o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb4 o1 inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* load mirror
* W/L = 12/20: VGS 0.48 V at fs, 125 C leaves the pair 0.36 V of VSD; 960 um2 a side for offset
xla1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla2 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla4 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb1 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb2 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb3 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb4 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Ahuja current buffer
* sources: about 1 uA each, gm_cg sets the buffered loop's pole pair above the crossover;
* the d1 side matches the o1 side, so only like PMOS devices have to match
xbd xd pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbo xo pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
* common-gate devices: L = 4 for the first stage's output resistance
xcgd d1 pc xd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcgo o1 pc xo vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* clamps on xd and xo, tied to pc
* A sense device, 1/16 of the common-gate one, sinks 1/16 of a bias unit and lets the
* clamp source current once its node falls to where the common-gate device would carry
* a quarter of its 1 uA (a design estimate, not measured alone). A start-up step on out
* then cannot pull the node below pc and leave the loop uncompensated.
xsd qd pc xd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqd qd kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkd xd qd vddc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso qo pc xo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqo qo kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xko xo qo vddc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cc, 60 x 60 um (7.2 pF): crossover 65 to 117 kHz extracted; top plate on xo
xcc xo out sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* first stage's outputs joined while the start-up acts: the second stage then sinks
* its own load's current, so the output neither slams pg down nor fights the start-up,
* and it is at its operating point when released
xho o1 hold d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
* W/L 20 % over the load mirror's density: o1 then sits at d1, so the offset stays flat to 125 C at fs
xn2a nc o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn2b nc o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn2c nc o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn2d nc o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn2e nc o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn2f nc o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 ad=1.044 as=1.044 pd=7.78 ps=7.78
* cascode: weak inversion, for DC loop gain; vcn one unit into a W/L = 1/40 diode
xnc out vcn nc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvcp vcn pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* load, 3 units (0.8 uA at 27 C)
xp2a out pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b out pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2c out pb vddc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bgr_amp
