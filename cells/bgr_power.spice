* bgr_power power-down switches
.subckt bgr_power vdd vss en pg vref kick vddc

* complement of en
xin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper: an undriven en stays low, so the reference stays off
* L = 8: a weak pull-down, nothing once en is high
xek en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* header: the mirror and the amplifier run from vddc
* regular Vt, so its own leakage stays well under the lvt devices' behind it (54 nA at
* fs, 125 C without it); W/L = 40 drops 6 to 7 mV at their 11 to 17 uA
xhd vddc enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror off, VREF and kick to vss
xpg pg en vddc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvr vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkk kick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bgr_power
