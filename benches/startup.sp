visbgr startup: 10 us ramp, 5 pF on VREF
.include ../cells/visbgr.spice
vsup vdd 0 pwl(0 0 10u {vdd})
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
cload vref 0 5p
.csparam vhalf={vdd/2}
.control
* inner nets of the drawn core by their extracted names
* (signoff keeps no schematic name inside a drawn cell, so this bench runs on the
* extracted core alone; --schematic stops at the missing vectors)
save v(vref) i(vsup) v(xdut.bias) v(xdut.st) v(xdut.xcore.xamp_xo) v(xdut.xcore.xamp_xd) v(xdut.xcore.xamp_pc)
* steps of at most 0.2 us resolve the 1% band's last crossing
tran 0.2u 300u 0 0.2u
wrdata vref.dat v(vref)

* peaks
let idd_ua = -i(vsup)*1e6
meas tran vref_peak max v(vref)
meas tran idd_peak_ua max idd_ua

* bias cell running (its PMOS copy past the start-up's sink), then the release
meas tran bias_on when v(xdut.bias)=vhalf rise=1
meas tran release when v(xdut.st)=vhalf fall=last
let bias_on_us = bias_on*1e6
let release_us = release*1e6
let bias_lead_us = (release - bias_on)*1e6

* common-gate devices from the release on: the largest drop of VSG under its settled value
let vsg_o = v(xdut.xcore.xamp_xo) - v(xdut.xcore.xamp_pc)
let vsg_d = v(xdut.xcore.xamp_xd) - v(xdut.xcore.xamp_pc)
meas tran vsg_o_end avg vsg_o from=280u to=300u
meas tran vsg_d_end avg vsg_d from=280u to=300u
meas tran vsg_o_min min vsg_o from=$&release to=300u
meas tran vsg_d_min min vsg_d from=$&release to=300u
let cg_drop_mv = max(vsg_o_end - vsg_o_min, vsg_d_end - vsg_d_min)*1e3
echo "bias_on_us = $&bias_on_us"
echo "release_us = $&release_us"
echo "bias_lead_us = $&bias_lead_us"
echo "cg_drop_mv = $&cg_drop_mv"
.endc
.end
