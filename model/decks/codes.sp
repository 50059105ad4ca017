visbgr model: the whole circuit's VREF at every trim code
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}
.include {netlist}
.include {cells}/visbgr.spice

xdut vdd 0 vref en t6 t5 t4 t3 t2 t1 t0 visbgr
ren vdd en 1k
vsup vdd 0 {vdd}
cload vref 0 5p

* trim pins on ideal sources; vcode carries the code into the table
vt6 t6 0 dc {vdd}
vt5 t5 0 dc 0
vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
vcode code 0 dc 64
rcode code 0 1meg

* the model's working point at mid-code: without it each code's op falls back to gmin
* stepping and takes ten times as long
.nodeset v(vref)={vref} v(xdut.na)={na} v(xdut.pg)={pg} v(xdut.xcore.nb)={nb}

.control
set wr_singlescale
set appendwrite
save v(code) v(vref)
let code = 0
while code < 128
  let level6 = {vdd} * (floor(code / 64) - 2 * floor(code / 128))
  let level5 = {vdd} * (floor(code / 32) - 2 * floor(code / 64))
  let level4 = {vdd} * (floor(code / 16) - 2 * floor(code / 32))
  let level3 = {vdd} * (floor(code / 8) - 2 * floor(code / 16))
  let level2 = {vdd} * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = {vdd} * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = {vdd} * (code - 2 * floor(code / 2))
  alter vt6 dc = $&level6
  alter vt5 dc = $&level5
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  alter vcode dc = $&code
  dc temp {temp} {temp} 1
  wrdata {out}.dat v(code) v(vref)
  let code = code + 1
end
.endc
.end
