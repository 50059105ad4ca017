visbgr loop: double injection between out and pg
.include ../cells/bgr_core.spice
.include ../cells/bgr_startup.spice

vsup vdd 0 {vdd}
* trim at mid-code: trim6 high, the rest low
xcore vdd 0 out pg vref na kick bias st en vdd 0 0 0 0 0 0 bgr_core
xsu vdd 0 pg na kick bias st en bgr_startup
* en tied to VDD through a 1 kOhm driver
ren vdd en 1k
cload vref 0 5p

* probe, the only ideal elements: v(pg) = v(out) + vinj; iinj drives a current into out
vinj pg out dc 0 ac 1
iinj 0 out dc 0 ac 0

.control
op
print v(vref) > vref_op.dat
* voltage injection
ac dec 20 1 1g
wrdata loop_v.dat v(out) v(pg) v(xcore.ta) v(xcore.tb)
* current injection, 1 A into out
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
wrdata loop_i.dat v(out) v(pg) i(vinj)
.endc
.end
