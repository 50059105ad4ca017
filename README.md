# visbgr

A 0.6 V current-mode (Banba) bandgap reference for the sensor ADC of an industrial and
automotive monitoring chip, on SKY130: VDD 1.62 to 1.98 V, -40 to 125 C, 5 pF of ADC
reference input on VREF. Its headline is yield at low supply without trim. Its error
amplifier is a two-stage Miller amplifier with a pfet_01v8_lvt input pair on taps at
17/24 of VEB, and Ahuja compensation: Cc returns through a common-gate current buffer, so
there is no right-half-plane zero and no nulling resistor to drift over corners.

The whole circuit is built as transistors, and the core (`bgr_core`) is drawn by a
klayout.db script, DRC and LVS clean, and extracted. Every locked row is met at the five
corners on the extracted core with the start-up as a schematic, except the model's
agreement: the model is not built yet. What is open is listed in `signoff/pending`, with
reasons.

## Block diagram

```
 VDD ──┬──────────┬──────────┬──────────────────────────────┬─────────────┐
       M1         M2         M3    (bgr_mirror: pfet_01v8_lvt, │        bgr_startup
 pg ───┴──────────┴──────────┴───┐  strong inversion, L = 40)  │  pulls pg low while na < r
       │ na       │ nb       │    │                            │  (r: replica pnp at I/29);
   ┌───┤      ┌───┤          R2   │                            │  lifts kick while the amp's
   │  R1A_t ╪Ct  │  R1B_t ╪Ct│    └── out ◄── bgr_amp ◄───────┘  bias cell carries no current
   Q1  ├─ ta  R0   ├─ tb    VSS              tb ─► (+)  pair on the taps, NMOS mirror load,
   │  R1A_b   │  R1B_b                       ta ─► (−)  cascoded NMOS second stage; Cc from
  VSS  │     Q2×8  │                                    out into a PMOS common-gate buffer;
      VSS    VSS  VSS       (5 pF on VREF)              own beta-multiplier bias (kick)
```

VREF = (R2/R1)·VEB1 + (R2/R0)·VT·ln 8. R1 is split 7 : 17 units, so the taps sit at
k = 17/24 of VEB (0.31 to 0.61 V), where the lvt pair has headroom from 1.62 V. Cells, one
`.subckt` a file: `cells/visbgr.spice` (top) over `bgr_core` (mirror, amplifier, resistors,
pnp array) and `bgr_startup`.

## Ports

| Block | Ports |
|---|---|
| `visbgr` | `vdd vss vref` |
| `bgr_core` | `vdd vss out pg vref na kick` (out and pg are joined in `visbgr`; the loop bench breaks them apart) |
| `bgr_mirror` | `vdd pg na nb vref` |
| `bgr_amp` | `vdd vss inp inn out kick` (inp = tb, inn = ta) |
| `bgr_res` | `vss na ta nb tb ne vref` |
| `bgr_pnp` | `vss na ne` |
| `bgr_startup` | `vdd vss pg na kick` |

## Results

Figures from two runs of commit 45b444e. "Extracted" is the CI run (`.ci/run` on a clean
clone, `signoff run signoff/visbgr.toml`): the core is simulated from its layout, extracted
by Magic with wiring capacitance, and the start-up (`bgr_startup`) from its schematic.
Signoff's own tables label these figures "schematic", because it names a netlist
schematic whenever any listed cell still is one. "Schematic" is `signoff sim
signoff/visbgr.toml ... --schematic` on the same commit at the five locked corners, with
no wire loads inside the drawn blocks. Each cell gives the worst value and its corner.

| Parameter | Conditions | Schematic | Extracted core | Limit |
|---|---|---|---|---|
| Yield, VREF within 5 % of 0.6 V, untrimmed | 1.62 V, -40 and 125 C, 100 mismatch samples at each of tt, ss_cold, fs_hot, ff_hot | 1.00 in every group | 1.00 in every group | ≥ 0.95 |
| Phase margin | 5 corners, 5 pF on VREF | 73.4 deg (ff_cold) | 72.2 deg (ff_cold) | ≥ 55 deg |
| Phase margin of the drawn core alone | 5 corners (`signoff/bgr_core.toml`) | | 72.2 deg (ff_cold) | ≥ 55 deg |
| Start-up, 10 us ramp to 1.62 V | 5 corners, to within 1 % | 64.4 us (ss_cold) | 68.5 us (ss_cold) | ≤ 100 us |
| Drift, box method | -40 to 125 C, 5 corners | 28.9 ppm/C (ff_cold) | 28.9 ppm/C (ff_cold) | ≤ 60 ppm/C |
| Supply rejection at 10 kHz | 5 corners | 47.9 dB (fs_hot) | 51.4 dB (fs_hot) | ≥ 40 dB (plan: 46) |
| Supply current | tt, 1.8 V, 27 C | 13.6 uA | 13.6 uA | ≤ 25 uA |
| VREF | tt, 1.8 V, 27 C | 0.6003 V | 0.6003 V | 0.594 to 0.606 V |
| VREF | 5 corners, no mismatch | 0.5971 V (ff_cold) | 0.5971 V (ff_cold) | 0.588 to 0.612 V |
| Start-up of every yield sample | the 800 yield samples | 68.6 us (ss_cold, -40 C) | 72.9 us (ss_cold, -40 C) | ≤ 100 us (project) |
| DC loop gain | 5 corners | 81.2 dB (fs_hot) | 81.2 dB (fs_hot) | ≥ 60 dB (project) |
| VREF over the drift sweep | 5 corners | 0.5971 to 0.6011 V | 0.5971 to 0.6011 V | 0.57 to 0.63 V (project) |
| VREF after a 10 ms supply ramp | 5 corners | 0.5971 V (ff_cold) | 0.5971 V (ff_cold) | 0.588 to 0.612 V (project) |
| Recovery from a 30 us dip of VDD to 0.5 V | 5 corners, to within 1 % | 43.0 us (ff_cold) | 28.4 us (ss_cold) | ≤ 100 us (project) |
| Offset gain dVREF/dVos | 5 corners | 8.44 to 8.45 V/V | 8.44 to 8.45 V/V | printed |
| Tap ratio k = v(ta)/v(na) | 5 corners | 0.708 | 0.708 | |
| Yield within 3 % | as the 5 % yield | 0.96 to 0.99 | 0.94 to 0.96 | ≥ 0.95 (stretch) |
| Output noise at 1 kHz | tt, .noise | 1.44 uV/rtHz | 1.44 uV/rtHz | ≤ 1 (stretch) |
| Model agreement | 5 corners | not built | not built | ≤ 2 mV |
| Core area | `bgr_core.area_um2` | | 64 231 um² (508.8 x 126.2 um) | reported |

VREF sigma over the 100 mismatch samples of each yield group, in mV (computed from each
sample's `vref` in the same runs; the plan's budget is 7.5 mV):

| Group | tt | ss_cold | fs_hot | ff_hot |
|---|---|---|---|---|
| -40 C, schematic | 8.56 | 8.84 | 8.47 | 8.42 |
| 125 C, schematic | 7.88 | 8.03 | 7.88 | 7.80 |
| -40 C, extracted | 8.93 | 9.19 | 8.83 | 8.80 |
| 125 C, extracted | 8.18 | 8.33 | 8.16 | 8.10 |

`make crossings` runs dc, loop, psrr and startup at every process crossed with both
resistor and capacitor corners, both temperature ends and both supplies, on the extracted
core. Every row holds in all 40 cases of each bench; the one miss of the plan's 46 dB rejection
target (45.5 dB at sf, low R and C, -40 C, 1.62 V) is listed in `doc/crossings.md` and in
`signoff/pending`.

## Curves

The curves below are drawn by `make plots` from the spec folder of one sign-off run. The
line under each plot names the netlist and the run it comes from. Once the model bench has
written its samples, the yield plot draws the model's 5000-sample estimate over each histogram.

![VREF over temperature](doc/plots/vref_temp.png)
![Loop gain at the corner of the lowest phase margin](doc/plots/loop.png)
![Supply rejection](doc/plots/psrr.png)
![Start-up](doc/plots/startup.png)
![VREF of the yield samples](doc/plots/yield.png)

## Offset

An input offset Vos of the amplifier moves VREF by the offset gain, 8.44 V/V with the taps at
k = 17/24 (about 6.0 V/V with no tap). The spread of VREF is set mostly by the
amplifier: runs with one part enlarged at a time (doc/failures.md, note 10) give roughly
5 mV of VREF sigma each to the input pair (960 um² a side), the Ahuja buffer's sources and
the NMOS load mirror. What is left for the mirror M1 to M3, the resistor ratios and the pnp
array is small by difference.

## Layout

![bgr_core layout](doc/plots/bgr_core_layout.png)

`make layout` draws `bgr_core` from `layout/bgr_core.py`: the pnp array as a 3 x 3 common
centroid (Q1 in the centre) in a ring of 16 dummies, the resistor units in two
interdigitated rows with end dummies and the tap capacitors beside them, the mirror as one
column with M1 to M3 interleaved between dummies, and the amplifier with its pair in common
centroid, its load mirror interdigitated, the buffer, Cc and the bias cell. The blocks sit
in one row over a channel of met2 tracks, one a net, wired by straight met3 drops. Each
device is drawn by Magic's own sky130 generator (`layout/devices.tcl`). The PNG above is
made by `make layout` (`layout/png.py`); the GDS is never committed.

## How figures are measured

| Figure | Bench | How |
|---|---|---|
| `dc.vref`, `dc.idd_ua` | dc | 10 us supply ramp, VREF and supply current averaged over 250 to 300 us |
| `yield.vref`, `in5pct`, `in3pct`, `settle_us` | yield | the start-up transient, one mismatch sample a run; the final value is the mean of the last 20 us; in5pct is 1 when it is within 30 mV of 0.6 V, in3pct within 18 mV |
| `startup.settle_us` | startup | 10 us ramp to the supply, 300 us run; the final value is the time-weighted mean of the last 20 us; the last time VREF is more than 1 % from it, interpolated between samples; the run's length when the final value is more than 30 mV from 0.6 V |
| `rampdip.vref_ramp`, `settle_us`, `vref` | rampdip | 10 ms ramp; VREF over 10.4 to 10.5 ms; then a 30 us dip to 0.5 V, settling measured from the dip's end as for startup |
| `loop.pm_deg`, `ugf_hz`, `gm_db`, `dc_gain_db` | loop | double injection between out and pg (Tian): T = (Tv·Ti − 1)/(Tv + Ti + 2); the phase margin is 180 deg plus the phase of T at the highest crossing of unity, the smallest where there are several; a phase lead at the crossing is an error, not a margin |
| `loop.core_pole_hz` | loop | the −3 dB point of the core's transfer from pg to the tap difference |
| `drift.tc_ppm`, `vmin`, `vmax` | drift | `.dc temp -40 125 5`; (max − min)/(mean × 165 C); the sweep must cover -40 to 125 C in steps of at most 5 C |
| `psrr.psrr_10k_db`, `psrr_dc_db` | psrr | AC from the supply to VREF at 10 kHz and at 1 Hz |
| `noise.vn_1k_uv` | noise | `.noise` at 1 kHz, output density at VREF |
| `offset.offset_gain`, `tap_ratio` | offset | a known offset source in series with the amplifier's inverting input, swept over ±2 mV; k = v(ta)/v(na) |
| `bgr_core.area_um2` | signoff lvs | the drawn core's bounding box |

Every bench that rests on an operating point (loop, psrr, noise, offset, drift) prints the
VREF of that point, and prints its figure only when that VREF is within 5 % of 0.6 V. A
zero-current point would otherwise read as perfect rejection and no noise.

## Commands

- `make` runs the main bench (dc) at the typical corner and prints VREF and the supply current.
- `make check` is what CI runs (`.ci/run` installs the Python packages first): the tests
  (`pytest`), `make layout`, then `signoff run` on every configuration in `signoff/`
  (`bgr_core.toml`, the drawn core; `visbgr.toml`, the whole circuit).
- `make layout` writes `build/gds/bgr_core.gds` and `doc/plots/bgr_core_layout.png`.
- `make crossings` runs dc, loop, psrr and startup at every crossing of process, resistor and
  capacitor corner, temperature and supply, and writes `doc/crossings.md`.
- `make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner while designing.
- `make plots RUN=build/signoff/visbgr/spec LABEL="extracted core, CI run of 971d424"` draws
  the curves above into `doc/plots/` from a run's spec folder. `LABEL` must name the netlist
  and the run, because it is printed on every plot. The psrr bench's `psrr.dat` and every
  other curve must be in that folder, or nothing is drawn.

The project needs `signoff`, the sign-off command of this workplace; `.ci/run` checks that
it is installed, with ngspice, Magic, Netgen, KLayout and the sky130A kit under
`$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. While rows or parts stand in `signoff/pending`, the best it can say is SIGNOFF OPEN.

## Where things are

| Path | What |
|---|---|
| `cells/` | the circuit, one block a file, each size with its reason |
| `benches/` | ngspice decks and their post scripts (`settle.py`, `loop_pm.py`, `drift_tc.py`); `crossings.toml` and `crossings.py` for the crossing sweep |
| `layout/` | `bgr_core.py` (the layout script), `devices.tcl` (device cells), `png.py` |
| `signoff/` | `visbgr.toml` and `bgr_core.toml`, the locked limits' copies, `pending` |
| `tests/` | pytest: the measurement scripts against known answers, the benches at the zero-current state, the loop probe; `faults/` holds the planted faults |
| `doc/` | `failures.md` (each design failure, its cause and fix), `design_review.rst` (the review's findings and what covers each), `crossings.md`, `plots/` (the plots' script, the curves and the layout picture) |
