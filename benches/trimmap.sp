visbgr trim map: VREF over the codes, and the drift at the end codes
.include ../cells/visbgr.spice
xdut vdd 0 vref en t6 t5 t4 t3 t2 t1 t0 visbgr
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
vsup vdd 0 {vdd}
cload vref 0 5p

* code as a voltage, decoded to ideal 1.8 V logic pins
vcode code 0 64
bc c 0 v=floor(v(code) + 0.5)
bt6 t6 0 v=1.8 * (floor(v(c) / 64) - 2 * floor(v(c) / 128))
bt5 t5 0 v=1.8 * (floor(v(c) / 32) - 2 * floor(v(c) / 64))
bt4 t4 0 v=1.8 * (floor(v(c) / 16) - 2 * floor(v(c) / 32))
bt3 t3 0 v=1.8 * (floor(v(c) / 8) - 2 * floor(v(c) / 16))
bt2 t2 0 v=1.8 * (floor(v(c) / 4) - 2 * floor(v(c) / 8))
bt1 t1 0 v=1.8 * (floor(v(c) / 2) - 2 * floor(v(c) / 4))
bt0 t0 0 v=1.8 * (v(c) - 2 * floor(v(c) / 2))

.control
save v(vref)
shell rm -f trimmap.dat trimdrift_0.dat trimdrift_127.dat
set appendwrite

* each bit's carry, 2^k - 1 to 2^k, and the end codes, at three temperatures
* The segments are in series, so every carry of bit k steps by the same amount:
* these codes bound every step of the map.
foreach t -40 27 125
  option temp=$t
  foreach c 0 1 2 3 4 7 8 15 16 31 32 63 64 127
    alter vcode dc=$c
    op
    wrdata trimmap.dat v(vref)
  end
end

* drift at the end codes; the drift bench reads mid-code
alter vcode dc=0
dc temp -40 125 5
wrdata trimdrift_0.dat v(vref)
alter vcode dc=127
dc temp -40 125 5
wrdata trimdrift_127.dat v(vref)
.endc
.end
