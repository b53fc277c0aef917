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

Beside the cells the repository holds the reference-bias fixture, the specification's benches,
the path bench, the divide-by-two bench and a routed block, where OpenROAD places and routes an
abutting MCML cluster from the C2M to the M2C beside kit cells. Every other part of the plan
stands with its reason in [`signoff/pending`](signoff/pending).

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
(0.02 s on this machine, 2026-12-20). It stops before building anything when `FLOW_HOME` holds no
OpenROAD-flow-scripts. The table below gives the smaller targets.

| target | what it does |
|---|---|
| `make gds CELL=mcml_buf_1` | always redraws that layout and nothing downstream, and the planted faults build with it. An empty `CELL=` is refused with a message |
| `make views` | copies the built LEF, Liberty, Verilog, CDL and datasheets into the committed `lef/`, `lib/`, `verilog/`, `cdl/` and `doc/datasheets/` |
| `make paths` | runs the path bench (section "Whole paths" below) into `build/paths` |
| `make divider` | runs the divide-by-two bench into `build/divider` |

Each specify delay of `verilog/CELL.v` is its arc's cell_rise and cell_fall entry at input slew
0.07 ns and load 0.008 pF in `lib/ensteer_mcml_typ_1p20V_25C.lib`, the middle point of the
grid. `tests/test_verilog_specify.py` holds every delay of both models to that entry. The
Liberty splits each edge's internal energy evenly between the two outputs that switch on it
([doc/cells.md](doc/cells.md), section 3).

## Sign-off

The project needs the `signoff` command on the machine's PATH. It is the project's sign-off, and
the project neither writes nor wraps its checks. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, and no release is cut while `signoff/pending` holds a row. `signoff/ensteer.toml`
includes `signoff/ensteer.limits.toml`, the committed copy of the shared lock, made with the
rsync command that `signoff help project` gives. `signoff run` compares the two when the shared
folder lies beside the checkout, and reports `lock` as N/A without it.

The `signoff run` of `make test` in the clean-clone CI run named in the CI table gives
**SIGNOFF OPEN**. Thirteen checks pass and `goals` has nothing to judge. `spec` passes 31
of its 32 rows at three corners. The other row is `path_error`, the path bench's row, which
stands open on the pending list with its figures (section "Whole paths"). `signoff/pending` also
holds every cell, row, target, bench, study, check and fault of the plan not built or met yet
under the project's own `plan:` keys, so no release is cut.

The table below gives the 14 checks of a `cells` configuration, one line each, as they stand in
that run.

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
| `arcs` | Liberty delays, slews, constraints, capacitances, leakage and energy against fresh ngspice runs | pass, 725 items |
| `spec` | every binding row at every corner on the extracted netlists | open, 31 of 32 rows pass and `path_error` stands open |
| `rebuilt` | committed LEF, Liberty, Verilog and CDL equal the ones just built | pass, five LEF, three Liberty files, five Verilog models and the CDL |
| `faults` | each planted fault turns its named item from pass to fail | pass, 6 planted faults caught |

The routed block's flow prints warnings that are expected here, and none of the checks above
depends on them. They are DRT-0349 (the kit's technology LEF), FIN-0010 (layers the fill skips),
CTS-0041, CTS-0082 and CTS-0083 (one flip-flop, so no clock tree), EST-0027, IFP-0028, RSZ-0104
(an open Q_N) and GUI-0010, GUI-0066 and GUI-0076 (report pictures), seen in the run of
2026-12-20.

Signoff says what it does not check, and nothing here claims it. It does not check antennas,
voltages across devices, gates that float in both the layout and the schematic, density unless a
cell asks for it, or the routed block's timing.

## Cells

The table below lists the library's cells with their size against the kit's nearest cell. Each
area is the signoff `lvs` figure of the run named, and each kit area comes from the kit's LEF.

| cell | function | size (um) | area (um2) | kit's nearest cell | kit area (um2) | area against the kit cell | state |
|---|---|---|---|---|---|---|---|
| `mcml_buf_1` | Y = A, Y_N = !A (the study, Fig. 1(b)) | 20.64 x 3.78 | 78.02 (run of 2026-12-19) | `sg13g2_buf_1`, 1.92 x 3.78 | 7.26 | 10.7 times | every view, every check passes at three corners, [datasheet](doc/datasheets/mcml_buf_1.md) |
| `mcml_and2_1` | Y = A & B, Y_N = NAND (the study, Fig. 1(c), universal gate) | 40.80 x 3.78 | 154.22 (run of 2026-12-20) | `sg13g2_and2_1`, 2.40 x 3.78 | 9.07 | 17.0 times | every view, every check passes at three corners, [datasheet](doc/datasheets/mcml_and2_1.md) |
| `mcml_dlat_1` | Q = D while CLK = 1, held while CLK = 0 (the study, Fig. 1(d)) | 40.80 x 3.78 | 154.22 (run of 2026-12-20) | `sg13g2_dlhq_1` | 30.84 | 5.0 times | every view, every check passes at three corners, [datasheet](doc/datasheets/mcml_dlat_1.md) |
| `mcml_c2m_1` | Y = A, Y_N = !A, from a CMOS input A (the study, Fig. 1(f)) | 22.56 x 3.78 | 85.28 (run of 2026-12-20) | `sg13g2_buf_1` | 7.26 | 11.7 times | every view, every check passes at three corners, [datasheet](doc/datasheets/mcml_c2m_1.md) |
| `mcml_m2c_1` | Y = A, a CMOS output from the pair A / A_N (the study, Fig. 1(e)) | 8.64 x 3.78 | 32.66 (run of 2026-12-20) | `sg13g2_buf_1` | 7.26 | 4.5 times | every view, every check passes at three corners, [datasheet](doc/datasheets/mcml_m2c_1.md) |

The table below gives the key figures of each cell beside the kit's nearest cell, at
typ_1p20V_25C with 30 ps input slews and 8 fF on each output, from the datasheets of the
clean-clone CI run named in the CI table. Each entry gives the library cell's figure first and
the kit cell's second. A library cell's delay is its Liberty's, which `arcs` holds to ngspice,
and a kit cell's comes from the same bench. Energy per bit is taken over a PRBS at 2 Gb/s, for
the latches clocked at 1 GHz.

| cell | kit cell | delay, rise / fall (ps) | energy per bit (fJ) | highest toggle rate (GHz) | input capacitance (fF) |
|---|---|---|---|---|---|
| `mcml_buf_1` | `sg13g2_buf_1` | 65.3 / 53.0 against 72.0 / 72.9 | 58.9 against 5.9 | 2.35 against 6.65 | 15.1 against 2.3 |
| `mcml_and2_1` | `sg13g2_and2_1` | from A 88.1 / 68.5 against 87.1 / 74.4, from B 147.4 / 156.0 against 92.5 / 79.7 | 59.2 against 5.9 | 1.67 against 5.57 | 14.9 on A and 13.6 on B against 2.5 |
| `mcml_dlat_1` | `sg13g2_dlhq_1` | D to Q 150.2 / 131.3 against 201.0 / 177.0 | 118.7 against 31.4 | divides by two up to 1.563 against 2.782 for `sg13g2_dfrbp_1` | 14.9 on D against 2.3 |
| `mcml_c2m_1` | `sg13g2_buf_1` | 111.7 / 91.0 against 72.0 / 72.9 | 65.0 against 6.0 | 3.20 against 6.65 | 17.8 on A against 2.3 |
| `mcml_m2c_1` | `sg13g2_buf_1` | 120.4 / 102.7 against 72.0 / 72.9 | 51.9 against 6.0 | 3.59 against 6.65 | 7.2 on A and 3.5 on A_N against 2.3 |

At slow_1p08V_125C the buffer takes 64.4 / 56.2 ps against 108.6 / 110.2 ps and toggles up to
2.28 against 4.15 GHz. Its energy per bit is the price of a 98 uA tail that flows whatever the
data, and that steady tail is what the library is for. Over the same PRBS the buffer's supply
current moves 26.3 uA peak to peak against 227 uA for `sg13g2_buf_1`, and the AND2's 53.6 uA
against 204 uA for `sg13g2_and2_1`. At 100 uA the single-pole limit allows at most 4.5 GHz into
8 fF at 0.45 V with no capacitance of the cell's own (Ensteer architecture, section 12), so the
drives are where the speed comes from.

[doc/cells.md](doc/cells.md) gives the sizes of the buffer and the AND2, the latch beside
`sg13g2_dlhq_1`, how the characteriser takes each cell's arcs, the divide-by-two bench and the
converters' circuits. The divide-by-two bench (`make divider`) finds the highest clock at which
two latches divide, beside `sg13g2_dfrbp_1` on the same bench. The table below gives its run in
the clean-clone CI run named in the CI table.

| corner | two `mcml_dlat_1` (GHz) | `sg13g2_dfrbp_1` (GHz) |
|---|---|---|
| typ_1p20V_25C | 1.563 | 2.782 |
| slow_1p08V_125C | 1.310 | 1.688 |
| slow_rbcs_1p08V_125C | 1.418 | 1.688 |

## Specification (requirement 2)

The library works at the operating point of revision 2 of the plan (Ensteer architecture,
section 2.2): 0.45 V of swing at a 100 uA tail, a PMOS load on VBP in parallel with an rppd, and
a level window of VDD - 0.386 V for a 0 and VDD - 0.039 V for a 1. Every cell in this release
takes its bias from the reference-bias fixture `benches/refbias.spice`, a replica with two ideal
amplifiers on its own copy of VDD. [doc/specification.md](doc/specification.md) gives the
operating point, the fixture's ideal elements and every cell's rows at every corner.

Every MCML pin has the same levels. The rows below are binding at all three corners on the
extracted netlist (`signoff/ensteer.toml`), with inputs driven at the weakest levels, the ones an
output may give (second review, case 3). The table below gives the buffer's rows. The AND2, the
latch and the CMOS-to-MCML converter carry the same rows under `and2_*`, `dlat_*` and `c2m_*`,
and the MCML-to-CMOS converter holds its CMOS output's levels and duty cycle.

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

The figures come from the `signoff run` of the clean-clone CI run named in the CI table
(`build/signoff/ensteer/spec/values.csv`, the worst value at each corner), and they equal those
of the runs of 2026-12-19 and earlier on 2026-12-20 to the digits shown.

## CI time

The table below gives the minutes of each step of `.ci/run` on a clean clone of commit 57639cd
("Documents: the latch's setup rule ..."), with the shared folder beside it and an empty HOME,
under `taskset -c 0,1` with no other job on the machine, on 2026-12-21. Each figure is read off
the timed line that each step of the Makefile prints, and the datasheets' off the last sheet's
file time. The plan's targets for this release are at most 8 min for characterisation, 3 min for
the divider bench, 4 min for the datasheets and 30 min for the whole run, and all four are met.

| step | minutes |
|---|---|
| install (`pip install -r requirements.txt`, Debian `make` already present) | 0.03 |
| layouts (`make gds`, five cells) | 0.25 |
| LEF | 0.02 |
| extraction (`signoff extract`, the library's cells and the four kit cells) | 0.07 |
| characterisation (five cells at three corners over one pool of 2 workers, 15 static runs, 39 timing runs and the latch's 51 constraint steps of 6 runs) | 5.70 |
| Liberty, Verilog and CDL | 0.03 |
| path bench (`make paths`, 3 corners, one ngspice run of 24 paths a corner) | 1.47 |
| divider bench (`make divider`, 6 searches of 7 runs and one move in each MCML search, over one pool of 2 workers) | 2.45 |
| routed block (ORFS on 2 cores, 7 MCML and 7 kit cells) | 1.25 |
| unit tests (`pytest`, 618 tests, with the kit's LVS on three cells and the energy decks) | 4.82 |
| own net check on the linked and the routed block | 0.02 |
| `signoff run`, with the spec benches at three corners, the routed block's DRC and LVS, and 6 planted faults | 7.25 |
| datasheets (`python3 -m ensteer.sheets`, five cells and their kit cells at three corners over one pool of 2 workers) | 2.86 |
| whole `.ci/run` (`make test` 26.17 of it) | 26.20 |

The own DRC decks are not built yet, and the studies run outside CI.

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

The path bench (`make paths`, `ensteer/paths.py`) times three chains of library cells in
`benches/paths/` with OpenSTA and the committed Liberty, and with ngspice on the extracted cells
and the fixture (Ensteer architecture, section 7). Signoff runs the same deck as the bench
`paths`, and its row `path_error` holds every path's error within -10 to +10 % at every corner.
[doc/path-study.md](doc/path-study.md) describes the chains and the characterisation levers.

The table below gives the path bench's errors with the committed Liberty, OpenSTA against
ngspice (`make paths`, run of 2026-12-20).

| chain | typ_1p20V_25C | slow_1p08V_125C | slow_rbcs_1p08V_125C |
|---|---|---|---|
| `chain_buf` | +14.5 to +14.7 % | +17.6 to +20.7 % | +13.0 to +13.9 % |
| `chain_and` | +8.0 to +9.8 % | +11.0 to +15.0 % | +6.0 to +8.2 % |
| `chain_crossed` | +13.5 to +15.7 % | +16.8 to +23.3 % | +11.5 to +13.3 % |
| paths outside 10 % | 16 of 24 | 24 of 24 | 16 of 24 |

OpenSTA is slow on every path, and the paths that miss the row stand on `signoff/pending`.
Most of the error comes from the inputs' charge. An input takes about two thirds of its charge
before its own threshold, while the Liberty carries the whole charge over the swing, the figure
that `arcs` holds within a factor of 1.35 (doc/path-study.md, sections 5 and 6).

## Layout of the repository

The table below gives what each folder holds.

| folder | holds |
|---|---|
| `layout/` | KLayout Ruby, with `template.rb`, `devices.rb` (PCells in shared-diffusion strips, folded rppd), `parts.rb` (pieces every cell draws alike), `mcml_buf.rb` (the buffer, and with its inverter the CMOS-to-MCML converter), `mcml_ugate.rb` (the universal gate, with a wiring for each use), `mcml_dlat.rb` (the D-latch's wiring), `mcml_m2c.rb` (the MCML-to-CMOS converter), `gen.rb` (entry), `sizes.csv`, `probes/` |
| `cells/CELL/` | the schematic `CELL.spice` (written from the circuit, never extracted) and the Verilog function model |
| `ensteer/` | Python drivers `lef.py`, `characterise.py` (with `measure.py` and `cells.py`), `liberty.py`, `verilog.py`, `cdl.py`, `sheets/` (every datasheet, one section function shared by every kind of cell), `bench.py` (the helpers every bench and datasheet shares), `gate_bench.py` (the gates' datasheet benches), `ngspice.py` (runs a deck, reads `name = number`), `swing_ratio.py` (the swing-ratio command bench), `setup_pushout.py` (the latch's setup pushout command bench), `netcheck.py` (the own net check), `paths.py` (the path bench), `latch.py` (the D-latch's arcs, setup and hold), `divider.py` (the divide-by-two bench), `latch_bench.py` and `converter_bench.py` (the latch's and the converters' datasheet benches) |
| `benches/` | `refbias.spice` (fixture), `levels.spice`, the spec decks `dc.sp`, `gain.sp`, `dc_and2.sp`, `gain_and2.sp`, `dc_dlat.sp`, `gain_dlat.sp`, `dc_c2m.sp`, `dc_m2c.sp` and `duty_m2c.sp`, `divider/` with the two divide-by-two decks, `paths/` with the path bench's chain netlists and its generated deck `chains.sp`, and `review/` with the DC probes of the second review's cases ([doc/design_review.rst](doc/design_review.rst)) |
| `study/swing/` | the swing study's decks, `extracted.sh` for drawn variants and `runs/` with their printed lines ([doc/swing-study.md](doc/swing-study.md)) |
| `study/converters/` | the converters' first schematic decks, `c2m_first.sp` and the M2C's sizing decks `m2c_sizing_tt.sp` and `m2c_sizing_ss.sp` with their shared body |
| `study/paths/` | `levers.py`, the path bench under each characterisation lever, and `runs/` with its printed lines ([doc/path-study.md](doc/path-study.md)) |
| `signoff/` | `ensteer.toml`, the locked `ensteer.limits.toml`, `pending` |
| `lef/`, `lib/`, `verilog/`, `cdl/` | committed views, generated by `ensteer/lef.py`, `liberty.py`, `verilog.py`, `cdl.py` (`make views`, each says so in its header), held to the built ones by `[[rebuilt]]`. The kit's own LVS deck matches each cell's layout to the CDL (`tests/test_kit_lvs.py`) |
| `doc/` | [review table](doc/design_review.rst) of the design review's findings, [template](doc/template.md), [specification](doc/specification.md), [cells and benches](doc/cells.md), [swing study](doc/swing-study.md), [path study](doc/path-study.md), `datasheets/` (generated by `python3 -m ensteer.sheets`) |
| `block/` | the routed block, with its structural netlist, ORFS configuration, the cluster placement hook and the link-only script for the faults |
| `tests/` | pytest, with `tests/cases/` for inputs the tests build, `tests/fixtures/` for files taken from a tool's run (an OpenSTA report) and `tests/faults/` for planted-fault patches |
