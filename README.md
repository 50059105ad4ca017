# visbgr

A 0.6 V current-mode (Banba) bandgap reference for the sensor ADC of an industrial and
automotive monitoring chip, on SKY130: VDD 1.62 to 1.98 V, -40 to 125 C, 5 pF of ADC
reference input on VREF. Its headline is yield at low supply without trim. Its error
amplifier is a two-stage Miller amplifier with a pfet_01v8_lvt input pair on taps at
17/24 of VEB, and Ahuja compensation: Cc returns through a common-gate current buffer, so
there is no right-half-plane zero and no nulling resistor to drift over corners.

The whole circuit is built as transistors, and the core (`bgr_core`) is drawn by a
klayout.db script, DRC and LVS clean, and extracted. Every locked row is met at the five
corners on the extracted core with the start-up as a schematic, and a Python model of VREF
built from block fits agrees with the transistors within 0.19 mV. The datasheet,
[doc/datasheet.md](doc/datasheet.md), is the user guide: how the circuit works, its block
diagram and ports, what changed from the published circuit, the electrical
characteristics, how each figure is measured, the model and its estimates, and the curves.
What is open is listed in `signoff/pending`, with reasons.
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

Each cell gives the worst value over the conditions and its corner. The columns come from
three runs:

- Schematic: `signoff sim signoff/visbgr.toml ... --schematic` on commit 45b444e at the
  five locked corners, with no wire loads inside the drawn blocks. The cells have changed
  only in comments since.
- Extracted core: `signoff run signoff/visbgr.toml` on commit 69c7f71 (and
  `signoff/bgr_core.toml` for the core alone). The core is simulated from its layout,
  extracted by Magic with wiring capacitance, and the start-up (`bgr_startup`) from its
  schematic. Signoff's own tables label these figures "schematic", because it names a
  netlist schematic whenever any listed cell still is one.
- Model: the model bench in the same run of 69c7f71, from block fits at each corner.
  Yield, noise and offset gain in this column are the model's estimates.

| Parameter | Conditions | Schematic | Extracted core | Model | Limit |
|---|---|---|---|---|---|
| Yield, VREF within 5 % of 0.6 V, untrimmed | 1.62 V, -40 and 125 C, 100 mismatch samples at each of tt, ss_cold, fs_hot, ff_hot (model: 5000) | 1.00 in every group | 1.00 in every group | 0.999 to 1.000 | ≥ 0.95 |
| Phase margin | 5 corners, 5 pF on VREF | 73.4 deg (ff_cold) | 72.2 deg (ff_cold), flattered by the MIM overlap; without it: 70.3 deg (ff_cold) | | ≥ 55 deg |
| Phase margin of the drawn core alone | 5 corners (`signoff/bgr_core.toml`) | | 72.2 deg (ff_cold), flattered by the MIM overlap; without it: 70.3 deg (ff_cold, visbgr's `loop_mimfree` on the same core) | | ≥ 55 deg |
| Phase margin without the MIM overlap | 5 corners, 5 pF on VREF (`loop_mimfree`, run of 40b7eb3 below) | | 70.3 deg (ff_cold) | | ≥ 55 deg (project) |
| Start-up, 10 us ramp to 1.62 V | 5 corners, to within 1 % | 64.4 us (ss_cold) | 68.5 us (ss_cold) | | ≤ 100 us |
| Drift, box method | -40 to 125 C, 5 corners | 28.9 ppm/C (ff_cold) | 28.9 ppm/C (ff_cold) | | ≤ 60 ppm/C |
| Supply rejection at 10 kHz | 5 corners | 47.9 dB (fs_hot) | 51.4 dB (fs_hot) | | ≥ 40 dB (plan: 46) |
| Supply current | tt, 1.8 V, 27 C | 13.6 uA | 13.6 uA | | ≤ 25 uA |
| VREF | tt, 1.8 V, 27 C | 0.6003 V | 0.6003 V | | 0.594 to 0.606 V |
| VREF | 5 corners, no mismatch | 0.5971 V (ff_cold) | 0.5971 V (ff_cold) | | 0.588 to 0.612 V |
| Model agreement, largest VREF error from -40 to 125 C | 5 corners | | | 0.19 mV (fs_hot) | ≤ 2 mV |
| Start-up of every yield sample | the 800 yield samples | 68.6 us (ss_cold, -40 C) | 72.9 us (ss_cold, -40 C) | | ≤ 100 us (project) |
| DC loop gain | 5 corners | 81.2 dB (fs_hot) | 81.2 dB (fs_hot) | | ≥ 60 dB (project) |
| VREF over the drift sweep | 5 corners | 0.5971 to 0.6011 V | 0.5971 to 0.6011 V | | 0.57 to 0.63 V (project) |
| VREF after a 10 ms supply ramp | 5 corners | 0.5971 V (ff_cold) | 0.5971 V (ff_cold) | | 0.588 to 0.612 V (project) |
| Recovery from a 30 us dip of VDD to 0.5 V | 5 corners, to within 1 % | 43.0 us (ff_cold) | 28.4 us (ss_cold) | | ≤ 100 us (project) |
| Offset gain dVREF/dVos | 5 corners | 8.44 to 8.45 V/V | 8.44 to 8.45 V/V | 8.40 to 8.45 V/V | printed |
| Tap ratio k = v(ta)/v(na) | 5 corners | 0.708 | 0.708 | 17/24 = 0.708 | |
| Yield within 3 % | as the 5 % yield | 0.96 to 0.99 | 0.94 to 0.96 | 0.950 to 0.974 | ≥ 0.95 (stretch) |
| VREF sigma, mismatch | as the 5 % yield | 7.8 to 8.8 mV | 8.1 to 9.2 mV | 8.1 to 8.9 mV | |
| Output noise at 1 kHz | tt | 1.44 uV/rtHz | 1.44 uV/rtHz | 1.44 uV/rtHz | ≤ 1 (stretch) |
| Output noise, 0.1 Hz to 10 kHz | 5 corners | | | 143 to 167 uV rms | |
| Core area | `bgr_core.area_um2` | | 64 231 um² (508.8 x 126.2 um) | | reported |

The datasheet gives each group's sigma and yield beside the model's estimate, the noise by
source, and the curves. The planted faults are caught as follows (run of 69c7f71): R0's
partial piece drawn 1.5 um short (`r0_piece_short`) fails model_agreement at 5.37 to
5.47 mV, and the start-up's pull-down disconnected fails drift_vmin
(`startup_disconnected_dc`) but not startup_time (`startup_disconnected`, a listed miss in
`signoff/pending`). In `signoff/bgr_core.toml`, Cc returned past the buffer
(`cc_past_buffer`) fails LVS.

`make crossings` runs dc, loop, psrr and startup at every process crossed with both
resistor and capacitor corners, both temperature ends and both supplies, on the extracted
core. Every row holds in all 40 cases of each bench; the one miss of the plan's 46 dB rejection
target (45.5 dB at sf, low R and C, -40 C, 1.62 V) is listed in `doc/crossings.md` and in
`signoff/pending`.

### Phase margin without the MIM overlap

Magic counts the metal4-over-metal3 overlap inside each `cap_mim_m3_1` as wiring
capacitance, although the capacitor's top plate shields it in silicon. The extracted core
therefore carries 309.98 fF from `out` to `xamp_xo` across Cc, and 170.91 fF (`na` to `ta`)
and 173.05 fF (`nb` to `tb`) across the two Ct. This capacitance does not exist, and it
raises every extracted phase margin above. The `loop_mimfree` bench
(`benches/loop_mimfree.py`) removes every capacitor between the two terminals of a MIM
from a copy of the extracted netlist and runs the loop deck on that copy. It prints what it
removed for each MIM and fails when it finds no MIM or nothing to remove, so it cannot
pass on a schematic. Its row `phase_margin_mimfree` stands in for the locked phase margin
row, and the extraction's error stays open in `signoff/pending` (`extraction_mim_overlap`).

The figures below come from `signoff sim signoff/visbgr.toml loop --corner C` and
`signoff sim signoff/visbgr.toml loop_mimfree --corner C` on commit 40b7eb3, run at each
corner one after another. The core is the extracted layout and the start-up its schematic.

| Corner | Phase margin, extracted | Without the MIM overlap | Difference |
|---|---|---|---|
| tt | 77.63 deg | 76.26 deg | -1.37 deg |
| ss_cold | 79.21 deg | 77.92 deg | -1.29 deg |
| fs_hot | 76.13 deg | 74.76 deg | -1.37 deg |
| ff_cold | 72.23 deg | 70.30 deg | -1.93 deg |
| ff_hot | 75.52 deg | 74.05 deg | -1.47 deg |

The unity-gain frequency rises by about 4 % without the overlap (77.7 to 80.7 kHz at tt,
117.5 to 122.4 kHz at ff_cold). The same 653.94 fF in three capacitors was removed at
every corner.

## Layout

![bgr_core layout](doc/plots/bgr_core_layout.png)

`make layout` draws `bgr_core` from `layout/bgr_core.py`: the pnp array as a 3 x 3 common
centroid (Q1 in the centre) in a ring of 16 dummies; the resistor units in two rows with end
dummies and the tap capacitors beside them; the mirror as one column with M1 to M3
interleaved between dummies; and the amplifier with its pair in common centroid, its load
mirror interdigitated, the buffer, Cc and the bias cell. The blocks sit in one row over a
channel of met2 tracks, one a net, wired by straight met3 drops. Each device is drawn by
Magic's own sky130 generator (`layout/devices.tcl`). The PNG above is made by `make layout`
(`layout/png.py`); the GDS is never committed.

In the resistor array, R1A and R1B are interdigitated and wired alike (met1 legs, met2
tracks). R0 and R2 are split into two side groups mirrored about the centre column, where
R2's last unit and both partial pieces are stacked, so every resistor's centroid lies on
that column. Every res_high_po ring, the amplifier's bias resistor included, is strapped to
vss in met1. Both tap risers climb the same height between the same kind of neighbours. In
the amplifier's channel each input runs between two vss tracks, and in the core's channel
out runs between the supplies, clear of both taps.

`make layout` prints each resistor's centroid and, from the extracted core
(`signoff extract`, read by `layout/coupling.py`), the coupling from out to the taps. On
commit 950c450 it read:

| Figure | R1A | R1B | R0 | R2 |
|---|---|---|---|---|
| Centroid from the array's centre, x | 0.00 um | 0.00 um | 0.00 um | 0.00 um |
| Centroid from the array's centre, y | 0.00 um | 0.00 um | +5.65 um | -1.61 um |

| Coupling from out (extracted core) | ta | tb | na | nb |
|---|---|---|---|---|
| Capacitance | 0.210 fF | 0.216 fF | 0.000 fF | 0.000 fF |

## Commands

- `make` runs the main bench (dc) at the typical corner and prints VREF and the supply current.
- `make check` is what CI runs (`.ci/run` installs the Python packages first): the tests
  (`pytest`), `make layout`, then `signoff run` on every configuration in `signoff/`
  (`bgr_core.toml`, the drawn core; `visbgr.toml`, the whole circuit).
- `make layout` writes `build/gds/bgr_core.gds` and `doc/plots/bgr_core_layout.png`, extracts
  the core and prints the centroids and couplings above. It fails if the extraction does.
- `make gds` writes the GDS alone. The planted layout faults build with it, because the
  extraction stops at the LVS mismatch that `cc_past_buffer` plants.
- `make crossings` runs dc, loop, psrr and startup at every crossing of process, resistor and
  capacitor corner, temperature and supply, and writes `doc/crossings.md`.
- `make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner while designing.
- `make sim BENCH=model CORNER=tt` runs the model bench at one corner: its block fits, the
  transistors' VREF(T), err_mv and the estimates (about 30 s).
- `make plots RUN=build/signoff/visbgr/spec LABEL="extracted core, signoff run of 69c7f71"`
  draws the datasheet's curves into `doc/plots/` from a run's spec folder. `LABEL` must name the netlist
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
| `benches/` | ngspice decks and their post scripts (`settle.py`, `loop_pm.py`, `drift_tc.py`); `loop_mimfree.py`, the loop bench without the MIM overlap; `crossings.toml` and `crossings.py` for the crossing sweep |
| `layout/` | `bgr_core.py` (the layout script), `devices.tcl` (device cells), `png.py` |
| `model/` | the model of VREF: `core.py` (the equations), `fits.py` (the block fits), `bench.py` (the model bench) and `decks/` (the block simulations it fills in and runs) |
| `signoff/` | `visbgr.toml` and `bgr_core.toml`, the locked limits' copies, `pending` |
| `tests/` | pytest: the measurement scripts and the model against known answers and bad inputs, the benches at the zero-current state, the loop probe, the plots; `faults/` holds the planted faults |
| `doc/` | `datasheet.md` (the user guide), `failures.md` (each design failure, its cause and fix), `design_review.rst` (the review's findings and what covers each), `crossings.md`, `plots/` (the plots' script, the curves and the layout picture) |
