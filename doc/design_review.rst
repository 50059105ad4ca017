Design review
=============

Each finding of the design reviews, with the fix and the test or run that covers it. The
status is that of the last signoff run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27 10

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - The loop could not be broken on the extracted core: out and pg were one net inside it.
     - High
     - bgr_core has separate pins out and pg, joined in visbgr; the loop bench puts a double-injection probe between them.
     - tests/test_loop_pm.py (two-pole loops of 45 and 60 deg within 1 deg); tests/test_probe_short.py (probe shorted, VREF within 1 mV of the dc bench); phase_margin and phase_margin_core on the extracted core.
     - Closed
   * - R2
     - The tap poles sat inside the planned crossover (1 to 3 pF at the taps).
     - High
     - Ct across each R1 top section keeps the tap divider flat past the crossover.
     - loop bench at every corner prints core_pole_hz against ugf_hz.
     - Closed
   * - R3
     - Benches trusted an unchecked state: a zero-current point reads as perfect rejection, a parked start-up as settled.
     - High
     - startup takes its final value from the last 20 us and reports the run's length off 5 %; loop, psrr, noise and offset print vref_op and no figure off 5 %; drift has vmin and vmax rows.
     - tests/test_settle.py, tests/test_zero_state.py; the start-up fault fails spec:startup_time.
     - Closed
   * - R4
     - The offset gain is about 9 V/V, not 6.5, and mirror mismatch was missing from the budget.
     - Medium
     - Budgets redone at the measured gain; taps at k = 17/24 bring the gain to 8.44 V/V.
     - offset bench (known offset source); yield rows; the datasheet's characteristics and changes state k and the gain.
     - Closed
   * - R5
     - An amplifier bias mirrored from pg is a diode at the output: stage gain about 3.
     - High
     - bgr_amp has its own beta-multiplier bias cell, woken by the start-up through kick.
     - project row loop_dc_gain (at least 60 dB at every corner).
     - Closed
   * - R6
     - A start-up that releases at a fraction of the current parks mismatch samples in the core's dead zone.
     - High
     - bgr_startup releases on na against a replica pnp, which only a conducting Q1 passes.
     - yield bench prints settle_us for every sample; project row yield_settle at the four yield corners.
     - Closed
   * - R7
     - Three corners missed the worst case of two rows.
     - Medium
     - Five locked corners; every row runs at all five.
     - every row of signoff/visbgr.toml.
     - Closed
   * - R8
     - Whole resistor units could not set the slope, and the mirror adds one.
     - Medium
     - R0 and R2 end in a partial piece; M3 is long (L = 40); the model fits the mirror's output conductance from bgr_mirror and the amplifier's systematic offset from bgr_amp.
     - drift bench and model_agreement at every corner (0.065 to 0.19 mV).
     - Closed
   * - R9
     - The model would fit its offset sigma with mismatch switched off.
     - High
     - The model bench writes its own seeded headers with the kit's mismatch switched on for 30 runs of the blocks alone; fits.fit_sigma rejects a sigma of zero.
     - tests/test_model.py (test_sigma_zero, test_mismatch_all_equal, test_header_seed); CI's time is logged by .ci/run.
     - Closed
   * - R10
     - The input pair ran out of headroom at fs, 125 C, 1.62 V: 59.7 dB loop gain, 27.8 dB rejection, 123 ppm/C.
     - High
     - Corner fs_hot locked. Load mirror W/L 12/20, a 3-unit second stage at the load's density, the common-gate devices on their own bias pc, taps at k = 17/24 (doc/failures.md, notes 7 to 9).
     - every locked row at fs_hot; make crossings (doc/crossings.md).
     - Closed
   * - R11
     - Supply rejection at 10 kHz had 2 dB of margin.
     - High
     - At fs, 125 C the rejection was set at DC by the pair's body on VDD through a first stage near triode; more VSD for the pair and a stiffer first stage (doc/failures.md, note 8).
     - psrr_10k at every corner on the extracted core against the plan's 46 dB; make crossings.
     - Closed
   * - R12
     - Typed-in resistor counts leave the model up to 2.2 mV off (end resistance does not scale).
     - High
     - The model fits each drawn length (44, 13.5 and 26.6 um) from a lone res_high_po.
     - model_agreement at every corner.
     - Closed
   * - R13
     - The planned model fault broke the core instead of testing the model.
     - Medium
     - R0's partial piece drawn 1.5 um short in the schematic and the layout script alike.
     - fault r0_piece_short (build make layout) fails spec:model_agreement at 5.37 to 5.47 mV; the model bench prints err_mv whenever its simulations ran.
     - Closed
   * - R14
     - Signoff labels mixed netlists schematic.
     - Low
     - The README and the datasheet state each figure's source from the configuration (extracted core, start-up schematic) and its run.
     - README results table; the datasheet's source column.
     - Closed
   * - R15
     - A crossing corner at 1.98 V would start up at 1.62 V.
     - Medium
     - make crossings passes both supplies with --at.
     - doc/crossings.md lists start-up at both supplies.
     - Closed
   * - R16
     - A command bench cannot list a block that is not a cell of the configuration.
     - Medium
     - Schematic [[cell]] entries for bgr_amp and bgr_mirror.
     - model bench at every corner.
     - Closed
   * - R17
     - The extraction counts the metal4-over-metal3 overlap inside each MIM as wiring: 310 fF across Cc and 171 and 173 fF across the two Ct, which the top plate shields in silicon. It raises the extracted phase margin by 1.3 to 1.9 deg.
     - Medium
     - None in the design, because the error is the extraction's. The loop_mimfree bench removes the capacitance between each MIM's own terminals from a copy of the extracted netlist, and every extracted phase margin in the README and the datasheet states the bias.
     - tests/test_loop_mimfree.py; phase_margin_mimfree at every corner (README, Phase margin without the MIM overlap).
     - Open: tool, in signoff/pending
   * - S1
     - The start-up dropped kick once Q1 conducted while the bias cell was still dead; a slow ramp left VREF near VDD.
     - High
     - The bias wake-up is sensed statically, apart from Q1 (since S3, on the bias cell's PMOS side).
     - rampdip bench; project rows slow_ramp_vref, dip_recovery and dip_vref.
     - Closed
   * - S2
     - During start-up VREF follows VDD: with a 10 us ramp the start-up pulls pg to 0.03 V until Q1 conducts, so VREF peaks at 1.26 to 1.76 V; a 1 ms ramp overshoots to 0.66 to 1.02 V at the cold corners and tt, and a dip gives 1.41 V.
     - Medium
     - The start-up pulls pg down through three bias units from kick (about 25 mV/us), behind a headroom stop, and joins the first stage's outputs while it acts; it releases into an amplifier that is awake (S3, S4).
     - Project rows at every corner: startup_peak (10 us ramp, 1.62 and 1.98 V), ramp_peak (10 ms), dip_peak, fast_ramp_peak and ms_ramp_peak (1 us and 1 ms ramps, ramps bench, both supplies), wake_peak, each ≤ 0.66 V; the supply current's peak on each (≤ 100 uA). Run E of the README (make signoff on a clean clone of commit 6786475, extracted core): 0.6051 V at most on the ramps and on waking 0.6065 V; 0.6597 V after the dip (fs_hot), 0.3 mV inside the row (doc/failures.md, note 26).
     - Closed
   * - S3
     - The bias wake-up let go before the bias cell ran: at ss_cold, 1.62 V the release came at 14.8 us while the cell's PMOS side carried nothing until 30 us.
     - High
     - A PMOS copy of the bias unit (xbc, output bias) against a sink of Iw/2 tells the start-up that the PMOS side conducts; the pull-down is enabled only then (xpb).
     - The startup bench prints bias_on_us, release_us and bias_lead_us; project row bias_before_release (the bias runs at least 1 us before the release) at every corner and both supplies. Run E: 17.2 to 35.1 us.
     - Closed
   * - S4
     - The Ahuja buffer's clamps (nfet followers from VDD) let xo fall to 0.45 V at start-up, where the common-gate device is off, so the loop ran uncompensated for 29 us.
     - High
     - Clamps tied to pc: a sense device 1/16 of the common-gate one (xsd, xso) turns on a PMOS from vddc (xkd, xko) once its node falls to where the common-gate device would carry a quarter of its current.
     - The startup bench prints cg_drop_mv, the largest drop of each common-gate device's VSG under its settled value from the release on; project row cg_from_release (≤ 150 mV; unclamped it drops about 1 V). Run E: 20.4 to 55.9 mV, which by the weak-inversion slope (an estimate) keeps about a third of the settled current or more.
     - Closed
   * - R18
     - The amplifier's inputs were routed unalike: ta ran beside out for 94 um (8.4 fF), tb beside vss (0.43 fF); the risers were 92 and 48 um long; R1A and R1B were linked on different layers.
     - Medium
     - out runs between the supplies in the core's channel and each input between vss guards in the amplifier's; both tap risers climb 51.60 um between the same neighbours; R1A and R1B are wired alike.
     - make layout prints the risers and the coupling from out to each tap (tests/test_coupling.py): 0.195 fF to ta, 0.200 fF to tb on commit 43f4241; psrr and drift rows at every corner.
     - Closed
   * - R19
     - Only the four end dummies' rings of the resistor array were strapped; the middle of R1 was 44 um from a strapped tap.
     - Medium
     - Every res_high_po ring, the bias resistor's included, is strapped to vss in met1.
     - DRC and LVS of signoff/bgr_core.toml; the straps show in the layout picture.
     - Closed
   * - R20
     - R0 and R2 sat at opposite ends of the resistor array (centroids 73 um apart), so a 0.1 % gradient moved VREF by about 0.4 mV.
     - Medium
     - R0 and R2 are split into side groups mirrored about the centre column; every centroid is at the array's centre in x, R0 5.65 um and R2 -1.61 um off it in y.
     - make layout prints each centroid; the model bench prints gradient_shift_mv, VREF's shift under a 0.1 % gradient across the array in x or y at those centroids (tests/test_model.py), with project row gradient_shift (≤ 0.1 mV): 0.0272 mV at tt, extracted core, signoff sim of commit c55474c. The tap sections' own centroids are not printed, so the check takes each R1 section at its chain's centroid.
     - Closed
   * - R21
     - Comments stated figures the project measures otherwise (the input pair's sigma(Vos) 0.5 mV against 0.91 to 0.93 mV measured for the amplifier; 0.85 to 0.88 mV since the power-down work, model bench of run E).
     - Low
     - Every figure in the cells' comments was compared with the runs of commit 016298d and five were corrected: the pair's share of the offset, the crossover, the core pole, the keeper's and the header's currents.
     - Read by grep over cells/ for figures with units; not a test.
     - Closed
   * - R22
     - Power-down fought the start-up: with its weak current cut, the start-up's outputs stayed charged and sank 38 to 452 uA from pg against the power-down pull-ups.
     - High
     - The start-up's outputs are gated by en, not only its bias: st, bias and wake are held at vss by the complement of en, and en-gated devices sit in series with the pull-down (xpe) and the kick follower (xke); headers cut the start-up (xsh) and the mirror and amplifier (xhd).
     - standby bench: standby_current (≤ 1 nA at tt), standby_current_corners (≤ 10 nA), standby_vref; modes bench: every en pulse, en in the ramp, en through a dip and slow en edges end fully on or fully off with the supply current under 100 uA (modes_end_on, modes_end_off, modes_supply_peak); tests/test_modes.py.
     - Closed
   * - R23
     - A pg stop fed from the start-up's own weak current parked the core in its dead zone at 1.62 V, -40 C.
     - High
     - No stop or limit on pg comes from the weak current: the pull-down is three units of the amplifier's bias cell (kick), enabled once the cell's PMOS side runs.
     - yield_settle at 1.62 V, -40 and 125 C (every mismatch sample's start-up); the crossing sweep's start-up at both supplies (doc/crossings.md, commit 435bf0f: 34.6 to 72.1 us).
     - Closed
   * - R27
     - A stop fed from the bias cell spread 1.4 times over the corners and parked the core; a limited pull-down enabled near VDD = 1.15 V let a 1 ms ramp to 1.98 V reach 0.66 to 0.67 V.
     - High
     - The limited pull-down (no stop), behind the headroom stop xhs, which cuts it while pg sits a threshold below na, where M1 has left saturation, so VDD must first carry the core's current; three units, slow enough for the comparator.
     - ramps bench, 1 ms ramp to 1.62 and 1.98 V at every corner, project row ms_ramp_peak: 0.6014 V at most (ss_cold, 1.98 V), run E.
     - Closed
   * - T1
     - A one-temperature trim of the PTAT ratio (R0) turns the amplifier's offset, constant over temperature, into drift.
     - High
     - The production trim scales R2 (``bgr_trim``, ``trim[6:0]``), which moves the PTAT and CTAT terms together and leaves each die's drift curve. The datasheet's Trim section gives both knobs from the project's own model.
     - model bench at every corner: trim_in1pct_est and r0trim_in1pct_est on the same 5000 dies, 100 % against 91.2 to 94.2 % within 1 % (run G, every corner); project row trim_yield_est (≥ 0.99); trim_search bench on transistors, project row trim_search_1pct (≥ 19 of 20 at each yield corner): 20 of 20 at each (run G).
     - Closed
   * - R24
     - A scale trim was not shown to hold 99 % of dies within ±0.5 %: tap-ratio mismatch, the supply sensitivity and the read remain after it.
     - Medium
     - The model trims each die by the production procedure (reads, code map, one step) and reads the same die from -40 to 125 C at 1.62 and 1.98 V, with its mismatch drawn once across temperatures and supplies and the trim pieces' own mismatch included.
     - model bench: trim_in1pct_est (row trim_yield_est, ≥ 0.99) and trim_in0p5pct_est (stretch row trim_yield_half_est, goal ≥ 0.95) at every corner: 100 % and 96.9 to 97.8 % (run G); trim_search bench, the same procedure on 20 transistor samples at each yield corner.
     - Closed
   * - R25
     - One 0.1 % step (247 Ω) is shorter than the smallest 0p69 piece, and wider pieces carry more head resistance, so their TC differs from R2's.
     - Medium
     - Binary shunts at the bottom of R2: bits 3 to 6 in whole 2p85 units (3 % head), bits 0 to 2 in 5p73 pieces each a switch's on-resistance long, switches W = 100 um; the model fits each piece's head and body and the switch's on-resistance.
     - trimmap bench at every corner: rows trim_range_low and trim_range_high (≥ 6 %), trim_step_max (≤ 0.15 %), trim_step_min (≥ 0.05 %), trim_drift_change (≤ 3 ppm/C): -6.28 % and +6.17 % at least, steps 0.090 to 0.116 %, 1.81 ppm/C at most (run G, extracted core); model bench: trim_map_agreement (≤ 0.25 step over all 128 codes, 0.10 at most in run G); planted fault trim_unit_short fails trim_map_agreement.
     - Closed
   * - S5
     - A partial supply dip winds the loop up: VDD to 1.1 V for 30 us peaked at 0.98 V at tt; the headroom flag h saw the dip but gated only the pull-down.
     - High
     - Not landed. A first cut held the first stage firmly while h is high (an lvt hold switch beside the start-up's own), which brought the family to 0.64 V at four corners but left the 0.9 V dip at ss_cold at 0.90 V and broke operating points elsewhere (doc/failures.md, notes 29, 39 and 40).
     - A dips bench (the family of the plan) was written and run on that working copy; it lands with the fix.
     - Open
   * - S6
     - The start-up's peak rows hold only on the nominal sample: 52 of 100 samples at fs_hot peaked over 0.66 V after the benched dip.
     - High
     - Not landed. A bias flag that also reads the cell's NMOS side was tried (notes 33 and 40); a seeded peaks bench of 30 samples a corner cost about 3000 s of simulation, over CI's budget as it stands.
     - The yield bench's settle.py now prints each sample's peak over its own settled VREF (peak_rel_pct), with tests, ready for a row.
     - Open
   * - S7
     - en pulses shorter than the benched 1 us overshoot to about 0.67 V at fs_hot.
     - Medium
     - Not landed. A working copy that stretched every en low pulse to about 7 us before the core held the pulses to 0.66 V at most (note 34).
     - none on main
     - Open
   * - R28
     - The README claimed more than was run and did not open with its diagram.
     - Low
     - The README opens with what the IP is, the cases its start-up claims rest on (and those not held), its block diagram and its results.
     - Reading.
     - Closed
   * - R30
     - A short en low leaves the core released on a dead bias.
     - High
     - Not landed; see S7.
     - none on main
     - Open
   * - R31
     - A bound on pg's level cannot hold 0.66 V without clipping the operating point.
     - Medium
     - No bound on pg is built; the first cut's fix was a hold of the first stage (see S5).
     - none on main
     - Open
   * - R33
     - The peak rows run on one nominal die at mid-code, and the dip family has gaps.
     - High
     - Not landed; see S5 and S6.
     - none on main
     - Open
   * - R35
     - The yield bench read a healthy sample settling 5.09 % high as parked.
     - Medium
     - settle.py reports the run's length only for a final value under 0.3 V (the core at under half its current) or over 0.9 V, and measures settling against each sample's own final value.
     - tests/test_settle.py: a trace settling at 0.63 V gives its settle time, one at 0.26 V and one at 1.2 V the run's length; yield_settle on the 800 yield samples.
     - Closed
   * - R36
     - The startup bench runs only on the extracted core.
     - Low
     - Not changed: signoff keeps no schematic name inside a drawn cell, so the common-gate figure, which needs the buffer's nodes, is taken on the extracted core alone; the deck says so.
     - signoff sim of the startup bench without --schematic; with it the bench stops at the missing vectors.
     - Closed, with the reason
   * - R37
     - The documents showed the 0.5 % trim goal met on the model, which holds each device's error constant over temperature.
     - Low
     - Documents corrected; the goal stands missed.
     - trim_search: 18 of 20 at each yield corner (run G).
     - Closed
