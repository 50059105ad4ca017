# Design review: findings and where each is covered

The plan's design review found nine faults (R1 to R9) before any circuit existed. A second
reading added one start-up case (S1). This table gives, for each, the test, run or row that
covers it now and its status. "Row" means a row of `signoff/visbgr.toml` or of the locked
limits; the status of each row is whatever the last `signoff run` printed. Figures in the
status column are from the schematic (estimated wire loads), from `signoff run` in `.ci/run`
on a clean clone of commit 353131c (its values.csv and bench logs), unless the cell says
otherwise.

| # | Finding | Covered by | Status |
|---|---|---|---|
| R1 | The loop could not be broken on the extracted core | `bgr_core` has separate pins `out` and `pg`, joined in `visbgr`. The `loop` bench puts a double-injection probe between them, and `tests/test_loop_pm.py` reads ideal two-pole loops of 45 and 60 deg to within 1 deg. | Schematic: done. The extracted core comes with the layout (pending). The test that the loop bench with the probe shorted reproduces the dc bench's VREF within 1 mV is not written yet (pending). |
| R2 | Tap poles inside the crossover | Ct across each R1 top section (`bgr_res`). The `loop` bench prints `core_pole_hz`, the -3 dB point of the core's transfer from pg to the tap difference. | Schematic, all five corners: core pole 0.65 to 1.1 MHz against a crossover of 56 to 123 kHz, at least 8.6 times apart. |
| R3 | Benches trusted an unchecked state | `startup` takes the final value over the last 20 us of 300 us and reports the run's length when that value is off by 5 % (`benches/settle.py`, with tests for flat zero, parked at 0.18 V and a late start). `loop`, `psrr`, `noise` and `offset` print `vref_op` and give no figure off 5 %. `drift` has the rows `drift_vmin` and `drift_vmax`. `tests/test_zero_state.py` forces psrr and noise to the zero-current point and checks that no figure is printed. | Done. The planted start-up fault fails `startup_time` (faults check). |
| R4 | Offset gain about 9.1 V/V; mirror mismatch missing | The `offset` bench puts a known offset source at the amplifier's input: 8.96 to 8.99 V/V at the five corners, with k = 0.667. The amplifier's offset budget (in `cells/bgr_amp.spice`) and the mirror's budget (in `cells/bgr_mirror.spice`) are recomputed at that gain. | Schematic: done. Stating it in the datasheet is pending. |
| R5 | A bias mirrored from pg is a diode | `bgr_amp` has its own beta-multiplier bias cell, woken through `kick`. Row `loop_dc_gain` (at least 60 dB at every corner). | Schematic: 77 to 84 dB (loop bench). |
| R6 | The start-up released into the dead zone | `bgr_startup` releases on na against the emitter of a replica pnp fed by I/29, which only a conducting Q1 passes. The `yield` bench prints `settle_us` for every sample, and row `yield_settle` holds all 600 within 100 us. | Schematic: met (45 to 79 us over the 600 samples). |
| R7 | Three corners missed two rows' worst cases | Five locked corners, including ss_hot and ff_cold; every row runs at all five. | Done. |
| R8 | Whole resistor units could not set the slope; the mirror adds one | R0 and R2 end in a partial unit. R1/R0 was set from the whole circuit's drift at tt, and M3 is long (L = 40). The model's fit of the mirror's output conductance is still to come. | Drift 27.5 to 28.1 ppm/C at the five corners (schematic). Model: pending. |
| R9 | The model would fit its offset sigma with mismatch off | A model test that fails on sigma = 0, and mismatch switched on for the model's offset runs. | Pending (the model is not built yet). The CI run's time is logged by `.ci/run`. |
| S1 | The start-up drops the kick when Q1 conducts while the bias cell is still dead; a slow ramp then leaves VREF near VDD | The wake-up of the amplifier's bias is sensed on the bias cell itself (`kick`, its NMOS diode node). It is static, so it re-arms whenever the cell loses its current, and it is independent of Q1. The `rampdip` bench ramps VDD over 10 ms, then dips it to 0.5 V for 30 us. Rows: `slow_ramp_vref`, `dip_recovery`, `dip_vref`. | Schematic, all five corners (same run): VREF within 0.4 % after the 10 ms ramp; back within 1 % 12 to 34 us after the dip. |
