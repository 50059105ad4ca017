* bgr_startup start-up and bias wake-up
* Both functions are static, with no capacitor or one-shot, so each re-arms whenever its
* condition is lost, however slowly VDD rises. The core is released only once Q1 conducts,
* never at a fraction of the current, because below half the current neither pnp conducts.
.subckt bgr_startup vdd vss pg na kick

* weak current Iw, about 65 nA
* eight pfet_01v8 W = 0.42, L = 20 in series, gates on vss: a long resistor-like
* device; the only current that flows before anything else has started
xw1 vdd vss w1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw2 w1 vss w2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw3 w2 vss w3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4 w3 vss w4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw5 w4 vss w5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw6 w5 vss w6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw7 w6 vss w7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw8 w7 vss wn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NMOS diode and a copy of it into a PMOS diode pw, which sets the PMOS currents below
xwn wn wn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwm pw wn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp pw pw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core start, na against replica r
* replica: two W = 0.42, L = 20 in series, 1/29 of M1 (three strings of 4/20 + 4/20),
* gate on pg
xmr1 rm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 r pg rm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fixed offset current into r (about Iw/2.4): r stays above na when no current flows at all
xro r pw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica pnp: the same W3p40 cell as Q1, so r - na measures the current ratio only
xqr vss vss r sky130_fd_pr__pnp_05v5_W3p40L3p40
* comparator: lvt PMOS pair (na and r sit at 0 to 0.85 V), tail Iw, NMOS mirror with
* its diode on the na side; c2 is high when na > r (released), low when na < r
xct cs pw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 c1 na cs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 c2 r cs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter: st is pulled to vdd while c2 is low (core dead), and to vss once released
xiv st c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiu st pw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-down: W = 2, L = 0.5 sinks tens of uA with st at vdd, far more than the
* amplifier's 1 uA output source, so pg falls and the mirror turns fully on
xpd pg st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier bias wake-up on kick
* sense: the bias cell's own diode size, so it carries about 0.25 uA once the cell runs,
* four times what the pull-up gives
xks s1 kick vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xku s1 pw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* follower: lifts kick towards s1 - VGS while s1 is high
xki vdd s1 kick vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimates until drawn)
cw_st st vss 5f
cw_s1 s1 vss 5f
cw_r r vss 5f
.ends bgr_startup
