# Ensteer specification: operating point and rows

This document gives the library's operating point and every binding row of the specification
with its worst value at each corner. The README gives the buffer's rows with their reasons.
Figures name the run that made them.

## 1. Operating point

The library works at the operating point of revision 2 of the plan (Ensteer architecture,
section 2.2). A parallel rppd linearises the PMOS load, so that the load stays near linear at the
0 level and the PMOS remains the element that the replica trims. The table below gives the
operating point. The swing study ([doc/swing-study.md](swing-study.md)) chose its values on
schematics and checked them on the drawn, extracted buffer and AND2 (sections 7 to 15, runs of
2026-12-19 and 2026-12-20). Its section 13 gives the run behind each choice.

| item | value | reason |
|---|---|---|
| swing | 0.45 V at a 100 uA reference (`_1`) | It gives the most level margin, gain and swing ratio of the swings studied, and the AND2's gain row holds with it at the slow corners. |
| level window | 0 at most VDD - 0.386 V, 1 at least VDD - 0.039 V | It has the largest worst margin of the windows with a 0.347 V gap. |
| load | PMOS 4 x 0.58 / 0.13 um on VBP, in parallel with an rppd of w 0.5 um, 6 legs of 1.20 um (b = 5), 5.64, 6.30, 5.18 kOhm at tt, ss, rbcs | The leg gives the buffer its highest worst-corner gain and keeps VBP inside its row at rbcs. |
| resistor share | 79.5 % of the tail current at tt, 71.3 % at ss, 86.7 % at rbcs | It follows from the leg. |
| pair | 8 x 0.96 / 0.13 um | It holds the gain row of both the buffer and the AND2 at every corner. |
| tail | 2 x 0.96 / 0.52 um in the buffer, 0.50 um in the replica and two-level cells | The buffer's longer tail holds its current within 1.4 % of the replica's on schematics (swing study, section 13). |
| fixture | the replica of a two-level half gate (load, upper switch as the pair, lower switch 8 x 0.96 / 0.13, tail), its output held at VDD - 0.45 V by a VBP amplifier and its tail held at 100 uA by a VBN amplifier | The VBP amplifier holds the replica's swing and the VBN amplifier its tail current at every corner. |

The corner `slow_rbcs_1p08V_125C` (ss, 1.08 V, 125 C, resistor best case, capacitor worst case)
is the project's own, in `signoff/ensteer.toml` beside the two locked corners. There the resistor
carries the most current and the PMOS has least room to trim (R2-2).

The fixture serves all five cells. The bias comes from the reference-bias fixture
`benches/refbias.spice` (`mcml_refbias`), a two-level replica (load, upper and lower switch on,
tail) with two ideal amplifiers. One (gain 200) holds the replica's output at VDD - 0.45 V
through VBP, and the other (2 V per uA) holds the replica's tail at the 100 uA reference through
VBN. Each is bounded to 0.1 to 0.9 V by a tanh and has one 10 kOhm / 1 pF pole. The fixture runs
from its own supply node, a copy of VDD, so that the cell's supply carries only the cell (DR-6).
Its ideal elements are stated here and in every datasheet that uses it.

## 2. Rows

Every MCML pin has the same levels, 1 near VDD and 0 near VDD - Vswing, with the swing and level
window of the operating point above. The rows below are binding at all three corners on the
extracted netlist (`signoff/ensteer.toml`). Inputs are driven at the weakest levels, the ones an
output may give (second review, case 3), never at VDD and VDD - Vswing. The table below gives the
buffer's rows.

| row | limit | why | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|---|---|
| levels (`logic`) | output 0 at most VDD - 0.386 V, 1 at least VDD - 0.039 V, inputs driven at exactly these | a chain regenerates when every output meets the levels its inputs were driven at | pass | pass | pass |
| level_margin | at least 0 mV, each output's 1 above VDD - 0.039 V and its 0 below VDD - 0.386 V | the same closure as a figure, worst of both outputs in both states | 38.7 mV | 38.0 mV | 37.8 mV |
| swing | 0.347 to 0.495 V, each output's 1 level minus its 0 level | the low end is the gap the levels guarantee, and the high end is 1.1 x Vswing | 0.442 V | 0.450 V | 0.450 V |
| gain | at least 2 V/V, small-signal differential, at the switching point | the plan's limit (Ensteer architecture, section 2.2), since regeneration needs a gain above 1 (the study, Section IV-A) | 2.69 | 2.33 | 2.35 |
| swing_ratio | at least 0.95, ON-branch current (PMOS and rppd) over all load current | effective current steering (the study, Section IV-A) | 0.9989 | 0.9962 | 0.9962 |
| vbp | 0.15 to 0.85 V | 0.05 V inside the fixture amplifier's 0.1 to 0.9 V, the range a drawn amplifier can reach (DR-2) | 0.622 V | 0.448 V | 0.532 V |
| tail_current | 90 to 110 uA, the cell's static supply current in both input states | the stated `_1` current within 10 %, and the only row that sees a wrong reference current, since the replica re-sets VBP for the swing at any current | 98.2 uA | 99.8 uA | 99.8 uA |
| tail_match | 0.95 to 1.05 of the replica's tail current | one VBN serves one-level and two-level cells (DR-5) | 0.983 | 1.000 | 1.000 |

The figures come from the `signoff run` of 2026-12-20 after the NWell change
(`build/signoff/ensteer/spec/values.csv`, the worst value at each corner), and they equal those
of the run of 2026-12-19 before it to the digits shown.

The AND2 carries the same rows, named `and2_*`, over its four input states. The table below
gives each row's worst value in the run of 2026-12-20, and the swing study, section 15, gives
every state.

| row | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| and2_level_margin (at least 0 mV) | 37.6 mV | 35.5 mV | 34.7 mV |
| and2_swing (0.347 to 0.495 V) | 0.442 V | 0.425 V | 0.428 V |
| and2_gain (at least 2 V/V, from A and from B) | 2.66 | 2.20 | 2.24 |
| and2_swing_ratio (at least 0.95) | 0.9948 | 0.9857 | 0.9856 |
| and2_vbp (0.15 to 0.85 V) | 0.622 V | 0.448 V | 0.532 V |
| and2_tail_current (90 to 110 uA) | 98.6 uA | 96.3 uA | 96.3 uA |
| and2_tail_match (0.95 to 1.05) | 0.987 | 0.965 | 0.965 |

The latch carries the AND2's rows under `dlat_*`, over its two transparent states (CLK = 1,
either D) and its two hold states (CLK = 0, either Q held with D at the other level). One row
more, `dlat_hold_margin`, holds the held levels' margins with D opposing what is held. The table
below gives each row's worst value in the `signoff run` of 2026-12-20 on the latch's landing
(commit "mcml_dlat_1 joins the library...").

| row | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| dlat_level_margin (at least 0 mV) | 38.3 mV | 37.1 mV | 36.7 mV |
| dlat_hold_margin (at least 0 mV) | 38.3 mV | 37.1 mV | 36.7 mV |
| dlat_swing (0.347 to 0.495 V) | 0.4445 V | 0.4304 V | 0.4329 V |
| dlat_gain (at least 2 V/V, from D) | 2.91 | 2.47 | 2.52 |
| dlat_swing_ratio (at least 0.95) | 0.9989 | 0.9966 | 0.9965 |
| dlat_vbp (0.15 to 0.85 V) | 0.622 V | 0.448 V | 0.532 V |
| dlat_tail_current (90 to 110 uA) | 98.6 uA | 96.3 uA | 96.3 uA |
| dlat_tail_match (0.95 to 1.05) | 0.987 | 0.965 | 0.965 |

The latch has one more row, `dlat_setup_pushout` (at most 1.10), from its own command bench
`ensteer/setup_pushout.py`. With D at the Liberty's setup for 30 ps slews and 1 fF on each
output, D to Q and D to Q_N must be at most 1.10 times the same with D 0.8 ns ahead of CLK's
closing edge, for D rise and D fall, so that the Liberty's D to Q arc holds at its setup. The
table below gives its greatest value in the `signoff run` of the clean-clone CI run named in the
README's CI table.

| row | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| dlat_setup_pushout (at most 1.10) | 1.0995 | 1.0906 | 1.0975 |

The converters carry rows of their own, binding at every corner. The CMOS-to-MCML converter's
MCML side keeps the buffer's rows under `c2m_*`, with A at each rail. The MCML-to-CMOS
converter's CMOS output must come within 10 % of each rail with its input at the weakest levels
and 8 fF on Y. Its duty cycle at 2 Gb/s, a 1010 pattern with 30 ps edges read at half VDD, must
lie within 45 to 55 % (`benches/duty_m2c.sp`). The table below gives each row's worst value in
the `signoff run` of 2026-12-20 on the converters' landing.

| row | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| c2m_level_margin (at least 0 mV) | 39.0 mV | 39.0 mV | 39.0 mV |
| c2m_swing (0.347 to 0.495 V) | 0.4475 V | 0.4650 V | 0.4634 V |
| c2m_vbp (0.15 to 0.85 V) | 0.622 V | 0.448 V | 0.532 V |
| c2m_tail_current (90 to 110 uA) | 99.0 uA | 101.8 uA | 101.8 uA |
| c2m_tail_match (0.95 to 1.05) | 0.991 | 1.021 | 1.021 |
| m2c_out_high (at least 0.9 of VDD) | 1.000 | 1.000 | 1.000 |
| m2c_out_low (at most 0.1 of VDD) | 0.000 | 0.000 | 0.000 |
| m2c_duty (45 to 55 %) | 48.9 % | 51.7 % | 51.7 % |
