# Ensteer

Ensteer is an MCML (MOS current-mode logic) cell kit for IHP SG13G2 at 1.2 V. It gives quiet,
fast differential logic that shares rows with the kit's `sg13g2_stdcell` cells, for an
optical-link chip. The circuits follow "Back to the Future: Current-Mode Processor in the Era of
Deeply Scaled CMOS" (IEEE Transactions on VLSI Systems, 2015), cited below as *the study*. The
sizes are the project's own, for `sg13_lv_nmos`, `sg13_lv_pmos` and `rppd`, measured after
extraction.

The library holds five cells on one template row. `mcml_buf_1` is the buffer, `mcml_and2_1` the
study's universal gate wired as AND2 and NAND2, and `mcml_dlat_1` the D-latch, the same gate with
a cross-coupled hold pair. `mcml_c2m_1` converts from CMOS to MCML and `mcml_m2c_1` from MCML to
CMOS. All five work at the operating point of revision 2 of the plan, a PMOS load linearised by a
parallel rppd with 0.45 V of swing at 100 uA. Each cell has every view (layout, schematic, LEF,
extracted netlist, Liberty at three corners, Verilog with delays from the Liberty, and CDL for
the kit's LVS deck) and a datasheet against the kit's nearest cell
([mcml_buf_1](doc/datasheets/mcml_buf_1.md), [mcml_and2_1](doc/datasheets/mcml_and2_1.md),
[mcml_dlat_1](doc/datasheets/mcml_dlat_1.md), [mcml_c2m_1](doc/datasheets/mcml_c2m_1.md),
[mcml_m2c_1](doc/datasheets/mcml_m2c_1.md)).

Beside the cells the repository holds the reference-bias fixture, the specification's rows with
their benches at three corners, the routed block, the path bench, the divide-by-two bench of two
latches against the kit's flip-flop, and six planted faults. In the routed block OpenROAD places
and routes an abutting cluster from the C2M through buffers, the AND2 and the latch to the M2C,
with a kit buffer and a kit latch abutting each converter, and the project's own net check runs
on the result. Every other part of the plan stands with its reason in
[`signoff/pending`](signoff/pending).

## The two commands

The two commands below run from the repository root on a fresh machine of the project's kind,
the `chip` image with KLayout, Magic, Netgen, ngspice, `signoff` and the IHP kit under
`$PDK_ROOT`.

| command | what it does |
|---|---|
| `make` | builds every view, the layouts (`build/gds`), LEF (`build/lef`), extracted netlists with the kit cells the datasheets and the divider bench compare against (`build/extracted`), characterisation (`build/char`), Liberty at three corners (`build/lib`), Verilog with specify delays (`build/verilog`), the CDL (`build/cdl`), the path bench (`build/paths`), the divider bench (`build/divider`) and the routed block (`build/block`) |
| `make test` | `make`, then the unit tests (`pytest`), the own net check on the routed block, the whole `signoff run signoff/ensteer.toml` (printing the pending list first), then the datasheets (`build/datasheets`), which fail when a cross-check misses |

CI runs `.ci/run`. It checks that the EDA tools are on the PATH, that the IHP kit lies under
`$PDK_ROOT` and that OpenROAD-flow-scripts lie under `$FLOW_HOME`. It then installs Debian's
`make` if it is missing and the Python packages of `requirements.txt` with pip, and runs
`make test`.

`make` is incremental. Each step prints one line when it starts (`== layout mcml_buf_1`,
`== characterisation`, ...), and a second `make` with nothing changed does nothing
(0.01 s on this machine, 2026-12-20). It stops before building anything when `FLOW_HOME` holds no
OpenROAD-flow-scripts. The table below gives the smaller targets.

| target | what it does |
|---|---|
| `make gds CELL=mcml_buf_1` | always redraws that layout and nothing downstream, and the planted faults build with it. An empty `CELL=` is refused with a message |
| `make views` | copies the built LEF, Liberty, Verilog, CDL and datasheets into the committed `lef/`, `lib/`, `verilog/`, `cdl/` and `doc/datasheets/` |
| `make paths` | runs the path bench (section "Whole paths" below) into `build/paths` |
| `make divider` | runs the divide-by-two bench into `build/divider` |

Each specify delay of `verilog/CELL.v` is its arc's cell_rise and cell_fall entry at input slew
0.07 ns and load 0.008 pF in `lib/ensteer_mcml_typ_1p20V_25C.lib`, the middle point of the
grid. `tests/test_verilog_specify.py` holds every delay of both models to that entry.

## Sign-off

The project needs the `signoff` command on the machine's PATH. It is the project's sign-off, and
the project neither writes nor wraps its checks. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, and no release is cut while `signoff/pending` holds a row. `signoff/ensteer.toml`
includes `signoff/ensteer.limits.toml`, the committed copy of the shared lock, made with the
rsync command that `signoff help project` gives. `signoff run` compares the two when the shared
folder lies beside the checkout, and reports `lock` as N/A without it.

The run of 2026-12-20 gives **SIGNOFF OPEN**. It is `signoff run` on the working tree of the
converters' landing, after `make`, with the shared folder beside it. Twelve checks pass and
`goals` has nothing to judge. `spec` passes 30 of its 31 rows at three corners. The other row is
`path_error`, the path bench's row, which stands open on the pending list with its figures
(section "Whole paths"). `arcs` passes 717 of its 725 items. The other 8 are energy items, 5 of
the AND2 and 3 of the CMOS-to-MCML converter's Y. Each stands open on the pending list with a
`tool:` reason, which says what was seen and names the project's own check that stands in,
`tests/test_energy.py`. The buffer alone was signed off with SIGNOFF PASS in the run of
2026-12-19 (commit "README: whole CI minutes on two cores for the revision 2 buffer").
`signoff/pending` also holds every cell, view, bench, study, check and fault not built yet under
the project's own `plan:` keys, so no release is cut.

The table below gives the 14 checks of a `cells` configuration, one line each, as they stand in
the run of 2026-12-20.

| check | what it holds here | state |
|---|---|---|
| `lock` | the committed limits file equals the shared lock beside the checkout (N/A without it) | pass |
| `drc` | each layout has no violation of the kit's KLayout deck, antennas aside | pass |
| `abutment` | the cells side by side and with three kit cells, in every flip | pass |
| `lvs` | each layout matches its schematic (devices, sizes within 1 %, ports) | pass |
| `pex` | each layout gives the rc netlist that the other checks simulate | pass |
| `lef` | each LEF abstract is true of its layout | pass |
| `original` | no cell equals a kit cell | pass |
| `routed` | the routed block uses every row cell as drawn, and its GDS passes DRC and LVS | pass, with every row cell in the block |
| `logic` | the transistors do what the Verilog and Liberty functions say, at the weakest levels | pass, 55 items over the five cells |
| `liberty` | OpenSTA and Yosys read the Liberty, which agrees with the other views | pass |
| `arcs` | Liberty delays, slews, constraints, capacitances, leakage and energy against fresh ngspice runs | open, 717 of 725 items pass and 5 energy items of `mcml_and2_1` and 3 of `mcml_c2m_1` stand open |
| `spec` | every binding row at every corner on the extracted netlists | open, 30 of 31 rows pass and `path_error` stands open |
| `rebuilt` | committed LEF, Liberty, Verilog and CDL equal the ones just built | pass, five LEF, three Liberty files, five Verilog models and the CDL |
| `faults` | each planted fault turns its named item from pass to fail | pass, 6 planted faults caught |

The routed block's flow prints warnings that are expected here, and none of the checks above
depends on them. The table below gives the warnings seen in the run of 2026-12-20.

| warning | cause |
|---|---|
| DRT-0349 | LEF58_ENCLOSURE without a cut class, from the kit's technology LEF |
| FIN-0010 | the density fill skips layers it does not fill |
| CTS-0041, CTS-0082, CTS-0083 | the one flip-flop's clock has a single sink, so no tree is built |
| EST-0027 | no parasitics before routing |
| IFP-0028 | the core snapped to the site grid |
| RSZ-0104 | the flip-flop's Q_N is left open |
| GUI-0010, GUI-0066, GUI-0076 | the report pictures' file names and empty heat maps |

Signoff says what it does not check, and nothing here claims it. It does not check antennas,
voltages across devices, gates that float in both the layout and the schematic, density unless a
cell asks for it, or the routed block's timing.

## Cells

The table below lists the library's cells with their size against the kit's nearest cell. Each
area is the signoff `lvs` figure of the run named, and each kit area comes from the kit's LEF.

| cell | function | size (um) | area (um2) | kit's nearest cell | kit area (um2) | area against the kit cell | state |
|---|---|---|---|---|---|---|---|
| `mcml_buf_1` | Y = A, Y_N = !A (the study, Fig. 1(b)) | 20.64 x 3.78 | 78.02 (run of 2026-12-19) | `sg13g2_buf_1`, 1.92 x 3.78 | 7.26 | 10.7 times | every view, every check passes at three corners, [datasheet](doc/datasheets/mcml_buf_1.md) |
| `mcml_and2_1` | Y = A & B, Y_N = NAND (the study, Fig. 1(c), universal gate) | 40.80 x 3.78 | 154.22 (run of 2026-12-20) | `sg13g2_and2_1`, 2.40 x 3.78 | 9.07 | 17.0 times | every view, every check at three corners but 5 energy items of `arcs`, which stand open, [datasheet](doc/datasheets/mcml_and2_1.md) |
| `mcml_dlat_1` | Q = D while CLK = 1, held while CLK = 0 (the study, Fig. 1(d)) | 40.80 x 3.78 | 154.22 (run of 2026-12-20) | `sg13g2_dlhq_1` | 30.84 | 5.0 times | every view, every check passes at three corners, [datasheet](doc/datasheets/mcml_dlat_1.md) |
| `mcml_c2m_1` | Y = A, Y_N = !A, from a CMOS input A (the study, Fig. 1(f)) | 22.56 x 3.78 | 85.28 (run of 2026-12-20) | `sg13g2_buf_1` | 7.26 | 11.7 times | every view, every check at three corners but its 3 energy items of `arcs` for Y, which stand open with a `tool:` reason, [datasheet](doc/datasheets/mcml_c2m_1.md) |
| `mcml_m2c_1` | Y = A, a CMOS output from the pair A / A_N (the study, Fig. 1(e)) | 8.64 x 3.78 | 32.66 (run of 2026-12-20) | `sg13g2_buf_1` | 7.26 | 4.5 times | every view, every check passes at three corners, [datasheet](doc/datasheets/mcml_m2c_1.md) |

The table below gives the key figures of the buffer, the AND2 and the converters beside the
kit's nearest cell on the same benches, at typ_1p20V_25C with 30 ps input slews and 8 fF on each
output. Each entry gives the library cell's figure first and the kit cell's second, from the
datasheet run in the last column. Energy per bit is taken over a PRBS at 2 Gb/s.

| cell | kit cell | delay, rise / fall (ps) | energy per bit (fJ) | highest toggle rate (GHz) | input capacitance (fF) | datasheet run |
|---|---|---|---|---|---|---|
| `mcml_buf_1` | `sg13g2_buf_1` | 59 / 60 against 72 / 73 | 58.9 against 5.8 | 2.35 against 6.65 | in its datasheet | 2026-12-19 |
| `mcml_and2_1` | `sg13g2_and2_1` | from A 80 / 77 against 87 / 74, from B 136 / 168 against 93 / 80 | 59.2 against 5.9 | 1.67 against 5.57 | 14.9 on A and 13.6 on B against 2.5 | 2026-12-20 |
| `mcml_c2m_1` | `sg13g2_buf_1` | 111.5 / 91.1 against 72.0 / 72.9 | 65.0 against 6.0 | 3.53 against 7.10 | 17.8 on A against 2.3 | 2026-12-20 |
| `mcml_m2c_1` | `sg13g2_buf_1` | 120.4 / 102.8 against 72.0 / 72.9 | 51.9 against 6.0 | 4.09 against 7.10 | 7.2 on A and 3.5 on A_N against 2.3 | 2026-12-20 |

At slow_1p08V_125C the buffer takes 59 / 64 ps against 109 / 110 ps and toggles up to 2.28
against 4.15 GHz (datasheet run of 2026-12-19). Its energy per bit is the price of a 98 uA tail
that flows whatever the data. That steady tail is what the library is for. Over the same PRBS the
buffer's supply current moves 26.3 uA peak to peak against 227 uA for `sg13g2_buf_1`, and the
AND2's 53.6 uA against 204 uA for `sg13g2_and2_1` (datasheet runs of 2026-12-20, tt). At 100 uA
the single-pole limit allows at most 4.5 GHz into 8 fF at 0.45 V with no capacitance of the
cell's own (Ensteer architecture, section 12), so the drives are where the speed comes from.

The lower pair B / B_N is the AND2's slow input, because its edge moves the inner nodes s and sn,
which carry three 8-finger devices each.

### The latch

The latch (`layout/mcml_dlat.rb`, the universal gate's generator with the latch's wiring) holds
with its cross-coupled pair on CLK_N's branch. The two hold gates cross the cell above the VBP
track, one on Metal1 and one on Metal2. Its datasheet
([doc/datasheets/mcml_dlat_1.md](doc/datasheets/mcml_dlat_1.md), `ensteer/sheets/`) runs
it and the kit's `sg13g2_dlhq_1` on the same benches (`ensteer/latch_bench.py`). The table below
gives its run of 2026-12-20 at typ_1p20V_25C, with 30 ps slews and 8 fF on each output. The kit
latch's GATE plays the part of CLK.

| figure | `mcml_dlat_1` | `sg13g2_dlhq_1` |
|---|---|---|
| D to Q, rise / fall (ps) | 150 / 132 | 201 / 177 |
| CLK to Q, rise / fall (ps) | 187 / 240 | 187 / 197 |
| setup, D rise / fall (ps) | 60 | 95 / 35 |
| hold, D rise / fall (ps) | -2.5 / -5 | -90 / -30 |
| energy per bit, clocked at 1 GHz with a PRBS on D (fJ) | 118.7 | 31.4 |

The latch takes 5.0 times the kit latch's area. The benches agree with the latch's Liberty within
5 % on delay and exactly on setup and hold.

`ensteer/latch.py` characterises the latch. It takes D to Q and D_N to Q while CLK = 1, CLK to Q
as the latch opens from a held state, and setup and hold of D against CLK's closing edge on a
3 x 3 grid of D and CLK slews at the lightest load. Each constraint is a bisection of 6 steps
after its two bracket runs, and a held output may move by 40 % of its swing in the hold test.
Each step's 18 searches run in 6 fixed decks, so the result does not depend on the number of
workers.

Every timing run, the latch's included, starts from the state that the cell's static run
solved, written by ngspice's `wrnodev` and renamed to the run's own copy as `.ic` lines, so
that its operating point converges without gmin stepping. `tests/test_settled.py` holds this
start to ngspice's own operating point at one point of the buffer, of the latch's constraint
runs and of its clock arc. `ensteer/characterise.py` runs every cell at every corner over one pool of ngspice runs, one
run an edge of a pair with all its slews and loads, and the latch's setup and hold searches run
beside its timing runs.

The divide-by-two bench (`ensteer/divider.py`, `benches/divider/`) finds the highest clock at
which two latches, the slave's Q_N to the master's D, divide for 16 cycles after 4 cycles of
start-up with their levels reached, with the clock from a library buffer. Each search bisects on
a log scale from a bracket about the divider's own rate from its Liberty, 1 / (2 (tcq + tsu))
from the latch's Liberty and 1 / (tcq + tsu) from the kit's for `sg13g2_dfrbp_1`. The bracket
runs from that rate / 1.45 to x 1.10, since the Liberty's rate leaves out the levels that each
half period must reach, and 5 halvings follow its two ends, 7 runs in all. An end on the wrong
side moves the bracket by its width, one run more, and the run's JSON counts the moves. The last
bracket is 1.5 % wide. The table below gives its run of 2026-12-20 (`make divider`) beside
`sg13g2_dfrbp_1` (Q_N to D) on the same bench.

| corner | two `mcml_dlat_1` (GHz) | `sg13g2_dfrbp_1` (GHz) |
|---|---|---|
| typ_1p20V_25C | 1.567 | 2.768 |
| slow_1p08V_125C | 1.311 | 1.673 |
| slow_rbcs_1p08V_125C | 1.422 | 1.673 |

The latch's own Liberty gives 1 / (2 (tcq + tsu)) = 1.617 GHz at typ_1p20V_25C, 3 % from the
bench. The MCML divider stops where its output's 0 stays above the weakest 0.

### The converters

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

### Sizes

The table below gives the sizes of `mcml_buf_1` (`layout/sizes.csv`) and `mcml_and2_1`
(`layout/mcml_ugate.rb`).

| device | `mcml_buf_1` | `mcml_and2_1` |
|---|---|---|
| tail | 2 x 0.96 / 0.52 um, in two halves | 2 x 0.96 / 0.50 um, split, with the lower pair on it in the middle of the row |
| pair | 8 x 0.96 / 0.13 um each side | the I1 and I0 pairs and the lower pair 8 x 0.96 / 0.13 um, the upper pairs in strips either side |
| load | 4 x 0.58 / 0.13 um each side, each in parallel with an rppd of 6 legs of 1.20 x 0.50 um | as the buffer's, with the buffer's resistor columns |

The two resistor columns take 42 % of the buffer's width, 4.3 um each, and 50 % with their
clearances of 0.2 um to the NMOS row and 0.61 um to the cell's side. The swing study
([doc/swing-study.md](doc/swing-study.md), sections 13 to 15) gives the runs behind these sizes.

## Specification (requirement 2)

### Operating point

The library works at the operating point of revision 2 of the plan (Ensteer architecture,
section 2.2). A parallel rppd linearises the PMOS load, so that the load stays near linear at the
0 level and the PMOS remains the element that the replica trims. The table below gives the
operating point. The swing study ([doc/swing-study.md](doc/swing-study.md)) chose its values on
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

### Rows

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

## CI time

The table below gives the minutes of each step of `.ci/run` on a clean clone of commit
"mcml_dlat_1 joins the library...", with the shared folder beside it, under `taskset -c 0,1`
on this machine, 2026-12-20, read off the timed line each step of the Makefile prints. Other
jobs ran on the machine's other cores during that run (two drawing and sizing runs and the
converters' first characterisation), so the figures are upper bounds. The converters joined the
library after that commit, so their characterisation and datasheets are not in these minutes.

| step | minutes |
|---|---|
| install (`pip install -r requirements.txt`, Debian `make` already present) | 0.03 |
| layouts (`make gds`, three cells) | 0.23 |
| LEF | 0.02 |
| extraction (`signoff extract`, the library's cells and the four kit cells) | 0.10 |
| characterisation (3 corners, 2 workers, the buffer and the AND2 by `ensteer/characterise.py` and the latch by `ensteer/latch.py`) | 16.82 |
| Liberty, Verilog and CDL | 0.05 |
| path bench (`make paths`, 3 corners, one ngspice run of 24 paths a corner, 2 workers) | 2.37 |
| divider bench (`make divider`, 3 corners, 6 searches of 10 transients, 2 workers) | 6.40 |
| routed block (ORFS on 2 cores, 6 MCML and 3 kit cells, the bias rails given as end pins in the LEF) | 2.27 |
| unit tests (`pytest`, 433 tests, with the kit's LVS on three cells and the AND2 energy runs) | 3.08 |
| own net check on the linked and the routed block | 0.03 |
| `signoff run`, with the spec benches at three corners, the routed block's DRC and LVS, and 6 planted faults | 11.90 |
| datasheets (the buffer's and the AND2's benches, then the latch's delay, constraint and energy benches with the kit latch, three corners) | 9.13 |
| whole `.ci/run` on a clean clone (`make test` 50.03 of it) | 50.07 |

The datasheet step now runs as one command, `python3 -m ensteer.sheets`, with every sheet's
benches on one pool of workers. The table below gives that step alone for the five cells at
three corners, under `taskset -c 6,7` with `--jobs 2` and nothing else on those cores, on this
machine, 2026-12-20 and 2026-12-21. The three commands it replaces are those of commit
"Characterisation from settled states over one pool, ...".

| datasheet step, five cells, three corners | minutes |
|---|---|
| the three commands `ensteer.datasheet`, `ensteer.latch_sheet` and `ensteer.converter_sheet`, two runs | 5.82 and 5.39 |
| `python3 -m ensteer.sheets`, three runs | 3.14, 3.58 and 2.93 |

The own DRC decks, a step of the plan, are not built yet and have no minutes. The
studies run outside CI, each reported in its document. The swing study's revision 2 decks `s7`
to `s11` (`study/swing/run.sh`) take 3.8 min, its extracted variants
(`study/swing/extracted.sh`) about 0.45 min a variant, and the review probes run with
`benches/review/run.sh`.

## Template (requirement 1)

All MCML row cells sit on the kit's own site, so they abut `sg13g2_stdcell` cells and each other
in R0 and MY. `layout/template.rb` draws the template, and [doc/template.md](doc/template.md)
gives the rule and the run behind each value. The table below gives the values in um, each with
its rule or reason.

| item | value | rule or reason |
|---|---|---|
| site | `CoreSite`, 0.48 x 3.78, widths whole sites split evenly about the cell's axis | The kit's site, split evenly so that pin tracks mirror onto pin tracks. |
| height | 3.78, one row | The kit's row. |
| VSS, VDD | Metal1, 0.44 wide, centred on y = 0 and y = 3.78, full width | As the kit's cells. |
| VBN track | Metal2, y 0.41 to 0.61 (centre 0.51), 0.20 wide, full width | It lands on the tail-gate contacts under the NMOS row, which starts at 0.78 so that the tail-drain strap keeps 0.22 from VSS (M1.e). |
| VBP track | Metal2, y 2.38 to 2.58 (centre 2.48), 0.20 wide, full width | It lands on the load-gate contacts under the PMOS row, whose top pSD.i holds at 3.30. |
| track pitch | 1.97 between the bias tracks, neither on the 0.42 Metal2 y-grid of the flow's tracks | The routed block (Ensteer architecture, section 6) proves pin access off that grid. |
| bias pins in the LEF | each bias track given as a pin 0.96 long at the cell's middle and as OBS either side (`ensteer/lef.py`) | The router takes each cell's rail its own route, without trying every track along a full-length pin. |
| signal pins | Metal2, vertical, 0.20 wide, y 0.82 to 2.17, on x = 0.24 + 0.48 k. In two-level cells, above the inner-node straps (y 0.85 to 1.05 and 1.26 to 1.46), y 1.67 to 2.17 and 0.30 wide | They keep 0.21 (M2.b) from each bias track and strap, and the short pins' width keeps the Metal2 minimum area (M2.d, 0.144 um2). |
| pin pairs | each pair mirror-symmetric about the cell's axis, `mcml_buf_1` with Y_N / Y at axis -/+ 0.48 and A / A_N at -/+ 4.32, `mcml_and2_1` with A / A_N at -/+ 14.88, Y_N / Y at -/+ 10.08 and B / B_N at -/+ 4.32 | On neighbouring tracks the input contact would need a gate bar over the tail finger, which has no room for Gat.b (0.18) in this row. |
| device rows | NMOS Activ from y 0.78, fingers up to 0.96, PMOS Activ down from y 3.30, fingers up to 0.58 | Set by the tracks, their contacts and pSD.i. |
| NWell | y 2.24 to 4.17, 0.24 past each side, and over a resistor column only the strip from y 3.39 up, 0.24 below the ntap's Activ | The rows keep 0.31 to its edge (NW.c, NW.d), and each rppd lies wholly over the substrate because the kit's LVS deck ties an rppd's body to every well under it. |
| NMOS keep-out | NMOS Activ stays 0.55 from the cell's sides, and in `mcml_buf_1` the resistor columns hold it 5.1 from the sides | A kit neighbour's NWell reaches 0.24 into the cell from y = 1.75, and NW.d asks 0.31 more. |
| resistor columns | each rppd load folded in a column at one end of the cell, w 0.5, legs at a 0.68 pitch, both heads at the top with their poly edge at y 2.93, the outer head up to VDD on Metal1 and the inner one over Metal2 at y 3.22 to the outermost PMOS drain, marker layers 0.20 from the NMOS row and 0.61 from the cell's side | The marker layers keep Sal.d and Sal.e from the NMOS row and EXTB.c from a kit neighbour's pSD, and legs up to 1.28 keep pSD.b and EXTB.c against the VSS tap's pSD. |
| cell width | whole sites about the axis, one more site where the axis's parity would bring the input and output pads within M1.b | The generator checks both pads before it draws. |
| pSD | y 2.24 to 3.60, 0.065 past each side, and -0.18 to 0.18 over the VSS tap | As the kit's cells, continuous across abutment and 0.03 below the ntap. |
| taps | every cell taps itself, ptap under VSS and ntap under VDD, drawn as the kit's cells draw them (full-width Activ 0.30 high, 0.16 contacts at x = 0.16 + 0.48 k) | The kit's ptap1 and ntap1 PCells centre their contacts, which puts contacts of abutting cells of some widths closer than Cnt.b. |
| devices | the kit's SG13_dev `nmos`, `pmos` and `rppd` PCells (numeric parameters in metres), transistors sharing one diffusion with their neighbours, flattened into one cell, sizes from `layout/sizes.csv` | |
| boundary | prBoundary (189/4) at (0, 0, W, 3.78) | |
| labels | every port on its metal's pin purpose (8/2, 10/2) with a label on 8/25 or 10/25, in the top cell | |
| clusters | in a block, MCML cells stand in abutting clusters, each cell in its row's orientation, and each cell's VBN and VBP pin joins the block's bias nets by routing (later by `mcml_biastap_1` at the cluster's ends). Every net on an MCML pin is dont_touch and ports are not buffered, while the MCML instances are not dont_touch | Kit cells and the flow's fillers carry no Metal2 and break the bias tracks, no CMOS cell may land on an MCML net, and the flow's `global_connect` skips dont_touch instances and would leave their supplies open. |

## Planted faults

Each planted fault (`[[fault]]`) is a patch that signoff applies to a copy of the repository. The
buffer's faults build with `make gds CELL=mcml_buf_1`, the fixture's needs no build, and the
block's build with `make block-link`. The table below gives each fault with the item that
catches it.

| fault | patch | caught by | run of 2026-12-19 |
|---|---|---|---|
| load gate tied to VSS, not VBP (generator and schematic) | `tests/faults/load_gate_vss.patch` | `spec:swing` | swing 0.073 V at tt against at least 0.347 |
| cut tail-bias tap (generator) | `tests/faults/cut_tail_bias_tap.patch` | `lvs:mcml_buf_1` | the tail gates lose VBN |
| the fixture's reference halved (`iref_half`) | `tests/faults/iref_half.patch` | `spec:tail_current` | 49.1 uA at ss against at least 90 |
| D and CLK swapped in the latch (generator and schematic) | `tests/faults/latch_d_clk_swap.patch` | `logic:mcml_dlat_1` | 23 of 48 steps differ at tt, and Q stays at 1.200 V where the model says 0 |
| a kit buffer on VBN in the routed block | `tests/faults/cmos_buffer_on_vbn.patch` | the own net check | "bias net VBN reaches sg13g2_buf_1" |
| a kit buffer on an MCML net in the routed block | `tests/faults/cmos_buffer_on_mcml_net.patch` | the own net check | "MCML-level net reaches sg13g2_buf_1" |

## Whole paths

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
them. The characteriser takes each delay at 54 % of the output's swing, the level at which a
cell's two outputs cross. Most of the remaining error comes from the inputs' charge. An input
takes about two thirds of its charge before its own threshold and the rest when the stage behind
it switches, while the Liberty carries the whole charge over the swing, the figure that `arcs`
holds within a factor of 1.35. The path study ([doc/path-study.md](doc/path-study.md), runs in
`study/paths/runs/`) gives each of the plan's levers with its run, and the datasheets' method
section says how the arcs are taken.

## Layout of the repository

The table below gives what each folder holds.

| folder | holds |
|---|---|
| `layout/` | KLayout Ruby, with `template.rb`, `devices.rb` (PCells in shared-diffusion strips, folded rppd), `parts.rb` (pieces every cell draws alike), `mcml_buf.rb` (the buffer, and with its inverter the CMOS-to-MCML converter), `mcml_ugate.rb` (the universal gate, with a wiring for each use), `mcml_dlat.rb` (the D-latch's wiring), `mcml_m2c.rb` (the MCML-to-CMOS converter), `gen.rb` (entry), `sizes.csv`, `probes/` |
| `cells/CELL/` | the schematic `CELL.spice` (written from the circuit, never extracted) and the Verilog function model |
| `ensteer/` | Python drivers `lef.py`, `characterise.py` (with `measure.py` and `cells.py`), `liberty.py`, `verilog.py`, `cdl.py`, `sheets/` (every datasheet, one section function shared by every kind of cell), `bench.py` (the helpers every bench and datasheet shares), `gate_bench.py` (the gates' datasheet benches), `ngspice.py` (runs a deck, reads `name = number`), `swing_ratio.py` (the swing-ratio command bench), `netcheck.py` (the own net check), `paths.py` (the path bench), `latch.py` (the D-latch's arcs, setup and hold), `divider.py` (the divide-by-two bench), `latch_bench.py` and `converter_bench.py` (the latch's and the converters' datasheet benches) |
| `benches/` | `refbias.spice` (fixture), `levels.spice`, the spec decks `dc.sp`, `gain.sp`, `dc_and2.sp`, `gain_and2.sp`, `dc_dlat.sp`, `gain_dlat.sp`, `dc_c2m.sp`, `dc_m2c.sp` and `duty_m2c.sp`, `divider/` with the two divide-by-two decks, `paths/` with the path bench's chain netlists and its generated deck `chains.sp`, and `review/` with the DC probes of the second review's cases ([doc/design_review.rst](doc/design_review.rst)) |
| `study/swing/` | the swing study's decks, `extracted.sh` for drawn variants and `runs/` with their printed lines ([doc/swing-study.md](doc/swing-study.md)) |
| `study/converters/` | the converters' first schematic decks, `c2m_first.sp` and the M2C's sizing decks `m2c_sizing_tt.sp` and `m2c_sizing_ss.sp` with their shared body |
| `study/paths/` | `levers.py`, the path bench under each characterisation lever, and `runs/` with its printed lines ([doc/path-study.md](doc/path-study.md)) |
| `signoff/` | `ensteer.toml`, the locked `ensteer.limits.toml`, `pending` |
| `lef/`, `lib/`, `verilog/`, `cdl/` | committed views, generated by `ensteer/lef.py`, `liberty.py`, `verilog.py`, `cdl.py` (`make views`, each says so in its header), held to the built ones by `[[rebuilt]]`. The kit's own LVS deck matches each cell's layout to the CDL (`tests/test_kit_lvs.py`) |
| `doc/` | [review table](doc/design_review.rst) of the design review's findings, [template](doc/template.md), [swing study](doc/swing-study.md), [path study](doc/path-study.md), `datasheets/` (generated by `python3 -m ensteer.sheets`) |
| `block/` | the routed block, with its structural netlist, ORFS configuration, the cluster placement hook and the link-only script for the faults |
| `tests/` | pytest, with `tests/cases/` for inputs the tests build, `tests/fixtures/` for files taken from a tool's run (an OpenSTA report) and `tests/faults/` for planted-fault patches |
