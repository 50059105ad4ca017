# Design failures

Each failure met while designing visbgr: what failed, its cause, its fix. Notes 1 to 6 come
from the schematic with estimated wire loads: failing circuits from `signoff sim` or hand
ngspice runs at the corner named, "now reads" from `signoff run` in `.ci/run` on a clean clone
of commit 353131c. Notes 7 to 11 come from `signoff sim` and hand ngspice runs on the
schematic (wire loads removed from the drawn blocks) at the corner named, on the cells of
that attempt, except where a note names the extracted core (the CI run or `make crossings`
of commit 45b444e); the figures of the final circuit are those of the README. Note 12 comes
from the model bench (`signoff sim signoff/visbgr.toml model` at the five corners, extracted
core) on commits 1066cf1 and 69c7f71. Notes 13 and 14 come from the redrawn resistor array and
channels (review findings R18 to R20): `signoff run signoff/bgr_core.toml --only drc,lvs` and
`make layout`'s extraction on the working copy before commit 950c450. Notes 15 to 23 come
from the start-up and power-down work: hand ngspice runs and `signoff sim ... --schematic`
at the corners named, on the working copies before commits 3fe965e and 016298d, and notes 25 and 26
from `signoff sim signoff/visbgr.toml yield --samples 100` and `rampdip` on the extracted core. Note 24
comes from `signoff run signoff/bgr_core.toml` on the layout before commit 5ad802d. Notes 29 to 39
come from a first cut of the supply-dip work (the design review's S5 to S7), which is not
landed: `signoff sim` of its dips, peaks, modes and standby benches (with `--schematic`
where a note says schematic, otherwise on the extracted core) and hand ngspice runs of
their decks, on working copies after commit 79fa3c7. Its sign-off run failed rows that this
commit meets (note 40), so the circuit of these notes is not the one in `cells/`.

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

## 7. The input pair in triode at fs, 125 C, 1.62 V
- **Failed:** with the fs_hot corner locked, the loop bench read a DC loop gain of 59.7 dB,
  psrr 27.8 dB at 10 kHz and at DC, drift 122.8 ppm/C and VREF 0.589 V (signoff sim at
  fs_hot, commit ecaf89c).
- **Cause:** this kit's fs section has fast PMOS and slow NMOS. At 125 C the taps fall to
  0.33 V, the pair's source sits at 0.84 V and the NMOS load's VGS is 0.62 V (W/L = 3/20,
  2.7 uA a side, Vov 0.24 V), so the pair kept 0.21 V of VSD against a VDSAT of 0.20 V
  (hand `.op`). Its output conductance made the first stage's gain about 8. The Ahuja
  buffer's sources sat in triode too (VSD 0.29 V against 0.31 V): at fs, 125 C the PMOS
  units are in strong inversion, and the common-gate devices shared their gate pb.
- **Attempt 1:** load and second-stage fingers W = 3 to W = 6 at L = 20. The load's VGS
  fell by 84 mV and fs_hot read 75.1 dB of loop gain and 43.4 dB of rejection. The start-up
  then cycled at ss_cold and ff_cold (settle_us = 300, the dc bench at ss_cold read
  1.013 V): the second stage's gate area on o1 doubled, o1 slewed late, pg overshot into the
  core's dead zone and the start-up fired again (the mode of note 5).
- **Attempt 2:** second stage back to six W = 3 fingers with a 6-unit PMOS load, at the
  load's current density. Start-up settled at every corner, but fs_hot read 39.5 dB of
  rejection at 10 kHz and 39.9 dB at DC.
- **Attempt 3:** the common-gate devices on their own gate pc, a quarter-size PMOS diode
  fed one unit, about one Vov under pb, and L = 1 to 4 for output resistance. The buffer's
  sources then kept 0.46 V of VSD at fs_hot, and rejection at 10 kHz rose to 54 to 63 dB
  at four corners, but fs_hot still read 40.3 dB (40.6 dB at DC). See note 8.

## 8. Supply rejection at fs, 125 C set at DC by the pair's body
- **Failed:** after note 7's attempts, psrr at fs_hot equalled its DC value (40.6 dB): no
  loop gain was short at 10 kHz, the error was there at DC.
- **Cause:** an AC run with VDD split between the blocks put the whole error in the
  amplifier: 0.86 mV of input error per volt of VDD at fs_hot against 0.037 mV/V at tt.
  Replacing pb by an ideal copy of VDD changed nothing; taking the pair's bulk to a quiet
  supply cut it to 0.022 mV/V. The pair's n-well on VDD moves its threshold, and with the
  pair near triode the first stage turns that common-mode step into an input error.
- **Tried:** the pair's bulk on its source cs. The body effect then no longer lifted cs and
  the pair fell back into triode (VSD 0.17 V, VREF 0.563 V at fs_hot); rejection at 10 kHz
  fell to 35 to 41 dB at every corner, so the bulk stays on VDD.
- **Fix:** more VSD for the pair, so the first stage rejects the common mode. The taps moved
  from k = 2/3 to 3/4 (fs_hot 45.6 dB), then the load went to W/L = 12/20 with a 3-unit
  second stage at its density (o1 keeps the small gate area of attempt 2): 50.2 dB at
  fs_hot and 48.9 to 62.1 dB at the locked corners. The crossing sweep then found 42.0 dB at
  sf, low R and C, -40 C, 1.62 V, where k = 3/4 leaves the tail 0.12 V of VSD; k = 17/24
  (7 : 17 units) balances the two ends: 45.9 dB there and 47.9 dB at fs_hot (schematic,
  crossing sweep), 51.4 dB at fs_hot on the extracted core.

## 9. The rejection path at 10 kHz
- **Found:** with the first stage out of triode, the rejection at 10 kHz follows the loop
  gain left there, as the review expected. At tt the psrr bench reads 76 dB at DC and 51 dB
  at 10 kHz on the schematic and 57 dB on the extracted core. At fs_hot the DC floor (49 to 51 dB) sets it.
- **Fix:** none beyond note 8. A smaller Cc would raise the loop gain at 10 kHz, but the
  gain margin (12 dB at ss_cold) and the start-up at -40 C limit it.

## 10. VREF sigma over the plan's 7.5 mV budget
- **Failed:** after notes 7 and 8, VREF sigma over the yield runs reads 7.8 to 8.8 mV on the
  schematic and 8.1 to 9.2 mV on the extracted core (README), against a budget of 7.5 mV.
  Every group keeps 100 of 100 samples within 5 %.
- **Cause:** 100-sample runs at tt, 27 C, 1.62 V (schematic, same seeds) with one part
  enlarged at a time put most of the spread in the amplifier: the base read 8.26 mV; the pair
  at twice its area 7.41 mV; the Ahuja buffer's sources at four times their area (two
  W = 32, L = 20 in series) 6.97 mV; the load mirror at four times its area (two W = 24,
  L = 20 in series) 7.28 mV. Roughly 5 mV each comes from the pair, the buffer sources and
  the load.
- **Tried, not kept:** the pair at twice its area dropped psrr_10k to 33.8 to 37.2 dB at the
  five corners with DC unchanged (49 to 87 dB), and Ct at 62 x 62 um did not restore it. The
  larger buffer sources slowed the start-up at ss_cold to 146 us; the larger load did the
  same (191 us) and left VREF at 0.758 V at ff_cold; both together failed four rows. Each
  was a `signoff sim --schematic` at the five corners.
- **Left open:** the budget is the plan's, not a row, so it is recorded here and in the
  pending yield_3pct stretch row.

## 11. Rejection under the plan's target at sf, -40 C, 1.62 V
- **Failed:** the crossing sweep reads 45.5 dB at 10 kHz at sf, low R and C, -40 C, 1.62 V on
  the extracted core (doc/crossings.md), under the plan's 46 dB; the row's 40 dB holds.
- **Cause:** slow PMOS at -40 C. The pair's VSG is 0.88 V (its n-well on VDD adds 65 mV of
  threshold), so its source sits at 1.44 V and the tail keeps 0.18 V of VSD against a VDSAT of
  0.16 V (hand `.op`, schematic).
- **Tried:** k = 3/4 read 42.0 dB there; k = 17/24 reads 45.9 dB (schematic) and 45.5 dB
  (extracted). A pair of W = 24, L = 10 fingers (same area, lower VSG) read 48.6 dB there,
  but 45.3 to 47.2 dB at the five locked corners, against 47.9 to 61.9 dB now. Both changes
  that grew the pair's junctions on its n-well, which sits on VDD, lowered the 10 kHz
  rejection (this one and note 10's), so that coupling is the likely path; it was not
  isolated. Not kept.
- **Left open:** listed in signoff/pending with its figure.

## 12. A step in the model's offset fit at 90 C
- **Failed:** the model bench read err_mv = 0.297 at ff_cold and ff_hot, with the model 0.3 mV
  under the transistors at 90 C alone and within 0.08 mV at every other temperature.
- **Cause:** the amplifier fixture at 1.98 V read a systematic offset of -285 uV at 90 C
  against -240 +- 2 uV at 85 and 95 C. The offset is the difference of two input nodes at
  about 0.4 V, and ngspice's default reltol of 1e-3 lets Newton stop anywhere within a few
  tens of uV there. Times the offset gain of 8.44 V/V, that is the 0.3 mV.
- **Fix:** every model deck runs at reltol = 1e-6 and vntol = 1e-10. The same point reads
  -241.1 uV, and err_mv falls to 0.094 mV at ff. The bench's time is unchanged (30 s a
  corner).

## 13. The strapped resistor array failed DRC
- **Failed:** the first build with every resistor ring strapped to vss failed DRC (LVS
  matched): 1888 mcon and 58 metal and via vertices off the 5 nm grid (x.1b), 161 mcon
  narrower than 0.17 um, and 174 mcon not enclosed by met1 (met1.4).
- **Cause:** the strap's mcon were spread evenly between the ring's ends, and the links run
  over the pads took the pads' middles, both off the grid. Each strap also stopped at its
  last mcon's centre.
- **Fix:** the layout script snaps every box and square to the 5 nm grid, and each strap
  runs 0.065 um past its last mcon. DRC is clean.

## 14. out still coupled twice as much to ta as to tb
- **Failed:** with each input between vss guards in the amplifier's channel, the extracted
  core read 0.401 fF from out to ta against 0.216 fF to tb.
- **Cause:** the core's channel ran out four tracks from ta and five from tb over about
  155 um.
- **Tried:** out on the amplifier's top track read 0.772 and 0.587 fF, because it then runs
  just under the pair's gates. Moved 3, 6 or 9 tracks up from beside vdd, it read 0.39 to
  0.40 and 0.20 to 0.22 fF, so the amplifier's channel was not the cause.
- **Fix:** out runs between vdd and vss in the core's channel: 0.210 fF to ta, 0.216 fF to tb.

## 15. Start-up current into the taps slammed the amplifier
- **Failed:** the first start-up for the power-down work pushed its current into the taps
  to steer the amplifier. At the release the amplifier's output was slammed and VREF
  overshot.
- **Cause:** the Ahuja buffer carries about 1 uA, so the compensated output slews slowly,
  and the kick that woke the bias cell overdrove it: pc fell to 0.2 V and o1 went high.
- **Fix:** the start-up pulls pg down through a few bias units from kick, and st joins the
  first stage's outputs (xho) while it acts, so the amplifier neither fights the pull-down
  nor slams pg.

## 16. A pg stop derived from the bias cell parked the core
- **Failed:** a stop that held pg at a VSG set by the amplifier's bias cell left the core at
  0.57 of its nominal current at tt.
- **Cause:** the bias cell's current is PTAT while the core's branch current is nearly flat,
  and the two spread by 1.7 times over the corners, so no fixed stop suits every corner.
- **Fix:** no stop on the current. The release waits for the replica comparator (Q1
  conducting), and only the headroom stop (note 18) holds pg, which depends on VDD alone.

## 17. o1 held at vss made a relaxation oscillation at the release
- **Failed:** with o1 pulled to vss while the start-up acted, the core oscillated between
  the start-up and the release.
- **Cause:** at the release the second stage started from cut-off and the output swung
  past the operating point before the loop caught it.
- **Fix:** st joins o1 to d1 instead (xho), so the second stage sits at its operating point
  when released, and the replica waits for a fifth of M1's current.

## 18. A 1 ms ramp overshot to 0.76 V at -40 C
- **Failed:** slow ramps at the cold corners peaked at 0.76 V.
- **Cause:** near VDD = 1.3 V, M1 leaves saturation while M3, draining into 0.6 V, does not,
  so VREF runs ahead of na and the comparator releases into too much current.
- **Fix:** the headroom stop xhs opens the pull-down while na is within a threshold of pg,
  however slowly VDD rises.

## 19. The first power-down drew 8 to 24 uA
- **Failed:** with en low, the supply current was 8 to 24 uA.
- **Cause:** Iw was cut at the bottom of its string, so wn floated high and every NMOS copy
  of it turned on.
- **Fix:** the header xsh cuts the string at the top (vs), so wn falls to vss.

## 20. Standby 54 nA at fs, 125 C
- **Failed:** with en low, fs_hot read 54 nA against the 10 nA off level.
- **Cause:** leakage of the lvt PMOS in the mirror, the amplifier and the start-up, whose
  gates were pulled to their sources but whose sources stayed on VDD.
- **Fix:** regular-Vt headers: xhd feeds the mirror and the amplifier (vddc), xsh the
  start-up (vs). fs_hot now reads 2.4 nA (schematic).

## 21. The switched rail and the power-down pulls
- **Failed:** PMOS bodies on vddc forward-biased their junctions when vddc fell and stalled
  the simulator. With pg pulled to vdd in power-down, fs_hot read 28 nA.
- **Cause:** a body on a switched rail is a diode to vdd. pg at vdd puts the full supply
  across the lvt NMOS of the second stage, and the load xp2 conducts backwards from pg into
  vddc.
- **Fix:** every n-well stays on vdd. pg, pb and pc are pulled to vddc, which floats with the
  header off, so nothing holds a full supply across an lvt device.

## 22. The headroom stop's body cost 5 dB of rejection
- **Failed:** with xhs's body on na, fs_hot read 42.8 dB at 10 kHz, against 47.4 dB with
  the body on vdd.
- **Cause:** a body on na moves the device's threshold with the core's own node, which
  couples VDD into pg.
- **Fix:** body on vdd, W/L raised to 4/0.5 to keep the trip point.

## 23. Overshoot after a dip and on waking
- **Failed:** the rampdip bench read 1.47 V after the 30 us dip to 0.5 V at tt, and waking
  10 us after power-down peaked at 0.65 to 0.71 V at the five corners.
- **Cause:** two. After the dip Iw restarts slowly through its long string, so st rose only
  to 0.5 to 0.7 V and did not join o1 to d1; o1, left high by the dip, drove the second stage
  to pull pg down freely. On waking the bias cell was already awake, so the pull-down ran at
  its full 50 mV/us, and the comparator at -40 C takes 2 to 3 us to decide.
- **Tried:** a regular-Vt pull-up on st from c2 (0.42/8) cut the dip to 0.64 to 0.69 V but
  delayed the release, 0.76 V at ss_cold on the 10 us ramp; a weaker st pull-down delayed it
  more, 0.81 V on waking at ss_cold; pg pulled to vdd in power-down read 0.75 V on waking at ss_cold and 28 nA standby at
  fs_hot (note 21); a 0.42/20 pull-up on st read 0.79 to 0.86 V at the cold corners.
- **Fix:** three pull-down units instead of six, and the st pull-up from c2 at 0.42/4. On the
  schematic every 10 us, 1 us and 1 ms ramp, the dip and the wake peak at 0.628 V at most,
  and waking 10 us after power-down at 0.647 V (fs_hot). Start-up at ss_cold, 1.62 V takes
  69.7 us, over the 50 us aim.

## 24. The power-down block's drops failed DRC
- **Failed:** with bgr_power drawn on the pnp array and its pins brought down to the core's
  channel in met4, DRC failed met3.6 (met3 area at least 0.24 um²): 14 errors in KLayout's
  deck and 42 in Magic's.
- **Cause:** each via2 and via3 stack had only its 0.4 um met3 pad, 0.16 um².
- **Fix:** a 0.5 um met3 square at every stack. DRC is clean.

## 25. Mismatch samples chattered at -40 C
- **Failed:** with three pull-down units (note 23), the yield bench at ss_cold, -40 C,
  1.62 V left 8 of 100 samples unsettled at 300 us, VREF up to 1.04 V, so 93 of 100 sat
  within 5 % against the locked 95.
- **Cause:** at the operating point na sat only 11 mV above r at -40 C, because the replica
  took a fifth of M1's current and Q1 carries little more there. The comparator's own
  mismatch is a few mV, so in those samples c2 stayed near its threshold and st toggled
  every 10 us, and the pull-down kept pulling pg down against the amplifier.
- **Tried:** the replica at a twelfth of M1 alone, and at an eighth with a larger
  comparator, each gave 100 of 100 within 5 % at ss_cold (start-up at most 80.2 and
  80.7 us).
- **Fix:** both, the replica at a twelfth (W/L = 1/40) and the comparator's pair at 4/4
  with its mirror at 2/8. na now sits 23 to 63 mV above r over the corners, and every
  sample settles (at most 80.05 us at ss_cold, 66.5 us at tt). The replica's smaller
  current also brings the start-up's own draw to 0.51 uA at tt.

## 26. The dip's peak at fs, 125 C sits at the row's limit
- **Failed:** not a miss, a thin margin: with note 25's replica, the rampdip bench on the
  extracted core reads 0.6597 V after the dip at fs_hot against the 0.66 V row (0.635 V
  with the replica at a fifth).
- **Cause:** after the dip Iw restarts slowly through its long string (note 23), so the
  bias flag's sink is still near zero when VDD returns and the flag reports a running bias
  cell while that cell still carries well under its nominal current. At 125 C Q1 conducts
  early, so the core is released at about 45 % of its current 4 us after VDD returns, and
  the amplifier, still on a weak bias, pulls pg 33 mV past its operating point.
- **Tried:** the replica at an eighth read 0.661 V; a bias-flag sink of 2 Iw read 0.658 V;
  a pull-up holding pg at vs until the flag rises read 0.659 V. None was kept.
- **Left open:** the row is met. A bias flag that does not lean on Iw would remove the
  cause; it is not built.

## 27. Balancing the drift at tt left fs, 125 C over the project's 25 ppm/C
- **Failed:** with R0's piece lengthened from 13.5 to 14.32 um so that VREF at -40 C and
  125 C were equal at tt, the drift bench on the schematic read 21.95 ppm/C at tt but
  29.84 ppm/C at fs_hot, against the project's 25. VREF fell 0.9 mV more than at tt
  between 50 and 125 C.
- **Cause:** the amplifier's systematic offset. A probe of v(ta) - v(tb) read 245 to 264 uV
  over temperature at tt but 290 uV at 40 C rising to 364 uV at 120 C at fs, 1.62 V, and
  8.44 V/V of offset gain turns that rise into 0.6 mV at VREF. The second stage's input
  fingers sat at the load mirror's current density while the stage's load sinks more than
  that, so o1 had to stand above d1 by an offset, and the first stage's gain falls at
  125 C at fs.
- **Tried:** the Ahuja buffer's sources drawn as four unit devices (offset 235 to 295 uV,
  a partial cure); the second-stage load at 3.3, 2.7 and 2.4 units (offset at 120 C: 486,
  236 and 95 uV). The load at 2.4 units was signed off once (run of commit 44cf038 on a
  clean clone): every drift reading was under 25 ppm/C, but the peak after the rampdip
  bench's dip rose from 0.6597 to 0.6657 V at fs_hot, over the project's 0.66 V, because
  the weaker load pulls pg back up more slowly after the release.
- **Fix:** the load back at 3 units and the second stage's six input fingers widened from
  W = 3 to 3.6 um, the same balance without a weaker pull-up. On copies of that run's
  extracted netlist with the two sizes edited, fs_hot read 24.24 ppm/C and a dip peak of
  0.6577 V, and the drift read 21.8 to 22.7 ppm/C at the other corners with at least
  70.9 deg of phase margin. R0's piece is 14.68 um (equal ends at tt) and R2's 40.35 um.

## 28. The model's code map missed the transistors by a quarter step at fs, 125 C
- **Failed:** the model bench's first trim map read 0.226 of a step from the transistors'
  at fs_hot (the schematic; every other corner under 0.02), against the project's quarter
  step.
- **Cause:** not the trim. The mirror's fit, a quadratic in M3's drain voltage over 0.3 to
  1.0 V, had the slope at VREF wrong by a factor of two at 125 C, and the code map moves
  VREF, so M3's drain, by ±6 %.
- **Fix:** a quartic over 0.3 to 0.9 V, within a few tens of ppm of the mirror's own sweep.
  The map then agrees within 0.10 step at fs_hot, and the model's VREF error moves from
  0.076, 0.096, 0.223 and 0.110 mV to 0.090, 0.064, 0.167 and 0.115 mV at tt, ss_cold,
  fs_hot and ff (model bench on the schematic, hand runs). The mirror is still fitted at
  the tt branch current, about 12 % under its current at 125 C, which is most of what is
  left at fs_hot.

## 29. A partial dip wound the loop up
- **Failed:** VDD to 1.1 V for 30 us at tt peaked at 0.952 V, and 0.962 V with 0.1 us edges
  (dips bench on the previous design, schematic, `signoff sim --schematic`).
- **Cause:** the design review's S5. M1 lost its headroom, the amplifier drove pg to vss
  and its first stage wound up; when VDD returned the mirror ran at full VSG until the
  second stage slewed pg back. The headroom flag h saw the dip but gated only the pull-down.
- **Fix:** the first stage is held firmly (o1 joined to d1) while h is high: holdh, from
  the start-up, drives a second hold switch in the amplifier, an lvt device of W/L = 2/0.5
  beside the start-up's own 0.42/1 one, drawn in the core. h rises only to na (about 0.46 V
  at fs, 125 C), so an lvt device reads it. A second headroom device on VREF (xh3) watches
  M3, which loses its headroom first at 125 C. The family then peaks at 0.64 V at most at
  four corners; at ss_cold the 0.9 V dip still reaches 0.90 V (note 39).

## 30. The valid flag's delay ran out early after a dip
- **Failed:** ok rose 3 us after VDD returned from a 1.1 V dip at ff_cold, while VREF still
  sat 8 % low.
- **Cause:** the delay's sink was a copy of the bias cell's NMOS side (kick), and the
  wake-up lifts kick far above its operating level while the cell restarts after a dip.
- **Fix:** the sink is Iw/8 (two 0.5/20 NMOS in series on wn), which restarts slowly after
  a dip, so the delay only grows. A first cut of the sink at W = 0.42, L = 20 stopped every
  ss bench at its operating point (the model bin does not converge there); W = 0.5 does.

## 31. A supply-step detector for ok did not work
- **Failed:** on the 1.45 V dips VREF leaves its 1 % band for 1.3 to 8 us while the core
  keeps its headroom, so ok stays high (dips bench).
- **Tried:** a node held at VDD by a weak pull-up and coupled to VDD by a MIM, read by an
  lvt PMOS to reset the delay on a fast drop. The MIM made the node follow VDD, so a drop
  never opened the reader, and the reader's leakage at fs, 125 C held ok low for good.
- **Left open:** the row dips_ok_wrong, in signoff/pending with its figures. The error is
  the loop's own answer to a 0.17 to 0.53 V step in 1 us.

## 32. st held high in power-down drew 140 nA
- **Failed:** with st pulled to VDD while en was low (to keep the start-up in its unreleased
  state), the standby bench read 140 nA at ss_cold and 440 nA at ff_cold and fs_hot.
- **Cause:** st's pull-ups run from vs, which the header cuts: with st at VDD they conduct
  backwards into vs and on through the weak-current string.
- **Fix:** st is held at vss in power-down, as before. The bias flag, pulled low by en as
  well, now sits in st's NAND, so st rises as soon as en returns and stays up until the
  bias cell runs again.

## 33. The bias flag read a running cell after en returned
- **Failed:** waking after 100 us of power-down at tt peaked at 0.644 V; the bias flag was
  high 0.5 us after en rose, with kick still at 0.1 V.
- **Cause:** pb is pulled to vddc only while en is low, and vddc sags in power-down, so
  when the header returns the cell's PMOS side conducts at once, and the flag reads only
  that side.
- **Fix:** the flag also needs the NMOS side: kbn, read by an lvt device of the cell's own
  W/L on kick, holds the flag low until that side carries about a tenth of its current.
  Waking then peaked at 0.625 V (hand run, tt).

## 34. Short en pulses released the core at once
- **Failed:** en low for 20 ns at fs_hot peaked at 0.675 V (hand run, 10 ns steps).
- **Cause:** a pulse that short stops the bias cell and pulls VREF down, but na barely
  moves, so the comparator stays released and the core restarts as soon as the bias flag
  returns, on a collapsed VREF and a raised pg.
- **Fix:** en reaches the core through enc, which falls with en at once and rises about
  7 us after it, so every low pulse stops the core long enough for the whole start-up
  sequence. ok still falls with en itself. A first cut held the delay on a PMOS capacitor
  to VDD, whose reset drew 184 uA from the supply at ff_cold; the capacitor is a MIM to
  vss.

## 35. Slow supply ramps made st chatter
- **Failed:** with h in st's NAND, st toggled 181 times and hn 516 times on the 10 ms ramp
  at tt, and the 200 us brown-out at fs_hot peaked at 0.663 V.
- **Cause:** the headroom stop regulates pg by switching the pull-down on and off while
  VDD is low, and st followed it, so the release and the hold toggled with it.
- **Fix:** h drives the firm hold (holdh) and the valid flag, not st; a hysteresis of
  five times the headroom device's width while held was tried first and removed.

## 36. A weaker pin inverter in the trim broke the undriven-pin default
- **Failed:** with the trim's pin inverters' PMOS lengthened to L = 2, 4 or 8 (to cut the
  current that a 0.1 us supply edge draws into the shunts' gates, about 40 uA), the
  undriven pins read 4.8 to 8.2 V summed at ss_cold and ff_cold (standby bench).
- **Cause:** an undriven pin rides up with VDD through the inverter's gate before the
  weak PMOS can raise tb and turn the keeper on.
- **Fix:** none kept: the inverters stay at L = 0.5, and the supply current of the 0 V dips
  with 0.1 us edges stays in signoff/pending.

## 37. Minimum-length gates leaked 8 nA each at fs, 125 C
- **Failed:** the first valid-flag and en-delay logic read 15.9 nA in standby at fs_hot,
  over the 10 nA off level.
- **Cause:** the two NOR gates' devices at L = 0.15: each stack leaked 8 nA at 125 C.
- **Fix:** L = 0.5; standby at fs_hot reads 3.1 nA again.

## 38. Coarse time steps showed false overshoot
- **Failed:** the peaks bench at 0.5 us steps read 18.6 % over the settled VREF after a
  20 ns en pulse on one tt sample, and up to 60 % at ff_cold.
- **Cause:** numerical: ngspice's default truncation error let the step run past the
  start-up's fast nodes. The same sample with 10 ns steps reads 5.5 %.
- **Fix:** trtol = 1 in the peaks, dips and modes benches, which reads 5.42 % on that
  sample at about the same run time.

## 39. A firm hold driven by the start-up gave the operating point a second solution
- **Failed:** with one hold switch, an lvt device of W/L = 2/0.5 driven by st OR h, the
  psrr and noise benches' operating point at tt (schematic) settled with the core off:
  VREF 0.021 V, pg at 1.19 V, the start-up's pull-down conducting. At W/L = 1/0.5 the loop,
  psrr and noise benches did the same at ff_hot.
- **Cause:** with o1 joined to d1 that firmly, the held second stage sourced as much
  current into pg as the three-unit pull-down sank, so the start-up's state with the core
  off balanced at DC.
- **Tried:** the firm switch driven by h OR the bias flag's loss, so that it also holds in
  a deep dip where h cannot rise: the loop bench's operating point failed at fs_hot and
  ff_cold.
- **Fix:** two switches: the start-up's 0.42/1 one on st, as before, and the firm one on h
  alone. The operating points are the bandgap's again (tests/test_zero_state.py and the
  loop, psrr and noise benches at the five corners). Left open: at ss_cold the 0.9 V dip
  for 1 us, where h cannot rise, peaks at 0.90 V, against 0.64 V with the single firm
  switch (dips_peak in signoff/pending).

## 40. The first cut of the dip fix broke operating points and overran CI
- **Failed:** `.ci/run` on a clean clone of that working copy (with the fixes of notes 29 to
  39) failed 25 of the visbgr configuration's 71 spec items, among them: the drift bench's
  operating point at 2 of 5 corners (ff_cold the first), the model bench at every corner
  (its amplifier decks lacked the new port), the trim search (at most 2 of 20 samples a
  corner within 1 %, four of tt's 20 read in the zero-current state), the rampdip dip at
  ff_cold (0.674 V), the peaks bench at code 127 at ss_cold (17.5 % over the settled VREF)
  and the rows that notes 31, 36 and 39 leave open; its spec check alone took 1505 s
  against CI's 20 minutes.
- **Cause:** the start-up's new logic gave ngspice's operating-point search more states to
  fall into (on the offset bench's operating point at tt, gmin and source stepping gave up
  eight times before the transient fallback found the bandgap's state), and the seeded peaks
  bench, 150 samples at about 20 s each with trtol = 1, about doubled the spec check's time
  (739 s in the last green run).
- **Left open:** the dip fix is not landed; S5 to S7 stay open in the design review with
  these notes, and the next attempt starts from them.
