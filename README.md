# Ensteer

Ensteer is an MCML (MOS current-mode logic) cell kit for IHP SG13G2 at 1.2 V: quiet, fast
differential logic that shares rows with the kit's `sg13g2_stdcell` cells, for an optical-link
chip. The circuits follow "Back to the Future: Current-Mode Processor in the Era of Deeply
Scaled CMOS" (IEEE Transactions on VLSI Systems, 2015), cited below as *the study*; sizes are
our own, for `sg13_lv_nmos`, `sg13_lv_pmos` and `rppd`, measured after extraction.

Built so far: the one-row template; `mcml_buf_1`, `mcml_and2_1` (the study's universal gate
wired as AND2 / NAND2), `mcml_dlat_1` (the D-latch, the same gate with a cross-coupled hold
pair) and the converters `mcml_c2m_1` (CMOS to MCML) and `mcml_m2c_1` (MCML to CMOS) on the
operating point of revision 2 of the plan (a PMOS load linearised
by a parallel rppd, 0.45 V of swing at 100 uA), each with every view (layout, schematic, LEF,
extracted netlist, Liberty at three corners, Verilog with delays from Liberty, CDL for the kit's
LVS deck) and a datasheet against the kit's nearest cell ([mcml_buf_1](doc/datasheets/mcml_buf_1.md),
[mcml_and2_1](doc/datasheets/mcml_and2_1.md), [mcml_dlat_1](doc/datasheets/mcml_dlat_1.md),
[mcml_c2m_1](doc/datasheets/mcml_c2m_1.md), [mcml_m2c_1](doc/datasheets/mcml_m2c_1.md));
the reference-bias fixture; the specification's
rows with their benches at three corners; the routed block, where OpenROAD places and routes
an abutting cluster from the C2M through buffers, the AND2 and the latch to the M2C, each
converter abutting a kit buffer and a kit latch, with the project's own net check; the path bench; the divide-by-two bench of two latches against the kit's
flip-flop; six planted faults. Everything else of the plan is listed, with its reason, in
[`signoff/pending`](signoff/pending).

## The two commands

On a fresh machine of the project's kind (the `chip` image: KLayout, Magic, Netgen, ngspice,
`signoff` and the IHP kit under `$PDK_ROOT`), from the repository root:

| command | what it does |
|---|---|
| `make` | builds every view: layouts (`build/gds`), LEF (`build/lef`), extracted netlists with the kit cells the datasheets and the divider bench compare against (`build/extracted`), characterisation (`build/char`), Liberty at three corners (`build/lib`), Verilog with specify delays (`build/verilog`), the CDL (`build/cdl`), the path bench (`build/paths`), the divider bench (`build/divider`) and the routed block (`build/block`) |
| `make test` | `make`, then the unit tests (`pytest`), the own net check on the routed block, the whole `signoff run signoff/ensteer.toml` (printing the pending list first), then the datasheets (`build/datasheets`), which fail when a cross-check misses |

`.ci/run` installs what these use (Debian's `make` if missing, `pip install -r requirements.txt`)
and runs `make test`. `make` is incremental: each step prints one line (`== layout mcml_buf_1`,
`== characterisation typ_1p20V_25C`, ...) when it starts, and a second `make` with nothing
changed does nothing (0.01 s on this machine, 2026-12-20). It stops before building anything
when `FLOW_HOME` holds no OpenROAD-flow-scripts. Smaller targets: `make gds CELL=mcml_buf_1`
always redraws that layout and nothing downstream (the planted faults build with it; an empty
`CELL=` is refused with a message); `make views` copies the built LEF, Liberty, Verilog, CDL and
datasheets into the committed `lef/`, `lib/`, `verilog/`, `cdl/` and `doc/datasheets/`;
`make paths` runs the path bench (section "Whole paths" below) into `build/paths`, and
`make divider` the divide-by-two bench into `build/divider`.

Each specify delay of `verilog/CELL.v` is its arc's cell_rise and cell_fall entry at input slew
0.07 ns and load 0.008 pF in `lib/ensteer_mcml_typ_1p20V_25C.lib`, the middle point of the
grid. `tests/test_verilog_specify.py` holds every delay of both models to that entry.

## Sign-off

The project needs the `signoff` command (on the machine's PATH); it is the project's sign-off
and the project neither writes nor wraps its checks. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list; no release is cut while `signoff/pending` holds a row. `signoff/ensteer.toml`
includes `signoff/ensteer.limits.toml`, the committed copy of the shared lock (made with the
rsync command that `signoff help project` gives); `signoff run` compares the two when the
shared folder lies beside the checkout, and reports `lock` as N/A without it.

Run of 2026-12-20 (`signoff run` on the working tree of the converters' landing, after `make`,
the shared folder beside it): **SIGNOFF OPEN**. Twelve checks pass (`goals` has nothing to
judge): `lock`, `drc`, `abutment` (with the kit's cells), `lvs`, `pex`, `lef`, `original`,
`routed` (every row cell in the block), `logic` (55 items over the five cells), `liberty`,
`rebuilt` (five LEF, three Liberty files, five Verilog models, the CDL) and `faults` (6
planted faults caught). `spec` passes 30 of its 31 rows at three corners; the other is
`path_error`, the path bench's row, open on the pending list with its figures (section "Whole
paths"). `arcs` passes 717 of its 725 items. The other 8 are energy items, 5 of the AND2 and 3
of the CMOS-to-MCML converter's Y, each open on the pending list with a `tool:` reason (what was
seen, and the project's own check that stands in: `tests/test_energy.py`). The buffer alone
was signed off with SIGNOFF PASS in the run of 2026-12-19 (commit "README: whole CI minutes on
two cores for the revision 2 buffer"). `signoff/pending` also holds every cell, view, bench,
study, check and fault not built yet under the project's own `plan:` keys, so no release is
cut.

The table below gives the 14 checks of a `cells` configuration, one line each, as they stand
in the run named above.

| check | what it holds here | state |
|---|---|---|
| `lock` | the committed limits file equals the shared lock beside the checkout (N/A without it) | pass |
| `drc` | each layout has no violation of the kit's KLayout deck, antennas aside | pass |
| `abutment` | the cells side by side and with three kit cells, in every flip | pass |
| `lvs` | each layout matches its schematic (devices, sizes within 1 %, ports) | pass |
| `pex` | each layout gives the rc netlist that the other checks simulate | pass |
| `lef` | each LEF abstract is true of its layout | pass |
| `original` | no cell equals a kit cell | pass |
| `routed` | the routed block uses every row cell as drawn, and its GDS passes DRC and LVS | pass |
| `logic` | the transistors do what the Verilog and Liberty functions say, at the weakest levels | pass |
| `liberty` | OpenSTA and Yosys read the Liberty, which agrees with the other views | pass |
| `arcs` | Liberty delays, slews, constraints, capacitances, leakage and energy against fresh ngspice runs | open: 5 energy items of `mcml_and2_1`, 3 of `mcml_c2m_1` |
| `spec` | every binding row at every corner on the extracted netlists | open: `path_error` |
| `rebuilt` | committed LEF, Liberty, Verilog and CDL equal the ones just built | pass |
| `faults` | each planted fault turns its named item from pass to fail | pass |

The routed block's flow prints warnings that are expected here, none of which the checks
above depend on: DRT-0349 (LEF58_ENCLOSURE without a cut class, from the kit's technology
LEF), FIN-0010 (the density fill skips layers it does not fill), CTS-0041, CTS-0082 and CTS-0083
(the one flip-flop's clock has a single sink, so no tree is built), EST-0027 (no parasitics
before routing), IFP-0028 (the core snapped to the site grid), RSZ-0104 (the flip-flop's Q_N
is left open), and GUI-0010, GUI-0066 and GUI-0076 (the report pictures' file names and empty
heat maps). Warnings seen in the run of 2026-12-20.

Signoff says what it does not check, and nothing here claims it: antennas, voltages across
devices, gates that float in the schematic too, density unless a cell asks for it, and the
routed block's timing.

## Operating point (revision 2)

The plan's revision 2 (Ensteer architecture, section 2.2) linearises the PMOS load with a
parallel rppd, because the plain triode load gave a gain of 1.23 V/V at the slow corner and no
two-level cell closed its levels on it. The swing study chose the values below on schematics
and checked them on the drawn, extracted buffer ([doc/swing-study.md](doc/swing-study.md),
sections 7 to 15, runs of 2026-12-19 and 2026-12-20).

| item | value | chosen by |
|---|---|---|
| swing | 0.45 V at a 100 uA reference (`_1`) | study 10: at 0.40 V the AND2's gain is 1.99 at ss |
| level window | 0 at most VDD - 0.386 V, 1 at least VDD - 0.039 V | study 10: the largest worst margin of the windows with a 0.347 V gap |
| load | PMOS 4 x 0.58 / 0.13 um on VBP, in parallel with an rppd of w 0.5 um, 6 legs of 1.20 um (b = 5): 5.64, 6.30, 5.18 kOhm at tt, ss, rbcs | study 8: the buffer's highest worst-corner gain; shorter legs put VBP on its bound at rbcs |
| resistor share | 79.5 % of the tail current at tt, 71.3 % at ss, 86.7 % at rbcs | follows from the leg |
| pair | 8 x 0.96 / 0.13 um | studies 8 and 14: 4 fingers miss the gain row at both slow corners (1.90 extracted), 6 fingers leave the AND2 2.02 at ss |
| tail | 2 x 0.96 / 0.52 um in the buffer; 0.50 um in the replica and two-level cells | study 9: the buffer's tail within 1.4 % of the replica's |
| fixture | the replica of a two-level half gate (load, upper switch as the pair, lower switch 8 x 0.96 / 0.13, tail), its output held at VDD - 0.45 V by a VBP amplifier and its tail held at 100 uA by a VBN amplifier | study 7: a diode mirror gave the cells only 82 to 85 uA at the slow corners |

The corner `slow_rbcs_1p08V_125C` (ss, 1.08 V, 125 C, resistor best case, capacitor worst
case) is the project's own, in `signoff/ensteer.toml` beside the two locked corners. There the
resistor carries the most current and the PMOS has least room to trim (design review of the
plan, R2-2).

## Specification (requirement 2)

Every MCML pin has the same levels: 1 near VDD, 0 near VDD - Vswing, with the swing and level
window of the operating point above. The rows below are binding at all three corners on the
extracted netlist (`signoff/ensteer.toml`). Inputs are driven at the weakest levels, the ones an
output may give (second review, case 3), never at VDD and VDD - Vswing.

| row | limit | why | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|---|---|
| levels (`logic`) | output 0 at most VDD - 0.386 V, 1 at least VDD - 0.039 V; inputs driven at exactly these | a chain regenerates when every output meets the levels its inputs were driven at | pass | pass | pass |
| level_margin | at least 0 mV: each output's 1 above VDD - 0.039 V and its 0 below VDD - 0.386 V | the same closure as a figure, worst of both outputs in both states | 38.7 mV | 38.0 mV | 37.8 mV |
| swing | 0.347 to 0.495 V, each output's 1 level minus its 0 level | the low end is the gap the levels guarantee; the high end is 1.1 x Vswing | 0.442 V | 0.450 V | 0.450 V |
| gain | at least 2 V/V, small-signal differential, at the switching point | the plan's limit (Ensteer architecture, section 2.2); regeneration needs a gain above 1 (the study, Section IV-A) | 2.69 | 2.33 | 2.35 |
| swing_ratio | at least 0.95, ON-branch current (PMOS and rppd) over all load current | effective current steering (the study, Section IV-A) | 0.9989 | 0.9962 | 0.9962 |
| vbp | 0.15 to 0.85 V | 0.05 V inside the fixture amplifier's 0.1 to 0.9 V, the range a drawn amplifier can reach (DR-2) | 0.622 V | 0.448 V | 0.532 V |
| tail_current | 90 to 110 uA, the cell's static supply current in both input states | the stated `_1` current within 10 %; the only row that sees a wrong reference current, since the replica re-sets VBP for the swing at any current | 98.2 uA | 99.8 uA | 99.8 uA |
| tail_match | 0.95 to 1.05 of the replica's tail current | one VBN serves one-level and two-level cells (DR-5) | 0.983 | 1.000 | 1.000 |

Figures: `signoff run` of 2026-12-20 after the NWell change (`build/signoff/ensteer/spec/values.csv`,
the worst value at each corner), the same to the digits shown as the run of 2026-12-19 before it. The AND2 carries the same rows, named `and2_*`, over its four input states:
the table below gives each row's worst value in the run of 2026-12-20 (its swing study,
section 15, gives every state).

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
either D) and its two hold states (CLK = 0, either Q held with D at the other level), and one
row more, `dlat_hold_margin`: the held levels' margins with D opposing what is held. The table
below gives each row's worst value in the `signoff run` of 2026-12-20 on the latch's landing
(commit "mcml_dlat_1 joins the library..."), the same to the digits shown as the earlier
`signoff sim` on a scratch configuration.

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

The converters carry rows of their own, binding at every corner. The CMOS-to-MCML converter's
MCML side keeps the buffer's rows under `c2m_*`, with A at each rail. The MCML-to-CMOS
converter's CMOS output must come within 10 % of each rail with its input at the weakest
levels and 8 fF on Y, and its duty cycle at 2 Gb/s, a 1010 pattern with 30 ps edges, read at
half VDD, must lie within 45 to 55 % (`benches/duty_m2c.sp`). The table below gives each row's
worst value in the `signoff run` of 2026-12-20 on the converters' landing.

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

The fixture serves all five cells. The bias comes from the reference-bias fixture `benches/refbias.spice`
(`mcml_refbias`), a two-level replica (load, upper and lower switch on, tail) with two ideal
amplifiers: one (gain 200) holds the replica's output at VDD - 0.45 V through VBP, the other (2 V
per uA) holds the replica's tail at the 100 uA reference through VBN. Each is bounded to 0.1 to
0.9 V by a tanh and has one 10 kOhm / 1 pF pole. The fixture runs from its own supply node, a
copy of VDD, so that the cell's supply carries only the cell (DR-6). Its ideal elements are
stated here and in every datasheet that uses it.

The table below lists the planted faults (`[[fault]]`). The buffer's build with
`make gds CELL=mcml_buf_1`, the fixture's needs no build, and the block's build with
`make block-link`.

| fault | patch | caught by | run of 2026-12-19 |
|---|---|---|---|
| load gate tied to VSS, not VBP (generator and schematic) | `tests/faults/load_gate_vss.patch` | `spec:swing` | swing 0.073 V at tt against at least 0.347 |
| cut tail-bias tap (generator) | `tests/faults/cut_tail_bias_tap.patch` | `lvs:mcml_buf_1` | the tail gates lose VBN |
| the fixture's reference halved (`iref_half`) | `tests/faults/iref_half.patch` | `spec:tail_current` | 49.1 uA at ss against at least 90 |
| D and CLK swapped in the latch (generator and schematic) | `tests/faults/latch_d_clk_swap.patch` | `logic:mcml_dlat_1` | 23 of 48 steps differ at tt; Q stays at 1.200 V where the model says 0 |
| a kit buffer on VBN in the routed block | `tests/faults/cmos_buffer_on_vbn.patch` | the own net check | "bias net VBN reaches sg13g2_buf_1" |
| a kit buffer on an MCML net in the routed block | `tests/faults/cmos_buffer_on_mcml_net.patch` | the own net check | "MCML-level net reaches sg13g2_buf_1" |

## Whole paths (step 6)

The path bench times chains of library cells with OpenSTA and with ngspice and compares the two
(Ensteer architecture, section 7). Each chain in `benches/paths/chain_*.v` starts at a library
buffer driven by ideal ramps on `in_p` and `in_n` (30 ps, the weakest levels), so the first stage
sees a real edge. `chain_buf` has three buffers, `chain_and` a buffer, an AND2 through A, an
AND2 through B and a buffer, and `chain_crossed` inverting links, so that each rail runs on
both. Every chain carries 2 fF and 8 fF on its last outputs. OpenSTA times each chain with the
committed Liberty of the corner. ngspice runs the generated deck `benches/paths/chains.sp` on
the extracted cells and the fixture. A path's delay runs from the rise or fall of `in_p` to
`out_p` or `out_n`, by the Liberty's thresholds. `ensteer/paths.py` prints both delays, their
ratio and the error in % of ngspice for each of the 24 paths of a corner. Signoff runs the same
deck as the bench `paths`, and its row `path_error` holds every error within -10 to +10 % at
every corner.

The table below gives the path bench's errors with the committed Liberty, OpenSTA against
ngspice (`make paths`, run of 2026-12-20).

| chain | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| `chain_buf` | +14.5 to +14.7 % | +17.6 to +20.7 % | +13.0 to +13.9 % |
| `chain_and` | +8.0 to +9.8 % | +11.0 to +15.0 % | +6.0 to +8.2 % |
| `chain_crossed` | +13.5 to +15.7 % | +16.8 to +23.3 % | +11.5 to +13.3 % |
| paths outside 10 % | 16 of 24 | 24 of 24 | 16 of 24 |

OpenSTA is slow on every path. 56 of the 72 paths miss the row, and `signoff/pending` lists
them. The path study ([doc/path-study.md](doc/path-study.md), runs in `study/paths/runs/`)
tried the plan's levers by measurement. Delays taken at 54 % of the output's swing, the level
at which a cell's two outputs cross, narrow the error by 4.5 to 11.7 points, and the
characteriser now takes them so. The chain's own edge shape as the driver waveform widens
it. Most of what remains comes from the inputs' charge: an input takes about two thirds of its
charge before its own threshold, the rest when the stage behind it switches, while the Liberty
carries the whole charge over the swing, the figure that `arcs` holds within a factor of 1.35.
The datasheets' method section says how the arcs are taken.

## Template (requirement 1)

All MCML row cells sit on the kit's own site, so they abut `sg13g2_stdcell` cells and each other
in R0 and MY. Drawn by `layout/template.rb`; values in um. Where a value differs from the plan's
start (Ensteer architecture, section 3), the last column says why and names the run.

| item | value | why, and the run that showed it |
|---|---|---|
| site | `CoreSite`, 0.48 x 3.78; widths are whole sites, split evenly about the cell's axis | the kit's site; even split so that pin tracks mirror onto pin tracks |
| height | 3.78, one row | |
| VSS, VDD | Metal1, 0.44 wide, centred on y = 0 and y = 3.78, full width | as the kit's cells |
| VBN track | Metal2, y 0.41 to 0.61 (centre 0.51), 0.20 wide, full width | plan start 0.84. VBN lands on the tail-gate contacts under the NMOS row; the row starts at 0.78 because the Metal1 strap that joins the tail drains must keep 0.22 (M1.e, rail wider than 0.3 over more than 1 um) from VSS: first drawing of 2026-12-19, `signoff run --only drc`, M1.e at (2.68, 0.31) |
| VBP track | Metal2, y 2.38 to 2.58 (centre 2.48), 0.20 wide, full width | plan start 2.94. VBP lands on the load-gate contacts under the PMOS row, whose top is held at 3.30 by pSD.i (0.30 pSD over a PFET gate, pSD ending 0.03 below the ntap): same run, pSD.i at (1.365, 3.49) |
| track pitch | 1.97 between the bias tracks; neither is on the 0.42 Metal2 y-grid of the flow's tracks | the routed block (Ensteer architecture, section 6) proves pin access |
| bias pins in the LEF | each bias track is given as a pin 0.96 long at the cell's middle and as OBS either side (`ensteer/lef.py`), so the router takes each cell's rail its own route | detailed routing's pin access tries every track along a full-length pin. With the latch in the block it took 10.0 min in global route and as long again in detailed route (run of 2026-12-20); one `mcml_buf_1` alone took 23.5 s against 2.3 s with a pin at each end (OpenROAD `pin_access`, single thread, 2026-12-20). With pins at the ends the router bridged each abutment with a wire of its own and, with the converters in the block, failed to close VBN between a buffer and the latch (DRT-0206); with the middle pin the block routes and pin access takes 16 s (runs of 2026-12-20) |
| signal pins | Metal2, vertical, 0.20 wide, y 0.82 to 2.17, on x = 0.24 + 0.48 k. Two-level cells join their inner nodes s and sn on two Metal2 straps inside the row (y 0.85 to 1.05 and 1.26 to 1.46), so their pins stand above them, y 1.67 to 2.17, 0.30 wide | 0.21 (M2.b) from each bias track and strap; the short pin's width keeps M2.d (0.144 um2): `mcml_and2_1`'s first drawing, 0.20 wide, failed it (`signoff run --only drc`, 2026-12-19) |
| pin pairs | each pair mirror-symmetric about the cell's axis: `mcml_buf_1` has Y_N / Y at axis -/+ 0.48 and A / A_N at axis -/+ 4.32; `mcml_and2_1` has A / A_N at -/+ 14.88, Y_N / Y at -/+ 10.08, B / B_N at -/+ 4.32 | plan: a pair on neighbouring tracks. The input contact sits over the shared tail/pair diffusion beside the pair's outer gate; on neighbouring tracks it would need a gate bar over the tail finger, which has no room for Gat.b (0.18) against that finger's 0.18 end cap in this row |
| device rows | NMOS Activ from y 0.78, fingers up to 0.96; PMOS Activ down from y 3.30, fingers up to 0.58 | set by the tracks, contacts and pSD.i above |
| NWell | y 2.24 to 4.17, 0.24 past each side; over a resistor column only the strip from y 3.39 up, 0.24 below the ntap's Activ | kit 1.75. The NMOS row top (up to 1.74) needs 0.31 (NW.d), the PMOS row bottom (from 2.72) 0.31 (NW.c). The kit's LVS deck ties an rppd's body to every well under it: with the band across the resistors it joined VDD to VSS in the first run of the kit's `run_lvs.py` on the buffer (2026-12-20), so each rppd now lies wholly over the substrate |
| NMOS keep-out | NMOS Activ stays 0.55 from the cell's sides | a kit neighbour's NWell reaches 0.24 into our cell from y = 1.75; 0.24 + 0.31 (NW.d). In `mcml_buf_1` the resistor columns hold the NMOS row 5.1 from the sides |
| resistor columns | each rppd load stands folded in a column at one end of the cell: w 0.5, legs at a 0.68 pitch, both heads at the top with their poly edge at y 2.93 (pSD 0.03 below the ntap), the outer head up to VDD on Metal1, the inner one over Metal2 at y 3.22 to the outermost PMOS drain. The column's marker layers keep 0.20 from the NMOS row and 0.61 from the cell's side | Sal.d and Sal.e (0.20) against the NMOS row; EXTB.c (0.31) against a kit neighbour's pSD, which reaches up to 0.30 past its boundary (`sg13g2_ebufn_2`); legs up to 1.28 keep pSD.b and EXTB.c against the VSS tap's pSD. Drawings of 2026-12-19, `signoff run --only drc,abutment`; the first, 0.30 from the side, failed `routed` DRC on EXTB.c beside a kit cell |
| cell width | whole sites about the axis; one more site where the axis's parity would bring the input and output pads within M1.b | the generator checks both pads before it draws |
| pSD | y 2.24 to 3.60, 0.065 past each side; and -0.18 to 0.18 over the VSS tap | as the kit's cells: continuous across abutment, 0.03 below the ntap |
| taps | every cell taps itself: ptap under VSS, ntap under VDD, drawn as the kit's cells draw them (full-width Activ 0.30 high, 0.16 contacts at x = 0.16 + 0.48 k) | the ptap1 / ntap1 PCells centre their contacts, so the end margin varies with width: two abutting 3.36-wide cells put contacts 0.14 apart, 2 x Cnt.b in the kit's `run_drc.py` (probe `layout/probes/pcell_taps.rb`, run of 2026-12-19; clean at 1.92) |
| devices | the kit's SG13_dev `nmos`, `pmos` and `rppd` PCells (numeric parameters in metres), transistors sharing one diffusion with their neighbours, flattened into one cell; sizes from `layout/sizes.csv` | |
| boundary | prBoundary (189/4) at (0, 0, W, 3.78) | |
| labels | every port on its metal's pin purpose (8/2, 10/2) with a label on 8/25, 10/25, in the top cell | |
| clusters | the bias tracks continue only across MCML cells that abut; kit cells and the flow's fillers carry no Metal2 and break them. In a block, MCML cells stand in abutting clusters, each cell in its row's orientation; each cell's VBN and VBP pin is joined to the block's bias nets by routing, beside the abutting tracks (later by `mcml_biastap_1` at the cluster's ends). Every net on an MCML pin is dont_touch and ports are not buffered, so no CMOS cell lands on it; the MCML instances themselves are not dont_touch, since the flow's `global_connect` skips such instances and leaves their supplies open | routed block, runs of 2026-12-20: the C2M, three buffers, the AND2, the latch and the M2C abutting in an MX row with a kit buffer and a kit latch abutting each converter, `routed` DRC and LVS clean; the first runs placed the cluster R0 in an MX row (NW.c, NW.d, LVS rails crossed) and marked the instances dont_touch (LVS: supplies open) |

## Cells

The table below lists the library's cells with their size against the kit's nearest cell.

| cell | function | size (um) | area (um2) | kit comparison | state |
|---|---|---|---|---|---|
| `mcml_buf_1` | Y = A, Y_N = !A (the study, Fig. 1(b)) | 20.64 x 3.78 | 78.02 (signoff `lvs` figure, run of 2026-12-19) | `sg13g2_buf_1`: 1.92 x 3.78 = 7.26 um2 (kit LEF), 10.7 times smaller | every view; every check passes at three corners; [datasheet](doc/datasheets/mcml_buf_1.md) |
| `mcml_and2_1` | Y = A & B, Y_N = NAND (the study, Fig. 1(c), universal gate) | 40.80 x 3.78 | 154.22 (signoff `lvs` figure, run of 2026-12-20) | `sg13g2_and2_1`: 2.40 x 3.78 = 9.07 um2 (kit LEF), 17.0 times smaller | every view; every check at three corners but 5 energy items of `arcs`, open; [datasheet](doc/datasheets/mcml_and2_1.md) |
| `mcml_dlat_1` | Q = D while CLK = 1, held while CLK = 0 (the study, Fig. 1(d)) | 40.80 x 3.78 | 154.22 (signoff `lvs` figure, run of 2026-12-20) | `sg13g2_dlhq_1`: 30.84 um2 (kit LEF), 5.0 times smaller | every view; every check passes at three corners; [datasheet](doc/datasheets/mcml_dlat_1.md) |
| `mcml_c2m_1` | Y = A, Y_N = !A, from a CMOS input A (the study, Fig. 1(f)) | 22.56 x 3.78 | 85.28 (signoff `lvs` figure, run of 2026-12-20) | `sg13g2_buf_1`: 7.26 um2 (kit LEF), 11.7 times smaller | every view; every check at three corners but its 3 energy items of `arcs` for Y, open with a `tool:` reason; [datasheet](doc/datasheets/mcml_c2m_1.md) |
| `mcml_m2c_1` | Y = A, a CMOS output from the pair A / A_N (the study, Fig. 1(e)) | 8.64 x 3.78 | 32.66 (signoff `lvs` figure, run of 2026-12-20) | `sg13g2_buf_1`: 7.26 um2 (kit LEF), 4.5 times smaller | every view; every check passes at three corners; [datasheet](doc/datasheets/mcml_m2c_1.md) |

From the datasheet (run of 2026-12-19, tt, 30 ps input slew, 8 fF on each output): delay 59 /
60 ps (rise / fall) against 72 / 73 ps for `sg13g2_buf_1`, and 59 / 64 ps at ss against 109 /
110 ps; energy per bit at 2 Gb/s 58.9 fJ against 5.8 fJ, the price of a 98 uA tail that flows
whatever the data; and a maximum toggle rate of 2.35 GHz against the kit buffer's 6.65 GHz
(2.28 against 4.15 GHz at ss). That steady tail is what the library is for: over the same PRBS
the buffer's supply current moves 26.3 uA peak to peak against 227 uA for `sg13g2_buf_1`
(datasheet run of 2026-12-20, tt). At 100 uA the single-pole limit allows at most 4.5 GHz into 8 fF
at 0.45 V with no capacitance of the cell's own (Ensteer architecture, section 12); the drives
are where the speed comes from.

From the AND2's datasheet (run of 2026-12-20, tt, same slew and load): delay from A 80 / 77
ps and from B 136 / 168 ps (rise / fall) against 87 / 74 and 93 / 80 ps for `sg13g2_and2_1` on
the same bench; energy per bit 59.2 fJ against 5.9 fJ; supply current 53.6 uA peak to peak
against 204 uA; a maximum toggle rate of 1.67 GHz
against 5.57 GHz; input capacitance 14.9 fF on A and 13.6 fF on B against 2.5 fF. The lower
pair B / B_N is the slow input: its edge moves the inner nodes s and sn, which carry three
8-finger devices each.

The latch (`layout/mcml_dlat.rb`, the universal gate's generator with the latch's wiring) holds
with its cross-coupled pair on CLK_N's branch. The two hold gates cross the cell above the VBP
track, one on Metal1 and one on Metal2. `ensteer/latch.py` characterises it: D to Q and D_N to Q
while CLK = 1, CLK to Q as it opens (from a held state set by `.ic`), and setup and hold of D
against CLK's closing edge on a 3 x 3 grid of D and CLK slews, each a bisection of 6 steps
after its two bracket runs, at the lightest load. A held output may move by 40 % of its swing
in the characteriser's hold test. Each step's 18 searches run in 6 fixed decks, so the result
does not depend on the number of workers (the same tables from 2 and 6 workers, 2026-12-20).

The latch's datasheet ([doc/datasheets/mcml_dlat_1.md](doc/datasheets/mcml_dlat_1.md),
`ensteer/latch_sheet.py`) runs it and the kit's `sg13g2_dlhq_1` on the same benches
(`ensteer/latch_bench.py`). In its run of 2026-12-20 at typ_1p20V_25C (30 ps, 8 fF), D to Q
takes 150 / 132 ps (rise / fall) against 201 / 177 ps for the kit latch, and CLK to Q 187 / 240
ps against 187 / 197 ps from GATE. Setup is 60 ps against 95 / 35 ps (D rise / fall), and hold
-2.5 / -5 ps against -90 / -30 ps. Clocked at 1 GHz with a PRBS on D the latch takes 118.7 fJ a
bit against 31.4 fJ, and it is 5.0 times the kit latch's area. The benches agree with the
latch's Liberty within 5 % on delay and exactly on setup and hold.

The divide-by-two bench (`ensteer/divider.py`, `benches/divider/`) finds the highest clock at
which two latches, the slave's Q_N to the master's D, divide for 16 cycles after 4 cycles of
start-up with their levels reached, by bisection of 8 runs after the two bounds, with the clock
from a library buffer. In its run of 2026-12-20 (`make divider`) the latches divided up to 1.567
GHz at typ_1p20V_25C, 1.311 GHz at slow_1p08V_125C and 1.422 GHz at slow_rbcs_1p08V_125C,
against 2.768, 1.673 and 1.673 GHz for `sg13g2_dfrbp_1` (Q_N to D) on the same bench. The
latch's own Liberty gives 1 / (2 (tcq + tsu)) = 1.617 GHz at typ_1p20V_25C, 3 % from the
bench. The MCML divider stops where its output's 0 stays above the weakest 0.

The converters connect the library to the kit's CMOS cells (Ensteer architecture, section
2.6). `mcml_c2m_1` is the buffer with a CMOS inverter (2 x 0.74 / 0.13 NMOS, 4 x 0.58 / 0.13
PMOS, the kit's `sg13g2_inv_2` in this row's fingers) that makes A_N from A, so that the pair is
driven rail to rail (`layout/mcml_buf.rb` with its inverter option). Its output edges come in
two steps, half as A moves and the rest as A_N follows 20 to 25 ps later. `mcml_m2c_1`
(`layout/mcml_m2c.rb`) is an NMOS pair of 2 x 0.96 / 0.13 on the library's tail, with a PMOS
mirror of 2 x 0.58 / 0.13 whose diode sits on A_N's side, and one inverter to Y. Its gain at
balance is 3.3 at typ and 2.7 at ss on the schematic, well inside the study's limit of about
ten, and its VBP only passes through on the template's track. The sizes come from
`study/converters/` (schematic decks, 2026-12-20, eleven variants). Its static current is 71 to
88 uA at typ (the static bench of the datasheet run of 2026-12-20), under the library's 100 uA,
because at the weakest levels its tail runs in triode in both input states.

The converters' datasheets (`ensteer/converter_sheet.py`, `ensteer/converter_bench.py`) set
each beside `sg13g2_buf_1` and the transparent `sg13g2_dlhq_1` on the same delay, energy,
rate and static benches. In their run of 2026-12-20 at typ_1p20V_25C (30 ps, 8 fF), the C2M
takes 111.5 / 91.1 ps (output rise / fall) and the M2C 120.4 / 102.8 ps, against 72.0 / 72.9 ps
for `sg13g2_buf_1` and 203.3 / 177.0 ps for `sg13g2_dlhq_1`. At 2 Gb/s they take 65.0 and 51.9
fJ a bit against 6.0 and 12.6 fJ, and they toggle up to 3.53 and 4.09 GHz against 7.10 and
2.35 GHz. The C2M's input A takes 17.8 fF and the M2C's A and A_N 7.2 and 3.5 fF, against 2.3
fF for the kit cells' inputs.

`mcml_buf_1` sizes (`layout/sizes.csv`, from the swing study): tail 2 x 0.96 / 0.52 um (two
halves), pair 8 x 0.96 / 0.13 um each side, loads 4 x 0.58 / 0.13 um each side, each in
parallel with an rppd of 6 legs of 1.20 x 0.50 um. The two resistor columns take 42 % of the
cell's width, 4.3 um each, and 50 % with their clearances of 0.2 um to the NMOS row and 0.61 um
to the cell's side. The plan's 4-finger pair, drawn and extracted, misses the gain row at both
slow corners (1.90 and 1.95 V/V; swing study, section 14). `mcml_and2_1` (`layout/mcml_ugate.rb`)
draws its lower pair on the split tail in the middle of the row and its I1 and I0 pairs in
strips either side, pairs and lower pair 8 x 0.96 / 0.13 um, tail 2 x 0.96 / 0.50 um, with the
buffer's loads and resistor columns.

## CI time

The table below gives the minutes of each step of `.ci/run` on a clean clone of commit
"mcml_dlat_1 joins the library...", with the shared folder beside it, under `taskset -c 0,1`
on this machine, 2026-12-20, read off the timed line each step of the Makefile prints. Other
jobs ran on the machine's other cores during that run (two drawing and sizing runs and the
converters' first characterisation), so the figures are upper bounds. A step not built yet
has no figure. The lines marked as measured alone were taken before their part landed, under
`taskset -c 0,1`, while other jobs ran on the other cores.

| step | minutes |
|---|---|
| install (`pip install -r requirements.txt`; Debian `make` already present) | 0.03 |
| layouts (`make gds`, three cells) | 0.23 |
| LEF | 0.02 |
| extraction (`signoff extract`, the library's cells and the four kit cells) | 0.10 |
| characterisation (3 corners, 2 workers: the buffer and the AND2 by `ensteer/characterise.py`, the latch by `ensteer/latch.py`) | 16.82 |
| characterisation of the latch alone (11 ngspice runs and 16 constraint steps of 6 decks a corner), measured before it landed | 10.68 |
| characterisation of the converters alone (`ensteer/characterise.py`, 2 cells, 3 corners, 2 workers), measured before they landed, under `taskset -c 0,1` on 2026-12-20 while the sign-off ran on the other cores | 1.62 |
| Liberty, Verilog and CDL | 0.05 |
| path bench (`make paths`, 3 corners, one ngspice run of 24 paths a corner, 2 workers) | 2.37 |
| divider bench (`make divider`, 3 corners, 6 searches of 10 transients, 2 workers) | 6.40 |
| divider bench alone (`ensteer/divider.py`), measured before the latch landed | 5.73 |
| routed block (ORFS on 2 cores, 6 MCML and 3 kit cells, the bias rails given as end pins in the LEF) | 2.27 |
| unit tests (`pytest`, 433 tests, with the kit's LVS on three cells and the AND2 energy runs) | 3.08 |
| own net check on the linked and the routed block | 0.03 |
| `signoff run`, with the spec benches at three corners, the routed block's DRC and LVS, and 6 planted faults | 11.90 |
| datasheets (the buffer's and the AND2's benches, then the latch's delay, constraint and energy benches with the kit latch, three corners) | 9.13 |
| the converters' datasheets alone (`ensteer/converter_sheet.py`, both cells and the two kit cells, three corners, 2 workers), measured before they landed, under `taskset -c 0,1` on 2026-12-20 while the other datasheets ran on the other cores | 3.38 |
| own DRC decks | not built |
| whole `.ci/run` on a clean clone (`make test` 50.03 of it) | 50.07 |

Not in CI: the swing study (`study/swing/run.sh`; its revision 2 decks `s7` to `s11` take 3.8
min), the extracted variants (`study/swing/extracted.sh`, about 0.45 min a variant) and the
review probes (`benches/review/run.sh`), each reported in its document.

## Layout of the repository

| folder | holds |
|---|---|
| `layout/` | KLayout Ruby: `template.rb`, `devices.rb` (PCells in shared-diffusion strips, folded rppd), `parts.rb` (pieces every cell draws alike), `mcml_buf.rb` (the buffer, and with its inverter the CMOS-to-MCML converter), `mcml_ugate.rb` (the universal gate, with a wiring for each use), `mcml_dlat.rb` (the D-latch's wiring), `mcml_m2c.rb` (the MCML-to-CMOS converter), `gen.rb` (entry), `sizes.csv`, `probes/` |
| `cells/CELL/` | the schematic `CELL.spice` (written from the circuit, never extracted) and the Verilog function model |
| `ensteer/` | Python drivers: `lef.py`, `characterise.py` (with `measure.py` and `cells.py`), `liberty.py`, `verilog.py`, `datasheet.py`, `ngspice.py` (runs a deck, reads `name = number`), `swing_ratio.py` (the swing-ratio command bench), `paths.py` (the path bench), `latch.py` (the D-latch's arcs, setup and hold), `divider.py` (the divide-by-two bench), `latch_bench.py` and `latch_sheet.py` (the latch's datasheet benches and sheet), `converter_bench.py` and `converter_sheet.py` (the converters') |
| `benches/` | `refbias.spice` (fixture), `levels.spice`, the spec decks `dc.sp`, `gain.sp`, `dc_and2.sp`, `gain_and2.sp`, `dc_dlat.sp`, `gain_dlat.sp`, `dc_c2m.sp`, `dc_m2c.sp` and `duty_m2c.sp`; `divider/`: the two divide-by-two decks; `paths/`: the path bench's chain netlists and its generated deck `chains.sp`; `review/`: the DC probes of the second review's cases ([doc/design_review.rst](doc/design_review.rst)) |
| `study/swing/` | the swing study's decks, `extracted.sh` for drawn variants and `runs/` with their printed lines ([doc/swing-study.md](doc/swing-study.md)) |
| `study/converters/` | the converters' first schematic decks: `c2m_first.sp` and the M2C's sizing decks `m2c_sizing_tt.sp` and `m2c_sizing_ss.sp` with their shared body |
| `study/paths/` | `levers.py`, the path bench under each characterisation lever, and `runs/` with its printed lines ([doc/path-study.md](doc/path-study.md)) |
| `signoff/` | `ensteer.toml`, the locked `ensteer.limits.toml`, `pending` |
| `lef/`, `lib/`, `verilog/`, `cdl/` | committed views, generated by `ensteer/lef.py`, `liberty.py`, `verilog.py`, `cdl.py` (`make views`; each says so in its header), held to the built ones by `[[rebuilt]]`; the kit's own LVS deck matches each cell's layout to the CDL (`tests/test_kit_lvs.py`) |
| `doc/` | [review table](doc/design_review.rst) of the design review's findings, [swing study](doc/swing-study.md), [path study](doc/path-study.md), `datasheets/` (generated by `ensteer/datasheet.py`, `ensteer/latch_sheet.py` and `ensteer/converter_sheet.py`) |
| `block/` | the routed block: structural netlist, ORFS configuration, the cluster placement hook, the link-only script for the faults |
| `tests/` | pytest; `tests/cases/` for inputs the tests build; `tests/fixtures/` for files taken from a tool's run (an OpenSTA report); `tests/faults/` for planted-fault patches |
