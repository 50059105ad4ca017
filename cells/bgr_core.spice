* bgr_core drawn core
.include bgr_mirror.spice
.include bgr_amp.spice
.include bgr_res.spice
.include bgr_pnp.spice
.include bgr_power.spice
.include bgr_trim.spice
.subckt bgr_core vdd vss out pg vref na kick bias hold en trim6 trim5 trim4 trim3 trim2 trim1 trim0
xmir vdd vddc pg na nb vref bgr_mirror
* tb on the non-inverting input: node b has the higher impedance, so only this way is negative feedback
xamp vdd vddc vss tb ta out kick bias en hold bgr_amp
xres vss na ta nb tb ne vref r2b bgr_res
xtrim vdd vss r2b trim6 trim5 trim4 trim3 trim2 trim1 trim0 bgr_trim
xpnp vss na ne bgr_pnp
xpow vdd vss en pg vref kick vddc bgr_power
.ends bgr_core
