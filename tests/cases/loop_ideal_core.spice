* Ideal two-pole loop standing in for bgr_core in the loop-gain tests (tests/test_loop_pm.py).
* Element values come from global parameters lp_* that the test's deck header sets.
.subckt bgr_core vdd vss out pg vref na kick bias hold en trim6 trim5 trim4 trim3 trim2 trim1 trim0
* core: v(pg) -> v(tb) - v(ta), gain -lp_sgn*lp_g2*lp_r1, one pole at 1/(2 pi lp_r1 lp_c1)
rta ta vss 1k
g2 tb vss pg vss {lp_sgn*lp_g2}
r1 tb vss {lp_r1}
c1 tb vss {lp_c1}
* amplifier: a current lp_g1*(v(tb) - v(ta)) into out; driving-side impedance lp_ro || lp_co
g1 vss out tb ta {lp_g1}
ro out vss {lp_ro}
co out vss {lp_co}
* loaded side at the mirror gates: lp_rl || lp_cl
rl pg vss {lp_rl}
cl pg vss {lp_cl}
* VREF from a divider
rv1 vdd vref {lp_rv1}
rv2 vref vss {lp_rv2}
.ends
