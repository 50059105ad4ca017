visbgr offset: offset gain and tap ratio
.include ../cells/bgr_core.spice
.include ../cells/bgr_startup.spice
vsup vdd 0 {vdd}
xmir vdd vddc pg na nb vref bgr_mirror
xamp vdd vddc 0 tb inn pg kick bias en st bgr_amp
* the known offset: the only ideal element besides the supply
vos inn ta dc 0
xres 0 na ta nb tb ne vref r2b bgr_res
* trim at mid-code: trim6 high, the rest low
xtrim vdd 0 r2b vdd 0 0 0 0 0 0 bgr_trim
xpnp 0 na ne bgr_pnp
xsu vdd 0 pg na kick bias st en bgr_startup
xpow vdd 0 en pg vref kick vddc bgr_power
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
cload vref 0 5p
.control
save v(vref) v(ta) v(na)
dc vos -2m 2m 1m
let vref_op = v(vref)[2]
let offset_gain = (v(vref)[4] - v(vref)[0]) / 4m
let tap_ratio = v(ta)[2] / v(na)[2]
echo "vref_op = $&vref_op"
if abs(vref_op - 0.6) <= 0.03
  echo "offset_gain = $&offset_gain"
  echo "tap_ratio = $&tap_ratio"
else
  echo "offset: VREF = $&vref_op V at zero offset is more than 5 % from 0.6 V; no figure"
end
.endc
.end
