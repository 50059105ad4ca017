* bgr_core drawn core
.include bgr_mirror.spice
.include bgr_amp.spice
.include bgr_res.spice
.include bgr_pnp.spice
.subckt bgr_core vdd vss out pg vref na kick
xmir vdd pg na nb vref bgr_mirror
* tb on the non-inverting input: node b has the higher impedance, so only this way is negative feedback
xamp vdd vss tb ta out kick bgr_amp
xres vss na ta nb tb ne vref bgr_res
xpnp vss na ne bgr_pnp
.ends bgr_core
