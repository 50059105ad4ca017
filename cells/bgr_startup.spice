* bgr_startup start-up and bias wake-up
.subckt bgr_startup vdd vss pg na kick bias st en

* complement of en
xei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* header: every PMOS below runs from vs, cut by en, so Iw and each copy of it are off
* in power-down and their lvt leakage with them
xsh vs enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak current Iw, about 65 nA
* eight pfet_01v8 W = 0.42, L = 20 in series, gates on vss: a long resistor-like
* device; the only current that flows before anything else has started
xw1 vs vss w1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
xwp pw pw vs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core start, na against replica r
* Release only once Q1 conducts, never at a fraction of the current: below half the
* current neither pnp conducts. Every part here is static, so it re-arms on any slow ramp.
* replica: W/L = 1/40, 1/12 of M1 (three strings of 4/20 + 4/20), gate on pg, so the
* release waits until Q1 carries a twelfth of the branch; at the operating point na sits
* 23 to 63 mV above r, far beyond the comparator's offset
xmr r pg vs vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fixed offset current into r (about Iw/2.4): r stays above na when no current flows at all
xro r pw vs vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica pnp: the same W3p40 cell as Q1, so r - na measures the current ratio only
xqr vss vss r sky130_fd_pr__pnp_05v5_W3p40L3p40
* comparator: lvt PMOS pair (na and r sit at 0 to 0.85 V), tail Iw, NMOS mirror with
* its diode on the na side; c2 is high when na > r (released), low when na < r
* pair 4/4 and mirror 2/8 for offset
xct cs pw vs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 c1 na cs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 c2 r cs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter: st is pulled to vdd while c2 is low (core dead), and to vss once released
xiv st c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiu st pw vs vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* restore st at once when VDD returns from a dip, before Iw has restarted; regular Vt, so
* it is off when c2 is high (VSG about 0.6 V)
xiw st c2 vs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xio st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* amplifier bias wake-up on kick
* bias: one PMOS unit of the amplifier's bias cell, so bias rises only once that cell's
* PMOS side conducts; the sink is Iw/2, about a tenth of the unit's current
xbs bias wn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbo bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wake high lifts kick until bias rises
xks wake bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xku wake pw vs vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xko wake enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* follower: lifts kick towards wake - VGS while wake is high
* fed by 4 Iw, about one unit of the cell, so kick never overdrives pc and the pair
xkc kc pw vs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xke kc en kf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xki kf wake kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pg pull-down, limited
* N = 3 bias units from kick: pg slews at about 25 mV/us (estimate), slow enough for
* the comparator's 2 to 3 us decision at -40 C
xpl1 pl kick vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl2 pl kick vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl3 pl kick vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* switches: headroom, bias running, en, released
xph ph hn pl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb pb bias ph vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe pe en pb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps pg st pe vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* headroom stop: h rises once na is a threshold above pg, where M1 leaves saturation
* and M3, draining into 0.6 V, would outrun it; this holds the core off until VDD can
* carry its current, however slowly VDD rises
* W/L = 8: trips near M1's own threshold with its body on vdd
xhs h pg na vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhk h wn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhn hn h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhp hn h vs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads (estimates until drawn)
cw_st st vss 5f
cw_h h vss 5f
cw_hn hn vss 5f
cw_wake wake vss 5f
cw_r r vss 5f
cw_bias bias vss 5f
.ends bgr_startup
