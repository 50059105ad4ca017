* coupling reader case: out to ta 3.75 fF in three capacitors, out to tb 0.5 fF, out to vss 7 fF, nb uncoupled
.subckt core vdd vss out ta tb
X0 ta tb nb vss sky130_fd_pr__pfet_01v8 w=1 l=1
Cw0 out ta 1.5f
Cw1 ta out 2e-15
Cw2 out ta 0.25f
Cw3 tb out 5e-16
Cw4 ta tb 10f
Cw5 out vss
+ 7f
.ends core
