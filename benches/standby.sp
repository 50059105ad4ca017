visbgr standby: supply current with en low, and with en undriven
.include ../cells/visbgr.spice
* en held low through a 1.8 V logic driver's 1 kOhm
vsup vdd 0 pwl(0 0 10u {vdd})
ven end 0 0
ren end en 1k
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
cload vref 0 5p
* en and the trim pins left open: their keepers must hold them low
vsupf vddf 0 pwl(0 0 10u {vdd})
xflt vddf 0 vreff enf tf6 tf5 tf4 tf3 tf2 tf1 tf0 visbgr
cloadf vreff 0 5p
.control
save i(vsup) i(vsupf) v(vref) v(vreff) v(enf) v(tf6) v(tf5) v(tf4) v(tf3) v(tf2) v(tf1) v(tf0)
tran 1u 1.2m 0 1u
let idd = -i(vsup)*1e9
let idd_open = -i(vsupf)*1e9
let vref_mv = abs(v(vref))*1e3
let vref_open_mv = abs(v(vreff))*1e3
let en_open_mv = abs(v(enf))*1e3
* the open trim pins' levels summed, a bound on the highest
let trim_open_mv = 1e3 * (abs(v(tf6)) + abs(v(tf5)) + abs(v(tf4)) + abs(v(tf3)) + abs(v(tf2)) + abs(v(tf1)) + abs(v(tf0)))
meas tran idd_na avg idd from=1.1m to=1.2m
meas tran vref_off_mv max vref_mv from=1.1m to=1.2m
meas tran idd_open_na avg idd_open from=1.1m to=1.2m
meas tran vref_open_mv max vref_open_mv from=1.1m to=1.2m
meas tran en_open_mv max en_open_mv from=1.1m to=1.2m
meas tran trim_open_mv max trim_open_mv from=1.1m to=1.2m
.endc
.end
