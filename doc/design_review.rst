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
     - The bias wake-up is sensed on kick itself, statically, apart from Q1.
     - rampdip bench; project rows slow_ramp_vref, dip_recovery and dip_vref.
     - Closed
   * - S2
     - During start-up VREF follows VDD to 1.27 to 1.38 V for 20 to 40 us before it settles, and to 1.41 V after a dip of VDD: the start-up runs the mirror fully on until Q1 conducts.
     - Medium
     - None in this release: no row bounds it and every start-up row is met. The datasheet tells the ADC to tolerate VDD on its reference input and to wait until VREF has settled.
     - startup and rampdip benches; the datasheet's start-up curve and peak figure.
     - Open: stated in the datasheet
