visbgr modes: en pulses, en in the supply ramp, en low through a dip, slow en edges
.include ../cells/visbgr.spice
* Six copies, each with its own supply and en driver (1 kOhm), in the order modes.py reads.

* en low for 1 us while running
vs1 vdd1 0 pwl(0 0 10u {vdd})
ve1 ed1 0 pwl(0 0 10u {vdd} 300u {vdd} 300.1u 0 301.1u 0 301.2u {vdd})
re1 ed1 en1 1k
* trim at mid-code: trim6 high, the rest low
x1 vdd1 0 vref1 en1 vdd1 0 0 0 0 0 0 visbgr
c1 vref1 0 5p

* en low for 10 us while running
vs2 vdd2 0 pwl(0 0 10u {vdd})
ve2 ed2 0 pwl(0 0 10u {vdd} 300u {vdd} 300.1u 0 310.1u 0 310.2u {vdd})
re2 ed2 en2 1k
* trim at mid-code: trim6 high, the rest low
x2 vdd2 0 vref2 en2 vdd2 0 0 0 0 0 0 visbgr
c2 vref2 0 5p

* en rising halfway through a 200 us supply ramp, then following VDD
vs3 vdd3 0 pwl(0 0 200u {vdd})
ve3 ed3 0 pwl(0 0 100u 0 100.1u {vdd/2} 200u {vdd})
re3 ed3 en3 1k
* trim at mid-code: trim6 high, the rest low
x3 vdd3 0 vref3 en3 vdd3 0 0 0 0 0 0 visbgr
c3 vref3 0 5p

* en low at 300 us, then VDD dips to 0.5 V for 30 us with en still low
vs4 vdd4 0 pwl(0 0 10u {vdd} 350u {vdd} 351u 0.5 381u 0.5 382u {vdd})
ve4 ed4 0 pwl(0 0 10u {vdd} 300u {vdd} 300.1u 0)
re4 ed4 en4 1k
* trim at mid-code: trim6 high, the rest low
x4 vdd4 0 vref4 en4 vdd4 0 0 0 0 0 0 visbgr
c4 vref4 0 5p

* en ramped up over 1 ms
vs5 vdd5 0 pwl(0 0 10u {vdd})
ve5 ed5 0 pwl(0 0 100u 0 1.1m {vdd})
re5 ed5 en5 1k
* trim at mid-code: trim6 high, the rest low
x5 vdd5 0 vref5 en5 vdd5 0 0 0 0 0 0 visbgr
c5 vref5 0 5p

* en ramped down over 1 ms
vs6 vdd6 0 pwl(0 0 10u {vdd})
ve6 ed6 0 pwl(0 0 10u {vdd} 200u {vdd} 1.2m 0)
re6 ed6 en6 1k
* trim at mid-code: trim6 high, the rest low
x6 vdd6 0 vref6 en6 vdd6 0 0 0 0 0 0 visbgr
c6 vref6 0 5p

.control
save v(vref1) i(vs1) v(vref2) i(vs2) v(vref3) i(vs3) v(vref4) i(vs4) v(vref5) i(vs5) v(vref6) i(vs6)
tran 0.5u 1.4m 0 0.5u
wrdata modes.dat v(vref1) i(vs1) v(vref2) i(vs2) v(vref3) i(vs3) v(vref4) i(vs4) v(vref5) i(vs5) v(vref6) i(vs6)
.endc
.end
