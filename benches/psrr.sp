visbgr psrr: supply rejection at 10 kHz and DC
.include ../cells/visbgr.spice
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
* {vdd} with a 1 V AC signal; the DC point is the same as the dc bench's
vsup vdd 0 dc {vdd} ac 1
cload vref 0 5p
.control
save v(vref)
op
let vref_op = v(vref)
echo "vref_op = $&vref_op"
ac dec 20 1 1e6
wrdata psrr.dat v(vref)
let rej = -db(v(vref))
meas ac rej10k find rej at=10e3
meas ac rejdc find rej at=1
let vop = op1.vref_op
if abs(vop - 0.6) <= 0.03
  echo "psrr_10k_db = $&rej10k"
  echo "psrr_dc_db = $&rejdc"
else
  echo "psrr: operating point VREF = $&vop V is more than 5 % from 0.6 V; no figure"
end
.endc
.end
