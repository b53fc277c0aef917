# Ensteer cells: circuits, sizes and benches

This document gives the circuits and sizes of the library's cells beyond the README's tables,
the way the characteriser takes their arcs, and the divide-by-two bench. Figures name the run
that made them.

## 1. Sizes of the buffer and the AND2

The table below gives the sizes of `mcml_buf_1` (`layout/sizes.csv`) and `mcml_and2_1`
(`layout/mcml_ugate.rb`).

| device | `mcml_buf_1` | `mcml_and2_1` |
|---|---|---|
| tail | 2 x 0.96 / 0.52 um, in two halves | 2 x 0.96 / 0.50 um, split, with the lower pair on it in the middle of the row |
| pair | 8 x 0.96 / 0.13 um each side | the I1 and I0 pairs and the lower pair 8 x 0.96 / 0.13 um, the upper pairs in strips either side |
| load | 4 x 0.58 / 0.13 um each side, each in parallel with an rppd of 6 legs of 1.20 x 0.50 um | as the buffer's, with the buffer's resistor columns |

The two resistor columns take 42 % of the buffer's width, 4.3 um each, and 50 % with their
clearances of 0.2 um to the NMOS row and 0.61 um to the cell's side. The swing study
([doc/swing-study.md](swing-study.md), sections 13 to 15) gives the runs behind these sizes.
The lower pair B / B_N is the AND2's slow input, because its edge moves the inner nodes s and sn,
which carry three 8-finger devices each.

## 2. The latch

The latch (`layout/mcml_dlat.rb`, the universal gate's generator with the latch's wiring) holds
with its cross-coupled pair on CLK_N's branch. The two hold gates cross the cell above the VBP
track, one on Metal1 and one on Metal2. Its datasheet
([doc/datasheets/mcml_dlat_1.md](datasheets/mcml_dlat_1.md), `ensteer/sheets/`) runs
it and the kit's `sg13g2_dlhq_1` on the same benches (`ensteer/latch_bench.py`). The table below
gives its run in the clean-clone CI run named in the README's CI table at typ_1p20V_25C, with
30 ps slews and 8 fF on each output, and 1 fF for setup and hold. The kit latch's GATE plays the
part of CLK, and both latches' setups are taken by the rule of section 3.

| figure | `mcml_dlat_1` | `sg13g2_dlhq_1` |
|---|---|---|
| D to Q, rise / fall (ps) | 150 / 132 | 201 / 177 |
| CLK to Q, rise / fall (ps) | 187 / 240 | 187 / 197 |
| setup, D rise / fall (ps) | 97.5 / 97.5 | 100 / 40 |
| hold, D rise / fall (ps) | -2.5 / -5 | -90 / -30 |
| energy per bit, clocked at 1 GHz with a PRBS on D (fJ) | 118.7 | 31.4 |

The latch takes 5.0 times the kit latch's area. The benches agree with the latch's Liberty within
5 % on delay, within 2.5 ps on setup and exactly on hold.

## 3. Characterisation

The characteriser (`ensteer/characterise.py`) takes each input pair's arcs on the extracted
netlist at the 5 x 5 grid of input slews and loads, with the other pairs at their side states and
the cell biased by the fixture. Every timing run, the latch's included, starts from the state
that the cell's static run solved, written by ngspice's `wrnodev` and renamed to the run's own
copy as `.ic` lines, so that its operating point converges without gmin stepping.
`tests/test_settled.py` holds this start to ngspice's own operating point at one point of the
buffer, of the latch's constraint runs and of its clock arc. The characteriser runs every cell at
every corner over one pool of ngspice runs, one run an edge of a pair with all its slews and
loads, and the latch's setup and hold searches run beside its timing runs. The datasheets'
benches and the divide-by-two bench start each transient from the fixture's own settled state,
solved once a corner (`ensteer/bench.py`), since the fixture's two bounded amplifiers otherwise
send every operating point into gmin stepping. `tests/test_fixture_state.py` holds that state to
a second operating point of the fixture.

Each edge's internal energy is what the supply gives beyond the static power of the states
before and after it, less C x VDD^2 for the output it charges. The Liberty splits it evenly
between the two outputs that switch on the edge, half on the rising output's rise_power and half
on the falling output's fall_power, so that a power tool counts each edge once and each output's
rise and fall together cover a whole input cycle. A one-output cell, the MCML-to-CMOS converter,
books the whole edge on its output. `tests/test_energy.py` holds each half against a deck of its
own at every corner within 15 % + 0.3 fJ, and OpenSTA's `report_power` of one CMOS-to-MCML
converter, with A toggling at 1 GHz and 1 fF on each output, against ngspice's supply power
within 15 %.

`ensteer/latch.py` characterises the latch. It takes D to Q and D_N to Q while CLK = 1, CLK to Q
as the latch opens from a held state, and setup and hold of D against CLK's closing edge on a
3 x 3 grid of D and CLK slews at the lightest load. Each constraint is a bisection of 6 steps
after its two bracket runs, down to a last interval of 2.5 ps. The hold searches share the
bracket from -120 to 40 ps. Each setup search starts from a bracket of 160 ps computed from the
latch's own figures, whose top is the later output's D to Q with CLK held open, plus 0.6 of the
first half of the closing ramp, plus 20 ps. A bracket that misses its boundary moves by its
width, one run more, inside -40 to 340 ps, and none moved in the clean-clone CI run named in the
README's CI table. Each step's 18 searches run in 6 fixed decks, so the result does not depend
on the number of workers.

A setup run passes when the latch ends holding the new value and D to Q and D to Q_N are each
at most 10 % longer than with CLK held open, so the setup is a point at which the Liberty's D to
Q arc still holds. Each delay runs from D's 50 % point to the last crossing of the Liberty's
output threshold, 54 % of the output's transparent levels. The runs with CLK held open are made
once a corner for each D edge and D slew, one copy a deck as the D arcs are, because copies that
switch together on one fixture slow each other. A held output may move by 40 % of its swing in
the hold test.

The spec row `dlat_setup_pushout` checks the setup on a bench of its own
(`ensteer/setup_pushout.py`). At every corner it runs D at the Liberty's setup for 30 ps slews
and 1 fF, and D 0.8 ns ahead of the closing edge, and holds D to Q and D to Q_N of the first
over the second at most 1.10 for both D edges. `tests/test_setup_pushout.py` holds the bench's
delays with D well ahead to the Liberty's D arcs at the same point within 5 %.

## 4. The divide-by-two bench

The divide-by-two bench (`ensteer/divider.py`, `benches/divider/`) finds the highest clock at
which two latches, the slave's Q_N to the master's D, divide for 16 cycles after 4 cycles of
start-up with their levels reached, with the clock from a library buffer. Each search bisects on
a log scale from a bracket about the divider's own rate from its Liberty, 1 / (2 (tcq + tsu))
from the latch's Liberty and 1 / (tcq + tsu) from the kit's for `sg13g2_dfrbp_1`. The bracket
runs from that rate / 1.45 to x 1.10, since the Liberty's rate leaves out the levels that each
half period must reach, and 5 halvings follow its two ends, 7 runs in all. An end on the wrong
side moves the bracket by its width, one run more, and the run's JSON counts the moves. The last
bracket is 1.5 % wide. The table below gives its run in the clean-clone CI run named in the
README's CI table (`make divider`) beside
`sg13g2_dfrbp_1` (Q_N to D) on the same bench.

| corner | two `mcml_dlat_1` (GHz) | `sg13g2_dfrbp_1` (GHz) |
|---|---|---|
| typ_1p20V_25C | 1.563 | 2.782 |
| slow_1p08V_125C | 1.310 | 1.688 |
| slow_rbcs_1p08V_125C | 1.418 | 1.688 |

The latch's own Liberty gives 1 / (2 (tcq + tsu)) = 1 / (2 (247.5 + 171.8 ps)) = 1.192 GHz at
typ_1p20V_25C (latch datasheet of the same run). The bench lies 31 % above it, past the 30 % of
the datasheet's cross-check, which stands on the pending list as `plan:check:divider_hand`. The
Liberty's setup is where D to Q is 10 % longer than with CLK held open, 171.8 ps at the slews in
the divider, while the bench passes wherever the levels are reached in each half period. The
MCML divider stops where its output's 0 stays above the weakest 0.

## 5. The converters

The converters connect the library to the kit's CMOS cells (Ensteer architecture, section 2.6).
`mcml_c2m_1` is the buffer with a CMOS inverter that makes A_N from A, so that the pair is driven
rail to rail (`layout/mcml_buf.rb` with its inverter option). The inverter has a 2 x 0.74 / 0.13
NMOS and a 4 x 0.58 / 0.13 PMOS, the kit's `sg13g2_inv_2` in this row's fingers. The
converter's output edges come in two steps, half as A moves and the rest as A_N follows 20 to 25
ps later.

`mcml_m2c_1` (`layout/mcml_m2c.rb`) is an NMOS pair of 2 x 0.96 / 0.13 on the library's tail, with
a PMOS mirror of 2 x 0.58 / 0.13 whose diode sits on A_N's side, and one inverter to Y. Its gain
at balance is 3.3 at typ and 2.7 at ss on the schematic, well inside the study's limit of about
ten, and its VBP only passes through on the template's track. Its static current is 71 to 88 uA
at typ (the static bench of the datasheet run of 2026-12-20), under the library's 100 uA,
because at the weakest levels its tail runs in triode in both input states. The converters'
sizes come from the schematic decks in `study/converters/` (2026-12-20, eleven variants).

The converters' datasheets (`ensteer/sheets/`, `ensteer/converter_bench.py`) also set
each converter beside the transparent `sg13g2_dlhq_1` on the same delay, energy, rate and static
benches. In their run of 2026-12-20 at typ_1p20V_25C the kit latch takes 203.3 / 177.0 ps and
12.6 fJ a bit and toggles up to 2.35 GHz.
