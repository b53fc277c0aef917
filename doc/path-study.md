# Ensteer path study: OpenSTA against ngspice on whole paths

This study measures how far OpenSTA's delay of a chain of Ensteer cells lies from ngspice's,
and tries the characterisation levers that the plan names (Ensteer architecture, section 7,
"path delay"). Every figure names the run that made it. The runs are `make paths` (the path
bench on the committed Liberty) and `python3 study/paths/levers.py CORNER` (the levers), both
of 2026-12-20. The levers' printed lines are committed in `study/paths/runs/levers_CORNER.txt`.

## 1. The bench

Each chain in `benches/paths/chain_*.v` is a structural Verilog netlist of library cells. A
library buffer, `drive`, takes ideal ramps on `in_p` and `in_n` (30 ps from 20 to 80 %, between
the weakest levels) and gives the first stage a real edge. `chain_buf` has three buffers after
it. `chain_and` has a buffer, an AND2 timed through A, an AND2 timed through B and a buffer,
the other inputs held at 1 by a second buffer. `chain_crossed` links each stage to the next
with its pair swapped, so that a path runs on the true and the complement rail in turn. Each
chain carries 2 fF and then 8 fF on both last outputs.

OpenSTA reads the committed Liberty of the corner, sets a 30 ps transition on the inputs and the
load on the outputs, and reports the latest arrival at `out_p` and `out_n` for the rise and the
fall of `in_p`. ngspice runs `benches/paths/chains.sp`, which `ensteer/paths.py` generates from
the netlists, on the extracted cells and the reference-bias fixture. A delay runs from the
Liberty's input threshold on `in_p` to its output threshold on the last output, each a share of
the net's own levels. The bench gives 24 paths a corner: three chains, two loads, two edges and
two outputs.

## 2. The first method

The first library took both arcs of a pair with straight ramps in opposite directions, and its
delays from 50 % of the input's swing to 50 % of the output's. An input's capacitance was its
charge over its swing. The table below gives the least and the greatest error, OpenSTA against
ngspice in % of ngspice, with that method at each corner (lever runs, tag `first_method`).

| corner | least | greatest | worst path |
|---|---|---|---|
| typ_1p20V_25C | +14.9 % | +24.3 % | chain_crossed, 2 fF, fall of in_p, out_n |
| slow_1p08V_125C | +20.6 % | +35.0 % | the same |
| slow_rbcs_1p08V_125C | +10.5 % | +19.6 % | the same |

OpenSTA is slow on every path. The path bench's records show where the time goes. At
typ_1p20V_25C on `chain_buf` with 2 fF and the committed Liberty, OpenSTA has the driver's
output 8 ps later than ngspice, the first loaded stage's output 28 ps later and the second's 42
ps later, while the last stage, which drives only 2 fF, gains back 3 ps (`make paths`,
build/paths/typ_1p20V_25C/paths.json). The error grows in the stages that drive another cell's
input. Two causes appear, and sections 3 and 5 take them in turn.

## 3. Arcs taken where the outputs cross

A cell's rising output reaches 50 % of its swing earlier than its falling output, because the
load's resistance is larger near the 0 level, where the PMOS nears saturation, than near VDD. OpenSTA takes the later of the two input arcs
at every stage, so a path runs on the late rail all the way. An MCML stage switches where its
inputs cross, not where either reaches 50 %. If the output threshold is the level at which the
two outputs cross, both rails of a net reach it at one instant and the later arc is no longer
late. The inputs of a pair keep 50 %, the instant they cross in the characteriser's ramps.

The lever runs measure that level in every run of the characteriser (150 a corner). The table
below gives its median and range.

| corner | median | range |
|---|---|---|
| typ_1p20V_25C | 53.6 % | 48.4 to 62.2 % |
| slow_1p08V_125C | 55.0 % | 49.8 to 64.4 % |
| slow_rbcs_1p08V_125C | 52.2 % | 48.0 to 60.3 % |

The table below gives the path errors with the output threshold at 52, 54 and 56 %, straight
ramps as before (lever runs, tags `output_52`, `output_54` and `output_56`).

| output threshold | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| 50 % (the first method) | +14.9 to +24.3 % | +20.6 to +35.0 % | +10.5 to +19.6 % |
| 52 % | +10.4 to +18.7 % | +15.7 to +29.2 % | +7.0 to +15.3 % |
| 54 % | +8.0 to +15.7 % | +11.0 to +23.3 % | +6.0 to +13.9 % |
| 56 % | +10.3 to +20.1 % | +7.7 to +19.0 % | +8.7 to +18.5 % |

54 % narrows the error against the first method by 4.5 to 11.7 points. The characteriser now
takes every delay to 54 %, the typical corner's median rounded to a
whole per cent, at every corner (`ensteer/characterise.py`, OUTPUT_THRESHOLD_PCT). Signoff's
`arcs` takes the Liberty's thresholds and passes at 54 % as at 50 % (`signoff run --only
arcs,liberty` of 2026-12-20: 331 of 336 items, the same 5 open energy items). The slow corner's
own median is 55.0 %, and 56 % serves it better, so a threshold for each corner is a possible
refinement. It was not taken, because no threshold brings a corner within 10 %.

## 4. A realistic driver waveform

In a chain a cell's input is another cell's output, which moves fast at first and then
settles slowly. The mean of the rising and the falling edge of `chain_buf`'s second stage at
typ_1p20V_25C reaches 50 % after 35 % of its 20 to 80 % time and 99 % after 2.5 times that
time. The levers characterised both cells with that shape in place of the straight ramp, at the
same 20 to 80 % times (`SHAPE` in `study/paths/levers.py`). The table below gives the result.

| characterisation | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| chain's shape, output at 50 % | +24.2 to +34.3 % | +33.5 to +49.1 % | +21.2 to +31.3 % |
| chain's shape, output at 54 % | +15.9 to +24.3 % | +22.3 to +35.1 % | +14.3 to +23.0 % |

The shape widens the error by 8 to 12 points at each threshold. An MCML pair with a gain near 2 follows its
input over most of the swing, so the slow second half of the edge delays the output. The
table's delays at a given slew grow, while the chain's own stages do not. The lever was not
taken, and `[models] waveform` stays unset, so signoff drives straight ramps as the
characteriser does.

## 5. The inputs' charge

An input of a pair takes part of its charge while it moves, and the rest through the gate to
drain capacitance when the stage behind it switches, after its own threshold. The driver of
that input sees the whole charge in the Liberty, as a capacitance of charge over swing, but in
the chain it has reached its threshold before the late part arrives. The lever runs measure the
charge an input takes from the start of its edge to its 50 %, over the voltage to that point,
at a 150 ps slew and 16 fF on the outputs, the conditions of one cell driving another. The
table below gives that receiver capacitance at typ_1p20V_25C against the charge over the swing
(lever run, `receiver_*` lines; Liberty).

| pin | rise (fF) | fall (fF) | charge over swing (fF) |
|---|---|---|---|
| `mcml_buf_1` A, A_N | 12.51 | 10.00 | 15.08 |
| `mcml_and2_1` A, A_N | 11.66 | 10.41 to 10.46 | 14.87 |
| `mcml_and2_1` B, B_N | 12.06 to 12.12 | 9.89 to 10.41 | 13.06 to 13.57 |

With these values as each pin's rise and fall capacitance, OpenSTA comes within the row at every
corner. The table below gives the errors (lever runs, tag `output_54_receiver_caps`).

| characterisation | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| output at 54 %, receiver capacitance | -0.1 to +5.8 % | -0.1 to +6.5 % | -2.1 to +3.5 % |

The Liberty does not carry them. Signoff's `arcs` holds every capacitance of a pin, rise and fall
included, within a factor of 1.35 of the charge over the swing, and a fall capacitance of 10.0 fF
against 15.08 fF is a factor of 1.51. A run with each fall capacitance at 0.63 times the charge
over the swing, close to these values, failed 12 capacitance items, all on the fall values
(`signoff run --only arcs` of 2026-12-20, on a copy of the build). So the Liberty keeps the
charge over the swing, and the path error stays.

## 6. Symmetric output edges

Symmetric edges would shrink the difference between the rails that section 3 works round. They
need a change of the load, more of the current in the rppd, and were not tried. The corners
point that way. The resistor carries 86.7 % of the tail at slow_rbcs_1p08V_125C, 79.5 % at
typ_1p20V_25C and 71.3 % at slow_1p08V_125C (README, operating point), and the path error
grows in that order.

## 7. Result

The committed Liberty takes delays to 54 % with straight ramps and the whole charge over the
swing. The path bench gives +8.0 to +15.7 % at typ_1p20V_25C, +11.0 to +23.3 % at
slow_1p08V_125C and +6.0 to +13.9 % at slow_rbcs_1p08V_125C (`make paths`, 2026-12-20). 56 of
its 72 paths miss the row, OpenSTA slow on each, and `signoff/pending` lists them with the
method still to find. The ways left are a load whose edges are symmetric and a receiver model
for the inputs, such as Liberty's CCS receiver capacitance, if signoff can hold it.
