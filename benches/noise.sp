visbgr noise: VREF density at 1 kHz
.include ../cells/visbgr.spice
* trim at mid-code: trim6 high, the rest low
xdut vdd 0 vref en vdd 0 0 0 0 0 0 visbgr
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
vsup vdd 0 dc {vdd} ac 1
cload vref 0 5p
.control
op
let vref_op = v(vref)
echo "vref_op = $&vref_op"
* one frequency point, 1 kHz: the output density there is the figure
noise v(vref) vsup lin 1 1e3 1e3
setplot noise1
let vn_1k_uv = onoise_spectrum * 1e6
let vop = op1.vref_op
if abs(vop - 0.6) <= 0.03
  echo "vn_1k_uv = $&vn_1k_uv"
else
  echo "noise: operating point VREF = $&vop V is more than 5 % from 0.6 V; no figure"
end
.endc
.end
