* Stand-in for bgr_startup in the loop-gain tests: DC paths for na, kick, bias and st only.
.subckt bgr_startup vdd vss pg na kick bias st en
rna na vss 1meg
rkick kick vss 1meg
rbias bias vss 1meg
rst st vss 1meg
.ends
