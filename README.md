# visbgr

visbgr is a 0.6 V current-mode (Banba) bandgap reference, an analog IP block for the sensor
ADC of an industrial and automotive monitoring chip, on SKY130: VDD 1.62 to 1.98 V, -40 to
125 C, 5 pF of ADC reference input on VREF. Its headline is yield at low supply without
trim. Its error amplifier is a two-stage amplifier with a pfet_01v8_lvt input pair on taps
at 17/24 of VEB and Ahuja compensation: Cc returns through a common-gate current buffer, so
there is no right-half-plane zero and no nulling resistor to drift over corners. It has a
power-down input `en` and a 7-bit trim of the output level, `trim[6:0]`, in 0.1 % steps.
On the cases run it powers up without overshooting: 10 us, 1 us, 1 ms and 10 ms ramps to
the supply ends, one 30 us dip of VDD to 0.5 V, and waking from power-down, each at the
five corners on the nominal sample (Start-up and power-down, below). Other dips and short
`en` pulses are not yet held: the design review measured, on the extracted core with the
start-up schematic, 0.98 V at tt after VDD dips to
1.1 V for 30 us, and 52 of 100 mismatch samples over 0.66 V after the benched dip at fs_hot
(the design review's findings S5 to S7, open).

```
 VDD ──┬──────────┬──────────┬──────────────────────────────┬─────────────┐
       M1         M2         M3    (bgr_mirror: pfet_01v8_lvt, │        bgr_startup
 pg ───┴──────────┴──────────┴───┐  strong inversion, L = 40)  │  pulls pg down, 3 bias units,
       │ na       │ nb       │    │                            │  while na < r (replica, I/12);
   ┌───┤      ┌───┤   R2 + bgr_trim (trim[6:0])                │  lifts kick while the amp's
   │  R1A_t ╪Ct  │  R1B_t ╪Ct│    └── out ◄── bgr_amp ◄───────┘  bias cell carries no current
   Q1  ├─ ta  R0   ├─ tb    VSS              tb ─► (+)  pair on the taps, NMOS mirror load,
   │  R1A_b   │  R1B_b                       ta ─► (−)  cascoded NMOS second stage; Cc from
  VSS  │     Q2×8  │                                    out into a PMOS common-gate buffer;
      VSS    VSS  VSS       (5 pF on VREF)              own beta-multiplier bias (kick)
```

The core (`bgr_core`: mirror, amplifier, resistors and taps, pnp array, trim and power-down
switches) is drawn by a klayout.db script, DRC and LVS clean, and extracted; the start-up
(`bgr_startup`) is a schematic. Every locked row and every project row, the stretch rows
aside, is met at the five corners on the extracted core with the start-up as a schematic,
and a Python model of VREF built from block fits agrees with the transistors within
0.17 mV and its code map with the trim's within 0.10 step (run G). The datasheet,
[doc/datasheet.md](doc/datasheet.md), is the user guide: how the circuit works, its ports,
what changed from the published circuit, the electrical characteristics, how each figure is
measured, the model and its estimates, and the curves. What is open is listed in
`signoff/pending`, with reasons.

## Results

Each cell gives the worst value over the conditions and its corner. The figures come from
one run, G: `.ci/run` (`make check`: the tests, `make layout`, then `signoff run` of
`signoff/bgr_core.toml` and `signoff/visbgr.toml`) on a clean clone of commit 3404cd2. The
core is simulated from its layout, extracted by Magic with wiring capacitance, and the
start-up (`bgr_startup`) from its schematic, with the trim at mid-code unless a row says
otherwise. Signoff's own tables label these figures "schematic", because it names a
netlist schematic whenever any listed cell still is one. The model column is the model
bench in the same run, from block fits at each corner; its yield figures are estimates.

| Parameter | Conditions | Extracted core | Model | Limit |
|---|---|---|---|---|
| Yield, VREF within 5 % of 0.6 V, untrimmed | 1.62 V, -40 and 125 C, 100 mismatch samples at each of tt, ss_cold, fs_hot, ff_hot (model: 5000) | 1.00 in every group | 0.999 to 1.000 | ≥ 0.95 |
| VREF within 1 % of 0.6 V after the trim at 27 C | -40 to 125 C, 1.62 and 1.98 V; 20 trimmed samples at each yield corner (model: 5000 dies at each of 5 corners) | 20 of 20 in every group | 1.000 | ≥ 19 of 20, ≥ 0.99 (project) |
| VREF within 0.5 % after the trim | as above | 18 of 20 in every group | 0.969 (fs_hot), an estimate that the transistors do not bear out | ≥ 0.95 (project goal), missed on transistors (18 of 20) |
| Same dies trimmed by R0 alone, within 1 % and 0.5 % | as above, model only | | 0.912, 0.512 (ss_cold) | for comparison |
| Phase margin | 5 corners, 5 pF on VREF | 70.9 deg (ff_cold), flattered by the MIM overlap; without it: 68.9 deg (ff_cold) | | ≥ 55 deg |
| Start-up, 10 us ramp to 1.62 V | 5 corners, to within 1 % | 66.2 us (ss_cold) | | ≤ 100 us |
| Drift, box method | -40 to 125 C, 5 corners | 24.2 ppm/C (fs_hot); 21.8 at tt | | ≤ 60 ppm/C; ≤ 25 (project) |
| Supply rejection at 10 kHz | 5 corners | 48.3 dB (ss_cold) | | ≥ 40 dB (plan: 46) |
| Supply current | tt, 1.8 V, 27 C | 13.73 uA | | ≤ 25 uA |
| VREF | tt, 1.8 V, 27 C | 0.6011 V | | 0.594 to 0.606 V |
| VREF | 5 corners, no mismatch | 0.5978 V (ff_cold) | | 0.588 to 0.612 V |
| Model agreement, largest VREF error from -40 to 125 C | 5 corners | | 0.17 mV (fs_hot) | ≤ 2 mV |
| Trim range, code 0 and code 127 against code 64 | -40, 27 and 125 C, 5 corners | -6.28 %, +6.17 % (ff) | | ≥ ±6 % (project) |
| Trim step, every bit's carry | -40, 27 and 125 C, 5 corners | 0.090 to 0.116 % | | 0.05 to 0.15 % (project) |
| Drift change from code 0 to 127 | 5 corners | 1.81 ppm/C (fs_hot) | | ≤ 3 ppm/C (project) |
| Model's code map against the transistors, all 128 codes | 5 corners | | 0.10 step (fs_hot) | ≤ 0.25 step (project) |
| Start-up of every yield sample | the 800 yield samples | 71.5 us | | ≤ 100 us (project) |
| DC loop gain | 5 corners | 82.9 dB (fs_hot) | | ≥ 60 dB (project) |
| VREF over the drift sweep | 5 corners | 0.5978 to 0.6023 V | | 0.57 to 0.63 V (project) |
| VREF after a 10 ms supply ramp | 5 corners | 0.5978 V (ff_cold) | | 0.588 to 0.612 V (project) |
| Recovery from a 30 us dip of VDD to 0.5 V | 5 corners, to within 1 % | 28.8 us (ss_cold) | | ≤ 100 us (project) |
| VREF shift under a 0.1 % gradient across the resistor array | 5 corners, at the drawn centroids | | 0.032 mV | ≤ 0.1 mV (project) |
| Offset gain dVREF/dVos | 5 corners | 8.38 to 8.40 V/V | 8.39 to 8.40 V/V | printed |
| Tap ratio k = v(ta)/v(na) | 5 corners | 0.708 | 17/24 = 0.708 | |
| Yield within 3 %, untrimmed | as the 5 % yield | 0.93 (ss_cold, -40 C) to 0.99 | 0.966 to 0.979 | ≥ 0.95 (stretch, missed) |
| VREF sigma, mismatch | as the 5 % yield | 7.95 to 8.69 mV | 7.65 to 8.50 mV | |
| Output noise at 1 kHz | tt | 1.44 uV/rtHz | 1.44 uV/rtHz | ≤ 1 (stretch, missed) |
| Core area | `bgr_core.area_um2` | 81 710 um² (601.1 x 135.9 um) | | reported |

### Phase margin without the MIM overlap

Magic counts the metal4-over-metal3 overlap inside each `cap_mim_m3_1` as wiring
capacitance, although the capacitor's top plate shields it in silicon. The extracted core
therefore carries 309.88 fF from `out` to `xamp_xo` across Cc, and 179.50 fF (`na` to `ta`)
and 179.18 fF (`nb` to `tb`) across the two Ct. This capacitance does not exist, and it
raises every extracted phase margin above. The `loop_mimfree` bench
(`benches/loop_mimfree.py`) removes every capacitor between the two terminals of a MIM
from a copy of the extracted netlist and runs the loop deck on that copy. It prints what it
removed for each MIM and fails when it finds no MIM or nothing to remove, so it cannot
pass on a schematic. Its row `phase_margin_mimfree` stands in for the locked phase margin
row, and the extraction's error stays open in `signoff/pending` (`extraction_mim_overlap`).

The figures below come from the loop and loop_mimfree benches of run G. The core is the
extracted layout and the start-up its schematic.

| Corner | Phase margin, extracted | Without the MIM overlap | Difference |
|---|---|---|---|
| tt | 76.59 deg | 75.17 deg | -1.42 deg |
| ss_cold | 78.01 deg | 76.68 deg | -1.33 deg |
| fs_hot | 75.08 deg | 73.65 deg | -1.43 deg |
| ff_cold | 70.91 deg | 68.89 deg | -2.02 deg |
| ff_hot | 74.57 deg | 73.03 deg | -1.54 deg |

The same 668.57 fF in three capacitors was removed at every corner.

## Ports

| Block | Ports |
|---|---|
| `visbgr` | `vdd vss vref en trim6 trim5 trim4 trim3 trim2 trim1 trim0` (`en` high = on; undriven, a keeper holds it low and the reference is off; `trim[6:0]` sets the output level, mid-code 64 untrimmed, undriven pins read low) |
| `bgr_core` | `vdd vss out pg vref na kick bias hold en trim6 trim5 trim4 trim3 trim2 trim1 trim0` (out and pg are joined in `visbgr`; the loop bench breaks them apart) |
| `bgr_mirror` | `vdd vddc pg na nb vref` (vddc is the switched rail; the n-wells stay on vdd) |
| `bgr_amp` | `vdd vddc vss inp inn out kick bias en hold` (inp = tb, inn = ta) |
| `bgr_res` | `vss na ta nb tb ne vref r2b` (r2b is R2's lower end, into the trim) |
| `bgr_trim` | `vdd vss r2b trim6 trim5 trim4 trim3 trim2 trim1 trim0` |
| `bgr_pnp` | `vss na ne` |
| `bgr_power` | `vdd vss en pg vref kick vddc` |
| `bgr_startup` | `vdd vss pg na kick bias st en` (st drives the core's hold) |

## Start-up and power-down

The rows below are the project's own, each at every corner of run G. The peaks are the
highest VREF and supply current of each transient.

| Parameter | Conditions | Worst | Limit |
|---|---|---|---|
| Peak VREF, 10 us ramp | 1.62 and 1.98 V | 0.6076 V (fs_hot, 1.98 V) | ≤ 0.66 V |
| Peak VREF, 1 us and 1 ms ramps | 1.62 and 1.98 V (ramps bench) | 0.6079 V (1 us, fs_hot, 1.98 V) | ≤ 0.66 V |
| Peak VREF, 10 ms ramp | | 0.6095 V (tt) | ≤ 0.66 V |
| Peak VREF after a 30 us dip to 0.5 V | | 0.6590 V (fs_hot) | ≤ 0.66 V |
| Peak supply current, every ramp and the dip | | 21.6 uA (1 us ramp, ff_cold, 1.98 V) | ≤ 100 uA |
| Bias cell running before the release | 10 us ramp, 1.62 and 1.98 V | 14.7 us ahead (ff_cold, 1.98 V) | ≥ 1 us |
| Largest drop of a common-gate device's VSG after the release | 10 us ramp, 1.62 and 1.98 V | 60.4 mV (fs_hot, 1.98 V) | ≤ 150 mV |
| Start-up, 10 us ramp to 1.62 V (aim) | | 66.2 us (ss_cold), 52.1 us (tt); 45.5 to 48.4 us at the other corners | ≤ 50 us (stretch, missed) |
| Standby current, en low for 1.1 ms | tt | 0.23 nA | ≤ 1 nA |
| Standby current | 5 corners | 3.09 nA (ff_hot) | ≤ 10 nA |
| VREF with en low | 5 corners | 0.0003 mV | ≤ 10 mV |
| en left undriven: en, supply current, VREF | 5 corners | 0.001 mV, 3.10 nA, 0.0003 mV | ≤ 100 mV, ≤ 10 nA, ≤ 10 mV |
| Trim pins left undriven, their levels summed | 5 corners | 0.0001 mV | ≤ 100 mV |
| Wake, en rising with VDD steady, to within 1 % | | 57.6 us (ss_cold); 28.0 to 37.1 us elsewhere | ≤ 100 us (aim 50, missed at ss_cold) |
| Peak VREF and supply current on waking | | 0.6108 V (fs_hot), 28.8 uA (ff_hot) | ≤ 0.66 V, ≤ 100 uA |
| Mode changes: en low 1 us and 10 us, en in the ramp, en through a dip, en ramped up and down over 1 ms | each ends fully on or fully off | all six as expected | |
| Peak supply current of the mode changes | | 36.5 uA (ff_hot) | ≤ 100 uA |

The dip's peak at fs_hot sits 1 mV inside its row: doc/failures.md, notes 26 and 27, give
the cause and what was tried. The planted faults are caught as follows (run G): the start-up's
pull-down disconnected (`startup_disconnected`) leaves the core at zero current, so the
startup bench finds no release and fails startup_time, and the DC sweep fails drift_vmin
(`startup_disconnected_dc`); R0's partial piece drawn 1.5 um short (`r0_piece_short`) fails
model_agreement; the keeper's gate on en (`keeper_on_en`) leaves an undriven en a few
hundred millivolts up and fails en_open_level; the trim's first bit-6 unit drawn 0.81 um
short (`trim_unit_short`) fails trim_map_agreement. In `signoff/bgr_core.toml`, Cc returned
past the buffer (`cc_past_buffer`) fails LVS.

`make crossings` runs dc, loop, psrr and startup at every process crossed with both
resistor and capacitor corners, both temperature ends and both supplies, on the extracted
core. On commit 435bf0f every row held in all 40 cases of each bench, the start-up aim of
50 us aside (72.1 us at sf, high R and C, -40 C, 1.62 V); the plan's 46 dB rejection target
is missed at sf, low R and C, -40 C, 1.62 V (42.1 dB), which `doc/crossings.md` and
`signoff/pending` list.

## Layout

![bgr_core layout](doc/plots/bgr_core_layout.png)

`make layout` draws `bgr_core` from `layout/bgr_core.py`: the pnp array as a 3 x 3 common
centroid (Q1 in the centre) in a ring of 16 dummies; the resistor units in two rows with end
dummies and the tap capacitors beside them; the mirror as one column with M1 to M3
interleaved between dummies; and the amplifier with its pair in common centroid, its load
mirror interdigitated, the buffer, Cc, the bias cell and the power-down switches of the
amplifier; `bgr_power`, the header and the power-down switches, which stands on the
pnp array; and the output trim `bgr_trim` between the pnp array and the resistor array. Its
eleven 2p85 units (two of them dummies) stand in a row against R2's side group, in the
array's orientation, over the seven shunts (four fingers of W = 25 um each, side by side),
the three 5p73 pieces and the pin inverters and keepers. The blocks sit in one row over a channel of met2 tracks, one a net, wired by
straight met3 drops (met4 over the pnp array). The mirror's and the amplifier's PMOS
sources run on the switched rail vddc, a 1 um track beside vdd, while every n-well stays on
vdd. Each device is drawn by
Magic's own sky130 generator (`layout/devices.tcl`). The PNG above is made by `make layout`
(`layout/png.py`); the GDS is never committed.

In the resistor array, R1A and R1B are interdigitated and wired alike (met1 legs, met2
tracks). R0 and R2 are split into two side groups mirrored about the centre column, where
both partial pieces are stacked, so every resistor's centroid lies on that column. Every res_high_po ring, the amplifier's bias resistor included, is strapped to
vss in met1. Both tap risers climb the same height between the same kind of neighbours. In
the amplifier's channel each input runs between two vss tracks, and in the core's channel
out runs between the supplies, clear of both taps.

`make layout` prints each resistor's centroid and, from the extracted core
(`signoff extract`, read by `layout/coupling.py`), the coupling from out to the taps. In
run G it read:

| Figure | R1A | R1B | R0 | R2 |
|---|---|---|---|---|
| Centroid from the array's centre, x | 0.00 um | 0.00 um | 0.00 um | 0.00 um |
| Centroid from the array's centre, y | 0.00 um | 0.00 um | +5.99 um | -2.44 um |

| Coupling from out (extracted core) | ta | tb | na | nb |
|---|---|---|---|---|
| Capacitance | 0.195 fF | 0.195 fF | 0.000 fF | 0.000 fF |

## Commands

- `make` draws the core's GDS (`make gds`, about 2 s) and runs the main bench (dc) at the typical corner, which prints VREF and the supply current.
- `make check` is what CI runs (`.ci/run` installs the Python packages first): the tests
  (`pytest`), `make layout`, then `signoff run` on every configuration in `signoff/`
  (`bgr_core.toml`, the drawn core; `visbgr.toml`, the whole circuit). It took 1085 s on 8 cores
  (`.ci/run` on a clean clone of commit 2de615f), most of it the yield bench's 800 runs and
  the modes bench, whose rows come first among the project's own so that its runs overlap
  the yield samples.
- `make layout` writes `build/gds/bgr_core.gds` and `doc/plots/bgr_core_layout.png`, extracts
  the core and prints the centroids and couplings above. It fails if the extraction does.
- `make gds` writes the GDS alone. The planted layout faults build with it, because the
  extraction stops at the LVS mismatch that `cc_past_buffer` plants.
- `make crossings` runs dc, loop, psrr and startup at every crossing of process, resistor and
  capacitor corner, temperature and supply, and writes `doc/crossings.md`.
- `make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner while designing.
- `make sim BENCH=model CORNER=tt` runs the model bench at one corner: its block fits, the
  transistors' VREF(T) and code map, err_mv, trim_map_err_steps and the estimates (about
  40 s, 2 min at ff_cold).
- `make sim BENCH=trimmap CORNER=tt` prints the trim's range, steps and drift at the end
  codes; `make sim BENCH=trim_search CORNER=tt` trims 20 seeded samples by the production
  procedure and reads them over temperature and supply (a few minutes).
- `make plots RUN=build/signoff/visbgr/spec LABEL="extracted core, make signoff of 6786475"`
  draws the datasheet's curves into `doc/plots/` from a run's spec folder. `LABEL` must name the netlist
  and the run, because it is printed on every plot. The psrr bench's `psrr.dat` and every
  other curve must be in that folder, or nothing is drawn.

The project needs `signoff`, the sign-off command of this workplace; `.ci/run` checks that
it is installed, with ngspice, Magic, Netgen, KLayout and the sky130A kit under
`$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. A pending row keyed to one of signoff's own checks (`visbgr:spec:ROW`) would leave it at
SIGNOFF OPEN at best; the rows in `signoff/pending` today are the project's own (stretch
rows, the plan's targets and budgets, and the extraction's MIM overlap), and both
configurations end in SIGNOFF PASS in run G.

## Where things are

| Path | What |
|---|---|
| `cells/` | the circuit, one block a file, each size with its reason |
| `benches/` | ngspice decks and their post scripts (`settle.py`, `loop_pm.py`, `drift_tc.py`, `modes.py`, `trimmap.py`); the start-up and power-down decks (`startup.sp`, `rampdip.sp`, `ramps.sp`, `standby.sp`, `wake.sp`, `modes.sp`); the trim map (`trimmap.sp`); `loop_mimfree.py`, the loop bench without the MIM overlap; `trim_search.py`, the production trim on seeded samples; `crossings.toml` and `crossings.py` for the crossing sweep |
| `layout/` | `bgr_core.py` (the layout script), `devices.tcl` (device cells), `png.py` |
| `model/` | the model of VREF: `core.py` (the equations), `trim.py` (the trim's code map and the production procedure), `fits.py` (the block fits), `bench.py` (the model bench) and `decks/` (the block simulations it fills in and runs) |
| `signoff/` | `visbgr.toml` and `bgr_core.toml`, the locked limits' copies, `pending` |
| `tests/` | pytest: the measurement scripts and the model against known answers and bad inputs, the benches at the zero-current state, the loop probe, the plots; `faults/` holds the planted faults |
| `doc/` | `datasheet.md` (the user guide), `failures.md` (each design failure, its cause and fix), `design_review.rst` (the review's findings and what covers each), `crossings.md`, `plots/` (the plots' script, the curves and the layout picture) |
