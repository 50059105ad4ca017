# visbgr datasheet

visbgr is a 0.6 V current-mode bandgap reference for the sensor ADC of an industrial and
automotive chip on SKY130. It runs from 1.62 to 1.98 V over -40 to 125 C, draws 13.73 uA at
1.8 V and 27 C, and drives the ADC's 5 pF reference input directly. Untrimmed, at 1.62 V,
every one of 800 mismatch samples over the four process corners and both temperature ends
sits within 5 % of 0.6 V. A 7-bit trim of the output level, set once at 27 C, brings every
one of 80 trimmed samples within 1 % from -40 to 125 C at 1.62 and 1.98 V. It powers up
without overshooting, and its power-down input `en` leaves it drawing 0.23 nA at 27 C.
These figures come from run A below, on the extracted core.

## How it works

Three equal PMOS mirror strings (M1 to M3) share the gate pg. M1 feeds Q1 and its
resistor R1A, M2 feeds the eight-unit Q2 array through R0 and its resistor R1B, and M3
drives R2. The error amplifier holds the two branches at the same voltage, so the pnp
pair's VEB difference, VT ln 8, appears across R0 and each branch carries a PTAT current
VT ln 8 / R0 through the pnp and a CTAT current VEB1 / R1 through R1. M3 copies their sum
into R2:

VREF = (R2 / R1) VEB1 + (R2 / R0) VT ln 8

Because the output is a current into a resistor, VREF can sit well under the 1.2 V of a
voltage-mode bandgap, and R2 sets it at 0.6 V.

```
 VDD ──┬──────────┬──────────┬──────────────────────────────┬─────────────┐
       M1         M2         M3    (bgr_mirror: pfet_01v8_lvt, │        bgr_startup
 pg ───┴──────────┴──────────┴───┐  strong inversion, L = 40)  │  pulls pg down, 3 bias units,
       │ na       │ nb       │    │                            │  while na < r (replica, I/12);
   ┌───┤      ┌───┤          R2   │                            │  lifts kick while the amp's
   │  R1A_t ╪Ct  │  R1B_t ╪Ct│    └── out ◄── bgr_amp ◄───────┘  bias cell carries no current
   Q1  ├─ ta  R0   ├─ tb    VSS              tb ─► (+)  pair on the taps, NMOS mirror load,
   │  R1A_b   │  R1B_b                       ta ─► (−)  cascoded NMOS second stage; Cc from
  VSS  │     Q2×8  │                                    out into a PMOS common-gate buffer;
      VSS    VSS  VSS       (5 pF on VREF)              own beta-multiplier bias (kick)
```

The amplifier does not sense na and nb themselves. Each R1 is split 7 : 17 units, and the
amplifier's inputs sit on the taps ta and tb at k = 17/24 of VEB. A 4 pF MIM capacitor (Ct)
across each top section keeps the divider flat past the loop's crossover.

### Start-up

The core has a second stable state with no current, and the amplifier's own bias cell has
one too. `bgr_startup` breaks both, statically, so it re-arms however slowly VDD rises and
after any dip. A weak current of about 65 nA first lifts `kick`, which wakes the amplifier's
bias cell. Once a copy of that cell's PMOS unit conducts (`bias` high), the start-up pulls
pg down slowly, through three units of the same bias. While it pulls, `st` joins the
amplifier's two first-stage outputs (`hold`), so the second stage sits at its operating
point and neither fights the pull-down nor slams pg. A comparator releases the core once
na rises above a replica pnp fed with a twelfth of M1's current, that is once Q1 carries
its share, and a headroom stop holds the pull-down off while VDD is too low for M1 to stay
in saturation. VREF therefore peaks at 0.605 V at most on any supply ramp from 1 us to
10 ms and at 0.607 V on waking, and reaches 0.660 V after a dip at fs_hot (run A below).

### Power-down

With `en` low, a regular-Vt header cuts the supply of the mirror and the amplifier
(their rail `vddc`), pg, pb and pc are pulled to that rail, kick and VREF are pulled to vss,
and the start-up's own supply, its outputs and its pull-down are cut as well, so nothing
is left to fight the pull-ups. A keeper holds an undriven `en` low, so the reference is off
until `en` is driven high.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground, also the pnp collectors and the resistors' substrate |
| `vref` | output | 0.6 V. Load it with the ADC's reference input (5 pF) and no DC current. |
| `en` | input | 1.8 V logic, high = on. Low, or left undriven, the reference is off. |
| `trim6` to `trim0` | input | 1.8 V logic, the output trim code `trim[6:0]`, `trim6` the MSB. Code 64 (`trim6` high, the rest low) is the untrimmed level. A keeper holds an undriven pin low. |

`visbgr` contains two blocks. `bgr_core` (ports `vdd vss out pg vref na kick bias hold en
trim6 trim5 trim4 trim3 trim2 trim1 trim0`) is the drawn core: `bgr_mirror`, `bgr_amp`,
`bgr_res`, `bgr_pnp`, the output trim `bgr_trim` and the power-down switches `bgr_power`. Its `out` and `pg` are joined in `visbgr`. They are separate pins only so that
the loop can be broken for its stability bench. `bgr_startup` (`vdd vss pg na kick bias st
en`) stays a schematic with estimated wire loads; its `st` drives the core's `hold`.

## Changes from the published circuit

The core follows the current-mode bandgap of Banba et al., "A CMOS bandgap reference
circuit with sub-1-V operation" (IEEE Journal of Solid-State Circuits, 1999). The
following was changed to carry it to this kit and supply.

| Change | Why |
|---|---|
| The amplifier senses taps at k = 17/24 of VEB, not the pnp emitters. | An lvt PMOS pair cannot keep its tail and itself in saturation with its gates at a cold VEB of 0.8 V from 1.62 V. At the taps the pair sits at 0.31 to 0.61 V. |
| The tap costs offset gain: an input offset moves VREF by 8.44 V/V (8.44 to 8.45 V/V over the corners), against about 6 V/V with the emitters sensed. | It is the price of the headroom. The amplifier's offset sets most of the output spread (see Mismatch and yield). |
| The error amplifier is a two-stage Miller amplifier with Ahuja compensation: Cc (7.2 pF MIM) returns from `out` through a PMOS common-gate buffer into the first stage. | The first stage alone does not give the 60 dB of DC loop gain that rejection and offset need. A plain Miller capacitor would add a right-half-plane zero at gm2/Cc, and a nulling resistor to cancel it drifts over corners. The buffer removes the feedforward path, so there is no zero to cancel. |
| The amplifier has its own beta-multiplier bias cell (0.25 uA a unit), woken through `kick`. | A bias mirrored from pg follows the amplifier's own output: the second-stage load becomes a diode and the stage gain falls to about 3. |
| The mirror uses pfet_01v8_lvt in strong inversion, each device two W = 4, L = 20 in series. | In strong inversion a string's current matches to a sigma of 0.1 to 0.2 %. M3 drains into 0.6 V while M1 and M2 sit at VEB, and the long L keeps that difference in drain voltage from adding a slope. |
| R0 and R2 each end in a partial unit (14.68 um and 40.35 um), and R2 ends in a 7-bit trim. | With whole 44 um units the nearest PTAT-to-CTAT ratios lie 190 to 250 ppm/C apart. The partial pieces set the slope (equal VREF at -40 and 125 C at tt) and the level. The trim then scales R2 in 0.1 % steps (see Trim). |
| The start-up releases on na against a replica pnp fed from a mirror copy, statically, and pulls pg down through a few units of the amplifier's bias, not fully on. | Below half the nominal current neither pnp conducts and the taps carry no error signal, so a start-up that released at a fixed fraction of the current would park samples there. The condition na > r holds only with Q1 conducting, and a static circuit re-arms on any slow ramp or dip. A pull-down that turned the mirror fully on took VREF to VDD during every start-up. |

The compensation follows Ahuja, "An improved frequency compensation technique for CMOS
operational amplifiers" (IEEE Journal of Solid-State Circuits, 1983).

## Electrical characteristics

The five corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), fs_hot
(1.62 V, 125 C, low R and C), ff_cold (1.98 V, -40 C, low R and C) and ff_hot (1.98 V, 125 C,
low R and C). Min and Max are the extremes over the conditions given, Typ is the tt figure,
and the limit is the specification's. The source column names the netlist and the run:

- A: run G, `.ci/run` (`make check`) on a clean clone of commit 3404cd2: `signoff run
  signoff/visbgr.toml`. The core is simulated from its extracted layout and the start-up
  from its schematic ("extracted"). Signoff's own tables label these figures "schematic",
  because one listed cell still is.
- B: `signoff run signoff/bgr_core.toml` in run G, the extracted core alone.
- M: the model bench in run G, against the transistors of the same run.
- C: the loop_mimfree bench in run G, extracted core and start-up schematic.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| VREF | tt, no mismatch, code 64 | | 0.6011 V | | 0.594 to 0.606 V | extracted, A |
| VREF | 5 corners, no mismatch, code 64 | 0.5978 V | | 0.6011 V | 0.588 to 0.612 V | extracted, A |
| VREF within 5 % of 0.6 V, untrimmed | 1.62 V, -40 and 125 C, 100 mismatch samples at each of tt, ss, fs, ff | 100 % | | | ≥ 95 % | extracted, A |
| VREF within 3 % of 0.6 V, untrimmed | as above | 93 % | | 99 % | ≥ 95 % (stretch, missed at -40 C) | extracted, A |
| VREF sigma, mismatch | as above | 7.95 mV | | 8.69 mV | | extracted, A |
| VREF within 1 % of 0.6 V after the trim at 27 C | -40 to 125 C, 1.62 and 1.98 V, 20 samples at each of tt, ss, fs, ff | 20 of 20 | | | ≥ 19 of 20 (project) | extracted, A |
| Same, model estimate | 5000 dies at each of the 5 corners | 100 % | | | ≥ 99 % (project) | model, M |
| Trim range | -40, 27 and 125 C, 5 corners | -6.28 %, +6.17 % | -6.35 %, +6.23 % | -6.41 %, +6.30 % | ≥ ±6 % (project) | extracted, A |
| Trim step | every bit's carry, -40, 27 and 125 C, 5 corners | 0.090 % | | 0.116 % | 0.05 to 0.15 % (project) | extracted, A |
| Drift, box method | -40 to 125 C, 5 corners, code 64 | 21.8 ppm/C | 21.8 ppm/C | 24.2 ppm/C | ≤ 60 ppm/C, ≤ 25 (project) | extracted, A |
| Drift change, code 0 to 127 | 5 corners | 0.14 ppm/C | | 1.81 ppm/C | ≤ 3 ppm/C (project) | extracted, A |
| VREF over temperature | -40 to 125 C, 5 corners | 0.5978 V | | 0.6023 V | | extracted, A |
| Supply current | tt | | 13.73 uA | | ≤ 25 uA | extracted, A |
| Supply rejection at 10 kHz | 5 corners | 48.3 dB | 53.5 dB | 57.2 dB | ≥ 40 dB | extracted, A |
| Supply rejection at 1 Hz | 5 corners | 53.0 dB | 91.8 dB | 92.7 dB | | extracted, A |
| Phase margin, 5 pF on VREF | 5 corners, flattered by the MIM overlap (next row) | 70.9 deg | 76.6 deg | 78.0 deg | ≥ 55 deg | extracted, A |
| Phase margin without the MIM overlap | 5 corners, 5 pF on VREF | 68.9 deg | 75.2 deg | 76.7 deg | ≥ 55 deg (project) | extracted, C |
| Unity-gain frequency of the loop | 5 corners | 66 kHz | 77 kHz | 117 kHz | | extracted, A |
| Gain margin | 5 corners | 11.8 dB | 13.1 dB | 15.8 dB | | extracted, A |
| DC loop gain | 5 corners | 82.9 dB | 88.2 dB | 89.5 dB | ≥ 60 dB (project) | extracted, A |
| Start-up, 10 us ramp to 1.62 V, to within 1 % | 5 corners | 45.5 us | 52.1 us | 66.2 us | ≤ 100 us (aim 50) | extracted, A |
| Start-up of each mismatch sample | the 800 yield samples | 44.4 us | | 71.5 us | ≤ 100 us (project) | extracted, A |
| Peak VREF during start-up, 10 us ramp | 1.62 and 1.98 V, 5 corners | 0.6010 V | 0.6036 V | 0.6076 V | ≤ 0.66 V (project) | extracted, A |
| Peak VREF, 1 us and 1 ms ramps | 1.62 and 1.98 V, 5 corners | 0.5979 V | 0.6035 V | 0.6079 V | ≤ 0.66 V (project) | extracted, A |
| Peak supply current during start-up | every ramp, both supplies, 5 corners | 11.5 uA | | 21.6 uA | ≤ 100 uA (project) | extracted, A |
| VREF after a 10 ms supply ramp | 5 corners | 0.5978 V | | 0.6011 V | 0.588 to 0.612 V (project) | extracted, A |
| Recovery from a 30 us dip of VDD to 0.5 V, to within 1 % | 5 corners | 23.3 us | 27.9 us | 28.8 us | ≤ 100 us (project) | extracted, A |
| Peak VREF after the dip | 5 corners | 0.6111 V | 0.6194 V | 0.6590 V | ≤ 0.66 V (project) | extracted, A |
| Supply current, en low for 1.1 ms | 5 corners | 0.12 nA | 0.23 nA | 3.09 nA | ≤ 1 nA at tt, ≤ 10 nA (project) | extracted, A |
| VREF, en low | 5 corners | | | 0.0003 mV | ≤ 10 mV (project) | extracted, A |
| en left undriven | 5 corners | | | 0.001 mV on en, 3.10 nA | ≤ 100 mV, ≤ 10 nA (project) | extracted, A |
| Trim pins left undriven, their levels summed | 5 corners | | | 0.0001 mV | ≤ 100 mV (project) | extracted, A |
| Wake, en rising with VDD steady, to within 1 % | 5 corners | 28.0 us | 37.1 us | 57.6 us | ≤ 100 us (aim 50, project) | extracted, A |
| Peak VREF on waking | 5 corners | 0.6011 V | 0.6033 V | 0.6108 V | ≤ 0.66 V (project) | extracted, A |
| Peak supply current in the mode changes | 6 cases, 5 corners | 11.6 uA | | 36.5 uA | ≤ 100 uA (project) | extracted, A |
| Output noise density at 1 kHz | tt | | 1.44 uV/rtHz | | ≤ 1 uV/rtHz (stretch, missed) | extracted, A |
| Offset gain dVREF/dVos | 5 corners | 8.382 V/V | 8.394 V/V | 8.397 V/V | | extracted, A |
| Tap ratio k = v(ta)/v(na) | 5 corners | | 0.708 | | | extracted, A |
| Model against transistors, largest VREF error from -40 to 125 C | 5 corners | 0.055 mV | | 0.166 mV | ≤ 2 mV | model and extracted, M |
| Model's code map against transistors, all 128 codes | 5 corners | 0.002 step | | 0.10 step | ≤ 0.25 step (project) | model and extracted, M |
| Core area | `bgr_core`, 601.1 x 135.9 um | | 81 710 um² | | reported | layout, B |

The peaks are the highest VREF and supply current of each bench's transient: startup
(10 us ramp), ramps (1 us and 1 ms), rampdip (10 ms ramp, then the dip), wake and modes.
The dip's peak at fs_hot is 1 mV inside its row (the design failures' notes 26 and 27).

## Using it

Drive `en` and `trim[6:0]` from 1.8 V logic on the same VDD. The figures here are run A's (extracted core).
With `en` high the reference starts on its own
as VDD rises, from any ramp between 1 us and 10 ms, and VREF is within 1 % of its final
value 100 us after the start of a 10 us ramp to 1.62 V (66 us at the slowest corner). VREF
rises without overshoot: it peaks at 0.608 V at most on every ramp, and at 0.659 V after a
30 us dip of VDD to 0.5 V. The ADC must still not convert until VREF has settled.

Pull `en` low to power the reference down. VREF falls to vss, and the supply current falls
to 0.23 nA at 27 C and 3.09 nA at most at 125 C after 1 ms. `en` may be pulsed or ramped
slowly: a pulse low of 1 us or 10 us, `en` rising during the supply ramp, `en` low through a
supply dip, and `en` ramped up or down over 1 ms each end fully on or fully off, with no
state in between and no supply current above 37 uA on the way. After `en` rises, VREF is
within 1 % by 100 us (58 us at the slowest corner). Left undriven, `en` is held low by a
keeper (0.42/8 nfet, which your driver must overcome while it switches; its current is
largest at the fast, cold corner at high supply), so the reference stays off.

Supply ripple between 100 kHz and 1 MHz reaches VREF with only 19 to 21 dB of rejection,
because the loop has no gain left there and R2 with the 5 pF load filters only above about
130 kHz (see the rejection curve below). If your supply carries switching ripple in that
band, filter VDD or add capacitance on VREF. Capacitance on VREF sits outside the loop, so
it does not change the phase margin, but it slows the start-up, which was measured with
5 pF only.

Load VREF with capacitance only. R2 (about 250 kOhm) is the output resistance at DC, so a
1 uA load would pull VREF down by about 0.25 V. The 5 pF of the ADC's input is outside the
loop and was present in every figure above.

## Mismatch and yield

VREF's spread is set by the amplifier. Its input offset sigma is 0.85 to 0.88 mV (30 seeded
runs of `bgr_amp` alone, model bench of run A), and through the offset gain that is 7.1 to
7.4 mV of the 7.95 to 8.69 mV of VREF sigma. A mirror string's sigma is 0.10 to 0.18 % and a
pnp unit's VEB sigma 0.07 to 0.12 mV. The spread is kept inside 5 % at every corner: the
samples of the 800 read 0.5773 to 0.6217 V.

The model's estimates (labelled estimates, from 5000 random dies each) sit beside the
100-sample runs below. Both are at 1.62 V. The model draws each device's error from the
sigma fitted at that process corner, and the 100-sample runs come from the same signoff run.

| Group | VREF sigma, 100 samples | VREF sigma, model estimate | Within 5 %, 100 samples | Within 5 %, model estimate | Within 3 %, 100 samples | Within 3 %, model estimate |
|---|---|---|---|---|---|---|
| tt, -40 C | 8.57 mV | 8.26 mV | 100 % | 99.96 % | 95 % | 96.9 % |
| tt, 125 C | 7.95 mV | 7.71 mV | 100 % | 99.98 % | 99 % | 97.9 % |
| ss, -40 C | 8.69 mV | 8.50 mV | 100 % | 99.96 % | 93 % | 96.6 % |
| ss, 125 C | 7.99 mV | 7.84 mV | 100 % | 99.98 % | 99 % | 97.9 % |
| fs, -40 C | 8.61 mV | 8.22 mV | 100 % | 99.96 % | 95 % | 97.1 % |
| fs, 125 C | 8.03 mV | 7.76 mV | 100 % | 99.98 % | 99 % | 97.8 % |
| ff, -40 C | 8.56 mV | 8.14 mV | 100 % | 99.94 % | 95 % | 96.6 % |
| ff, 125 C | 7.96 mV | 7.65 mV | 100 % | 99.98 % | 99 % | 97.7 % |

The ss group is the ss_cold corner's process (high R and C), and the fs and ff groups are
those of fs_hot and ff_hot (low R and C). A 100-sample sigma carries about 7 % of sampling
error of its own. The 3 % share at -40 C (93 to 95 of 100) sits under the model's estimate
of 96.6 to 97.1 %. The samples are drawn afresh whenever the netlist changes, and run E's
read 96 to 98 % on the same seeds; the trim below removes this spread.

![VREF of the yield samples, with the model's estimate](plots/yield.png)

## Trim

Untrimmed, VREF spreads by a sigma of 7 to 8 mV, almost all of it the amplifier's offset
times the offset gain. Most of that error is removed by one trim at 27 C that scales R2.
Part of it changes with temperature and stays as drift. `trim[6:0]` adds a binary
resistance below R2's fixed part, in steps of about 0.1 % of VREF (0.6 mV). Code 64
(`trim6` high, the rest low) is the untrimmed level, code 0 is about 6.3 % lower and code
127 about 6.2 % higher.

Each of the seven segments is shorted by an nfet (W = 100 um, L = 0.15 um) while its bit
is low. The switches sit at the bottom of R2, so each has its full gate drive and carries
R2's 2.4 uA with under 30 uV across it. Bits 3 to 6 are whole res_high_po_2p85 units of 16
steps each (33.41 um), placed beside R2's units. Their share of head resistance is 3 %, so
their temperature coefficient follows R2's. Bits 0 to 2 are res_high_po_5p73 pieces, each
one switch's on-resistance longer than its weight. No switch is in series with a
resistance the size of one step. The drift therefore moves by at most 1.8 ppm/C between
codes 0 and 127 (run G, fs_hot).

Drive the trim pins from 1.8 V logic on the same VDD. A keeper holds an undriven pin low,
so a part with its trim pins left open runs at code 0, about 6.3 % under 0.6 V.

### Code map

| Corner | Code 0, 27 C | Code 127, 27 C | Range, low and high | Step, smallest and largest | Drift at codes 0, 64, 127 |
|---|---|---|---|---|---|
| tt | 0.5629 V | 0.6386 V | -6.35 %, +6.23 % | 0.092 %, 0.112 % | 21.9, 21.8, 22.0 ppm/C |
| ss_cold | 0.5635 V | 0.6402 V | -6.41 %, +6.30 % | 0.093 %, 0.113 % | 21.6, 22.0, 22.7 ppm/C |
| fs_hot | 0.5630 V | 0.6387 V | -6.34 %, +6.21 % | 0.092 %, 0.116 % | 23.6, 24.2, 25.4 ppm/C |
| ff_cold | 0.5623 V | 0.6371 V | -6.28 %, +6.17 % | 0.090 %, 0.113 % | 22.9, 22.8, 22.2 ppm/C |
| ff_hot | 0.5623 V | 0.6371 V | -6.28 %, +6.17 % | 0.090 %, 0.113 % | 22.9, 22.8, 22.2 ppm/C |

The table comes from the trimmap and drift benches of run G (extracted core, start-up
schematic). The range and steps are the least and largest over -40, 27 and 125 C. The trim-map bench
reads each bit's carry (code 2^k − 1 to 2^k) and the end codes. The segments are in series,
so every carry of bit k steps by the same amount, and these codes bound every step of the
map. The model's code map, from fits of each trim piece's own head and body and of the
shunt's on-resistance, agrees with all 128 codes of the transistors within 0.10 of a step
(`trim_map_agreement`, model bench of run G against the extracted core).

![Trim map](plots/trim_map.png)

### Procedure

1. At 27 C and 1.8 V, with the ADC's load on VREF, set code 64 and read VREF.
2. Set the code whose mapped VREF lies nearest the target, 0.60102 V. This target centres
   the nominal drift curve's box (-40 to 125 C, tt) on 0.6 V. The code is about
   64 + 1000 × (0.60102 / VREF − 1), rounded.
3. Read VREF again. If it is more than half a step (0.3 mV) from the target, step one code
   towards it, read once more, and keep the nearer of the two codes.

`model/trim.py` holds the procedure and the model's map. It needs two or three reads.

### Why R2 and not R0

Trimming R0 alone changes only the PTAT term. A die whose error is the amplifier's offset
is then right at 27 C only, and the rest becomes drift. Scaling R2 moves the PTAT and CTAT
terms together, so each die keeps its own drift curve. The model's estimates below (model
bench of run G, estimates) come from the same 5000 dies at each corner, each trimmed at 27 C and 1.8 V, then read from -40
to 125 C at 1.62 and 1.98 V. The R0 trim is continuous, without steps.

| Corner | R2 trim, within 1 % | R2 trim, within 0.5 % | R2 trim, worst error | R0 trim, within 1 % | R0 trim, within 0.5 % |
|---|---|---|---|---|---|
| tt | 100.0 % | 97.7 % | 0.67 % | 93.0 % | 53.7 % |
| ss_cold | 100.0 % | 97.5 % | 0.69 % | 91.2 % | 51.2 % |
| fs_hot | 100.0 % | 96.9 % | 0.70 % | 92.9 % | 52.1 % |
| ff_cold | 100.0 % | 97.8 % | 0.68 % | 94.2 % | 55.3 % |
| ff_hot | 100.0 % | 97.8 % | 0.68 % | 94.2 % | 55.3 % |

The model holds each device's error constant over temperature, so its within-0.5 % estimates
are optimistic. On transistors, 18 of 20 samples are within 0.5 % (Trimmed accuracy on
transistors; trim-search bench of run G, extracted core, start-up schematic).

After the R2 trim, what is left is the tap ratios' mismatch (an error in proportion to VEB),
the VEB mismatch of the pnp pair, which changes with temperature, the supply sensitivity
(53.0 dB at DC at fs, 125 C) and the resolution of one step.

### Trimmed accuracy on transistors

The trim-search bench runs the same procedure on transistors. At each yield corner's
process it trims 20 seeded mismatch samples (seeds 1 to 20) at 27 C and 1.8 V, using the
designed 0.1 % step as its map, and then reads each sample at -40, -10, 10, 27, 40, 60, 90
and 125 C at 1.62 and 1.98 V (run G, extracted core, start-up schematic).

| Corner | Untrimmed VREF at 27 C | Codes chosen | Within 1 % | Within 0.5 % | Worst error | Model estimate, within 1 % and 0.5 % |
|---|---|---|---|---|---|---|
| tt | 0.5843 to 0.6201 V | 33 to 93 | 20 of 20 | 18 of 20 | 0.68 % | 100.0 %, 97.7 % |
| ss_cold | 0.5854 to 0.6215 V | 31 to 91 | 20 of 20 | 18 of 20 | 0.73 % | 100.0 %, 97.5 % |
| fs_hot | 0.5847 to 0.6201 V | 33 to 92 | 20 of 20 | 18 of 20 | 0.66 % | 100.0 %, 96.9 % |
| ff_hot | 0.5831 to 0.6190 V | 34 to 95 | 20 of 20 | 18 of 20 | 0.72 % | 100.0 %, 97.8 % |

The procedure took two reads for most samples, three where the first code missed the
target by more than half a step, and one where mid-code was already the nearest. The same
two samples (seeds 6 and 14) fall outside 0.5 % at every corner, both at 125 C. Seed 6 has
the highest untrimmed VREF of the 20. Untrimmed, the same design leaves 96.6 to 97.9 % of
dies within 3 % (model estimate at 1.62 V, -40 and 125 C).

## Noise

The output noise density at 1 kHz is 1.44 uV/rtHz at tt (`.noise` of the whole circuit, run A). The
model splits it by source at the same point (model bench of run A):

| Source | At 1 kHz, tt | Where it comes from |
|---|---|---|
| Amplifier | 1.03 uV/rtHz | its input noise times the offset gain |
| pnp pair | 0.83 uV/rtHz | Q1 and the Q2 array |
| Resistors | 0.52 uV/rtHz | thermal noise of the tap sections, R0 and R2 |
| Mirror | 0.17 uV/rtHz | the three strings |
| Sum | 1.44 uV/rtHz | the model's estimate (the `.noise` run reads 1.44 uV/rtHz) |

A hand `.noise` run at tt on the extracted netlist of the signoff run of commit 69c7f71,
with each device's share printed, puts 0.91 uV/rtHz in the amplifier's NMOS load mirror
and 0.68 uV/rtHz in Q1, nearly all of it Q1's flicker noise. The stretch row of 1 uV/rtHz would need both of them
lowered.

Integrated from 0.1 Hz to 10 kHz, the model estimates 152 uV rms at tt and 142 to 166 uV rms
over the five corners, most of it flicker noise below 100 Hz. This is an estimate from the
blocks' fitted densities, not a transient measurement. If your ADC averages over a long
window, the flicker noise sets what averaging can remove.

## How each figure is measured

| Figure | Bench | How |
|---|---|---|
| `dc.vref`, `dc.idd_ua` | dc | 10 us supply ramp, VREF and supply current averaged over 250 to 300 us |
| `yield.vref`, `in5pct`, `in3pct`, `settle_us` | yield | The start-up transient, one mismatch sample a run. The final value is the mean of the last 20 us. in5pct is 1 when it is within 30 mV of 0.6 V, in3pct when within 18 mV; settle_us as for startup, against the sample's own final value. |
| `startup.settle_us` | startup | A 10 us ramp to the supply and a 300 us run. The final value is the time-weighted mean of the last 20 us, and the figure is the last time VREF is more than 1 % from it, interpolated between samples. It reads the run's length when the final value lies under 0.3 V (the core at under half its current) or over 0.9 V, where the start-up has not brought the core to its operating point; an untrimmed sample's offset is neither. |
| `startup.vref_peak`, `idd_peak_ua` | startup | the highest VREF and supply current of the 10 us ramp's run |
| `startup.bias_lead_us` | startup | the release (st's last fall through VDD/2) less the time the bias cell's PMOS copy (`bias`) first rises through VDD/2 |
| `startup.cg_drop_mv` | startup | for each common-gate device of the buffer, its settled VSG (mean of the last 20 us) less its lowest VSG from the release on; the larger of the two |
| `rampdip.vref_ramp`, `settle_us`, `vref` | rampdip | A 10 ms ramp, with VREF read over 10.4 to 10.5 ms. Then a 30 us dip to 0.5 V, with settling measured from the dip's end as for startup. |
| `rampdip.vref_peak_ramp`, `vref_peak_dip`, `idd_peak_ua` | rampdip | the highest VREF up to the dip and from the dip on, and the highest supply current |
| `ramps.vref_peak_1us`, `vref_peak_1ms`, `idd_peak_ua_1us`, `idd_peak_ua_1ms` | ramps | two copies, a 1 us and a 1 ms ramp to the supply, run for 1.2 ms; the highest VREF and supply current of each |
| `standby.idd_na`, `vref_off_mv` | standby | en held low through 1 kOhm from the start; supply current averaged and VREF's largest magnitude over 1.1 to 1.2 ms |
| `standby.en_open_mv`, `idd_open_na`, `vref_open_mv` | standby | a second copy with en left open: en's and VREF's largest magnitude and the supply current over 1.1 to 1.2 ms |
| `wake.settle_us`, `vref_peak`, `idd_peak_ua` | wake | en low through the supply ramp, then a 100 ns edge at 300 us; settling measured from 300 us as for startup, peaks after 300 us |
| `modes.ends_on`, `ends_off`, `idd_peak_ua` | modes | six copies (en low for 1 us and 10 us, en rising in a 200 us ramp, en low through a dip, en ramped up and down over 1 ms), run for 1.4 ms. A case ends on when VREF stays within 1 % of 0.6 V over the last 20 us, off when VREF stays under 10 mV and the mean supply current is under 10 nA; each prints 1 when it ends as expected, and its highest supply current. |
| `loop.pm_deg`, `ugf_hz`, `gm_db`, `dc_gain_db` | loop | Double injection between out and pg (Tian), T = (Tv·Ti − 1)/(Tv + Ti + 2). The phase margin is 180 deg plus the phase of T at the highest crossing of unity, the smallest where there are several. A phase lead at the crossing is an error, not a margin. |
| `loop.core_pole_hz` | loop | the −3 dB point of the core's transfer from pg to the tap difference |
| `loop_mimfree.pm_deg` and the loop's other figures | loop_mimfree | The loop bench on a copy of the extracted netlist without any capacitor between the two terminals of a MIM. Magic counts the metal4-over-metal3 overlap inside each MIM as wiring (310 fF across Cc, 180 and 179 fF across the two Ct in run A), which the top plate shields in silicon. It prints the capacitors and fF removed for each MIM and fails when there is nothing to remove. |
| `drift.tc_ppm`, `vmin`, `vmax` | drift | `.dc temp -40 125 5`, then (max − min)/(mean × 165 C). The sweep must cover -40 to 125 C in steps of at most 5 C. |
| `psrr.psrr_10k_db`, `psrr_dc_db` | psrr | AC from the supply to VREF at 10 kHz and at 1 Hz |
| `noise.vn_1k_uv` | noise | `.noise` at 1 kHz, output density at VREF |
| `offset.offset_gain`, `tap_ratio` | offset | A known offset source in series with the amplifier's inverting input, swept over ±2 mV. k = v(ta)/v(na). |
| `model.err_mv`, `gradient_shift_mv` and the estimates | model | see The model below |
| `standby.trim_open_mv` | standby | the second copy's trim pins left open too: their levels summed, largest over 1.1 to 1.2 ms |
| `trimmap.range_low_pct`, `range_high_pct`, `step_max_pct`, `step_min_pct` | trimmap | operating points at codes 0, 127 and each bit's carry (2^k − 1 and 2^k) at -40, 27 and 125 C, the pins driven by ideal 1.8 V sources; the range is code 0 and code 127 against code 64, the steps are each carry's, all in % of code 64's VREF, the least range and the largest and smallest step over the three temperatures |
| `trimmap.tc_code0`, `tc_code127`, `tc_change` | trimmap | `.dc temp -40 125 5` at codes 0 and 127, box method as for drift, and their difference |
| `model.trim_map_err_steps` | model | all 128 codes on the transistors at the corner's supply and temperature, against the model's map, both as VREF(code)/VREF(64) − 1, the largest difference in 0.1 % steps |
| `model.trim_in1pct_est`, `trim_in0p5pct_est`, `r0trim_*` | model | 5000 model dies trimmed by the procedure at 27 C, 1.8 V, then read every 5 C from -40 to 125 C at 1.62 and 1.98 V; the share within 1 % and 0.5 % of 0.6 V at every point |
| `trim_search.trim_in1pct`, `trim_in0p5pct`, `trim_worst_pct` | trim_search | 20 seeded mismatch samples, each in one ngspice session: the procedure's reads at 27 C, 1.8 V, then VREF at the chosen code at -40, -10, 10, 27, 40, 60, 90 and 125 C at 1.62 and 1.98 V; the count within 1 % and 0.5 % of 0.6 V at every point, and the largest error |
| `bgr_core.area_um2` | signoff lvs | the drawn core's bounding box |

Every bench that rests on an operating point (loop, psrr, noise, offset, drift) prints the
VREF of that point, and prints its figure only when that VREF is within 5 % of 0.6 V. A
zero-current point would otherwise read as perfect rejection and no noise.

## The model

`model/` computes VREF(T) at a supply from fits of the blocks, never from the whole circuit.
`model/core.py` solves the core's equations with the design's counts typed in once (R1 of
7 + 17 units a side, R0 of 2 units and a 14.68 um piece, R2 of 10 units, a 40.35 um piece
and the trim, Q2 of 8 units). `model/trim.py` holds the trim's drawn sizes, its code map
and the procedure. It keeps what the first-order equation drops: each side's tap ratio, the
mirror's output conductance (M3 at VREF against M1 and M2 at VEB), the amplifier's
systematic offset, and every device's mismatch.

The model bench (`model/bench.py`, a command bench of `signoff/visbgr.toml`) runs at each
corner and fits:

| Fit | Block simulation |
|---|---|
| VEB(T, I) of a W3p40 unit, a cubic in ln I at each temperature | one pnp on eight currents, -40 to 125 C |
| R(T) of each drawn length (44, 14.68 and 40.35 um), with tc1 and tc2 | one lone res_high_po of each length, so the end resistance of each piece is its own |
| head and body resistance, with tc1 and tc2, of the trim's 2p85 and 5p73 pieces | lone pieces of each width at several lengths |
| the shunt's on and off resistance against temperature | one nfet W = 100 um, L = 0.15 um, its gate at the supply or at vss |
| the mirror string's current against drain voltage | `bgr_mirror` with M1 as a diode on 2.35 uA, M3's drain swept |
| the amplifier's systematic offset against temperature | `bgr_amp` alone, its inputs at k·VEB and its output held at the mirror's pg by a DC feedback fixture |
| mismatch sigmas of the amplifier, mirror, resistor units and pieces, trim pieces, and pnp | 30 seeded runs of the blocks alone with the kit's mismatch switched on, at 1.62 V, -40, 27 and 125 C |
| noise densities, flicker and white | `.noise` of `bgr_amp`, of the mirror and of one pnp at each of Q1's and a Q2 unit's currents |

It then runs the transistors' VREF from -40 to 125 C (`.dc temp`, the drawn core extracted)
and prints `err_mv`, the largest |model − transistors|. It also prints `gradient_shift_mv`,
VREF's largest shift from -40 to 125 C under a 0.1 % sheet gradient across the resistor
array in x or in y, each resistor's error taken at its drawn centroid (0.032 mV in run A).
The estimates are printed with names
ending in `_est`. They are the yield within 5 % and 3 % and VREF's mean and sigma at
1.62 V, -40 and 125 C from 5000 random dies, the offset gain, and the noise density at 1 kHz
and integrated over 0.1 Hz to 10 kHz.

| Corner | err_mv | Offset gain estimate | Noise at 1 kHz, estimate | Noise 0.1 Hz to 10 kHz, estimate |
|---|---|---|---|---|
| tt | 0.079 | 8.397 V/V | 1.44 uV/rtHz | 152 uV rms |
| ss_cold | 0.055 | 8.398 V/V | 1.34 uV/rtHz | 142 uV rms |
| fs_hot | 0.166 | 8.398 V/V | 1.50 uV/rtHz | 160 uV rms |
| ff_cold | 0.119 | 8.388 V/V | 1.33 uV/rtHz | 143 uV rms |
| ff_hot | 0.119 | 8.400 V/V | 1.56 uV/rtHz | 166 uV rms |

The offset bench measures 8.382 to 8.397 V/V on the transistors.

The planted fault `r0_piece_short` draws R0's piece 1.5 um short in both the schematic and
the layout. VREF then rises by about 4 mV, and the model, which keeps the designed length,
misses its row (the faults check of run A). The fault `trim_unit_short` draws the first unit
of the trim's bit 6 0.81 um short in both, which takes about 0.37 of a step from bit 6. LVS
still matches and the trim-map rows still hold, but the model's code map, from the designed
sizes, misses trim_map_agreement (0.372 step at code 63 in a hand run of the model bench at
tt on the schematic with the patch applied; the faults check of run A).

![Model against the transistors](plots/model_agreement.png)

## Curves

The curves are drawn by `make plots` from the spec folder of run A (extracted core,
start-up schematic), which each plot names. The start-up curve shows the 10 us ramp to both
supplies at every corner. The trim map is in Trim above.

![VREF over temperature](plots/vref_temp.png)
![Loop gain at the corner of the lowest phase margin](plots/loop.png)
![Supply rejection](plots/psrr.png)
![Start-up](plots/startup.png)

## Layout

![bgr_core layout](plots/bgr_core_layout.png)

The drawn core measures 601.1 x 135.9 um (81 710 um²), 19 % more than before the trim. The
pnp array is a 3 x 3 common centroid (Q1 in the centre) in a ring of 16 dummies, with the
power-down switches (`bgr_power`) standing on it. The trim (`bgr_trim`, 72.7 x 111.1 um)
stands between the pnp array and the resistor array, its 2p85 units in a row against R2's
side group in the array's orientation, with dummies at the row's ends, over the seven
shunts and the fine pieces. The resistor units sit in two rows with end dummies and the
tap capacitors beside them: R1A and R1B interdigitated, R0 and R2 in two mirrored side
groups and the centre column, so every resistor's centroid lies on the array's centre
column. Every resistor's guard ring is strapped to vss. M1 to M3 are one interleaved column
between dummies. The amplifier has its pair in common centroid, its load mirror
interdigitated, the buffer, Cc, the bias cell and its power-down switches. The blocks sit
in one row over a channel of met2 tracks and are wired by straight met3 drops. The PMOS
sources of the mirror and the amplifier run on the switched rail vddc, and every n-well on
vdd. The core is DRC and LVS clean and is extracted by Magic with wiring capacitance for
every bench above. The coupling from out to the taps reads 0.195 fF to ta and 0.195 fF to
tb (run A).
