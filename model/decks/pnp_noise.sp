visbgr model: pnp VEB noise at one current
* tight tolerances: offsets and ratios are differences of node voltages
.option reltol=1e-6 vntol=1e-10
.include {header}

* one W3p40 unit on a noiseless current: v(e) carries VEB's own noise
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
ie 0 e dc {current} ac 1

.control
op
noise v(e) ie dec 10 {f_low} {f_high}
setplot noise1
wrdata {out}_noise.dat onoise_spectrum
.endc
.end
