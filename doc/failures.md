# Design failures

Each failure met while designing visbgr: what failed, its cause, its fix. Every figure is
from the schematic (estimated wire loads). Figures of the failing circuits come from
`signoff sim` or hand ngspice runs at the corner named, on the cells of that time. Figures
of the present circuit ("now reads", "keep 100 of 100") come from `signoff run` in `.ci/run`
on a clean clone of commit 353131c.

## 1. The first cut oscillated at power-up
- **Failed:** the dc bench at tt read VREF = 1.595 V and 59 uA; the trace swung between 0.8
  and 1.76 V (signoff sim, dc, tt).
- **Cause:** the Ahuja buffer ran on 0.12 uA. Above gm_cg/Cc the compensation path acts as a
  conductance from out into o1, and with the second stage it forms a complex pole pair at
  sqrt(gm2 gm_cg / (C_o1 C_out)), about 300 kHz there. The loop gain (double injection)
  peaked at that frequency, and its phase margin was negative.
- **Fix:** more current in the buffer: 0.5 uA, then about 1 uA (W = 16, L = 20 sources;
  0.71 to 1.23 uA over the corners). With the later changes (a strong-inversion mirror:
  9 pF on out instead of 13 pF) the loop bench reads a phase margin of 80 to 88 deg and a
  gain margin of 11 to 17 dB at the five corners. In that final circuit, 0.12 uA (two
  stacked unit devices) still left the loop unstable, and 0.5 uA gave 4 dB of gain margin
  at ss, -40 C (hand runs of the loop bench on variants of the amplifier).

## 2. The second stage gave a systematic offset
- **Failed:** with the second-stage device made short (L = 2) to cut the capacitance at o1,
  VREF moved by 9 to 15 mV at tt.
- **Cause:** the first stage's gain is only about 40 dB. o1 settles wherever the second stage
  carries its load current, and any gap between o1 and d1 becomes an input offset: 60 mV
  of gap gave 7 mV at VREF, through the offset gain of 9.
- **Fix:** the second stage is made of copies of the load finger (W = 3, L = 20), run at
  the load's current density, so o1 sits at d1 at every corner.

## 3. Supply rejection 33 dB at 10 kHz
- **Failed:** the psrr bench read 33.2 dB at tt against the 40 dB row.
- **Cause:** the buffer's gate bias came from a PMOS diode whose NMOS sink had L = 2. That
  bias followed VDD only to within 6 %, so xo did too, and Cc injected the difference into
  o1. The pair then needed about 3 mV of input error at 10 kHz.
- **Fix:** the common-gate devices now take their gate from pb, the current sources' own
  bias (W = 16, L = 1, deep weak inversion, so the sources keep their VSD), and the bias
  cell's NMOS has L = 8. With that, xo followed VDD to within 1 %, and the psrr bench read
  53 to 68 dB at 10 kHz. After the later changes (failures 5 and 6) it reads 42 to 45 dB:
  above the 40 dB row, but under the plan's 46 dB target. Which path limits it now is not
  analysed yet; raising the tail current to 3 uA (more loop gain at 10 kHz) did not help,
  it read 40 to 43 dB.

## 4. A limit cycle at ff, -40 C, 1.98 V
- **Failed:** the dc bench at ff_cold read VREF = 1.78 V and 88 uA.
- **Cause:** at power-up the start-up's pull-down drags out (pg) to ground, and Cc drags xo
  with it, down to 0 V. The common-gate device is then off and the loop has no
  compensation, so it locked into a large oscillation.
- **Fix:** nfet clamps from VDD to xo and xd (gate on VDD). They conduct only when those
  nodes fall a threshold below VDD, and never at the operating point.

## 5. Start-up relaxation at -40 C and 1.62 V
- **Failed:** the startup bench at ff_cold (and at ss_cold in some variants) read
  settle_us = 300: VREF kept cycling between about 0.9 and 1.6 V.
- **Cause:** after the start-up releases pg from ground, the amplifier slews pg up and
  overshoots the operating point by about 0.1 V before o1 recovers. With the mirror in weak
  inversion (W/L = 36/20), the core's dead zone (Q1 off, no error signal) lay only 15 to
  30 mV of pg above the operating point. The overshoot landed in it, the start-up fired
  again, and so on.
- **Tried, did not fix it:** a weaker pull-down (L = 4, 8, 16); a delay capacitor on the
  start-up's output; a PMOS pull-down driven straight from the comparator; a faster output
  stage (24 units). Each changed which corner failed; none cured it.
- **Fix:** the mirror runs in strong inversion: three strings of two W = 4, L = 20 devices,
  VSG about 1.04 V. That puts the dead zone about 90 mV of pg above the operating point and
  also halves the mirror's mismatch. All five corners now settle, at 1.62 V and at 1.98 V,
  with 0.1 us and 0.2 us maximum steps.

## 6. Yield 86 % at -40 C
- **Failed:** yield_5pct at tt, 1.62 V read 0.86 at -40 C and 0.90 at 125 C; VREF sigma was
  19 mV (signoff sim, yield, tt, 100 samples).
- **Cause:** a 40-sample DC Monte Carlo of the core at 27 C put the amplifier's in-circuit
  input offset at 1.9 mV sigma, against a 0.7 mV budget. The pair's own share is only about
  0.7 mV. The rest came from the buffer sources (1 uA each, L = 10) and the load, which
  carried three times the pair's current: their current mismatch enters directly, divided
  by gm1 of the 0.5 uA pair halves.
- **Fix:** 2 uA tail; pair 960 um2 a side; buffer sources at L = 20; four load fingers
  a side. The in-circuit offset is now about 1.05 mV sigma (40-sample DC Monte
  Carlo, 27 C). The yield runs at the tt, ss and ff processes keep 100 of 100 samples
  within 5 % at -40 and 125 C (VREF sigma about 10 mV, signoff run, schematic).
