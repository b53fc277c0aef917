===================
Design review table
===================

This table covers every finding of the reviews of the plan. It holds the fourteen findings
DR-1 to DR-14 of the first design review, the three cases of the second review, the four
findings R2-1 to R2-4 of the review of revision 2 of the plan, and the seven findings R3-1 to
R3-7 of the third review, held on revision 3 of the plan after the five central cells. The
probes behind DR-1 to DR-14, R2-1 to R2-4 and R3-1 to R3-7 were run outside the repository and
are not kept here. R3-1 to R3-7 wait for steps 10 and 11, the re-size of the central cells and
the bias cell, and none of them is met yet. F-1 and F-2 are faults found later in the
characteriser and in a bench.
The DC probes of the second review's three cases are plain ngspice decks in ``benches/review``.
Severity was assigned by the consequence that the finding's own failing case shows. A finding is
high when its case shows a cell or block that stops working, a level, swing or gain more than a
tenth short of its limit, or a check that passes the fault it exists to catch. It is medium when
its case shows a figure that is wrong, lost or at most a tenth short of its limit, a check that
fails on a sound design, or a budget overrun. It is low when its case shows only a loss of margin
inside the limits or of working time. Steps are those of Ensteer architecture, section 11.

The table below gives each finding with its failing case, severity, fix, cover and status.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 23 24 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - DR-1
     - At ss, 1.08 V and 125 C an AND2 whose B input is shifted by an NMOS source follower
       leaves its tail 13 to 180 mV and swings 31 to 273 mV against 300 mV.
     - high
     - Lower pairs take the common levels without followers and work as current switches
       (Ensteer architecture, section 2.2).
     - The swing study runs an unshifted two-level AND2 schematic at ss (doc/swing-study.md,
       section 4, run of 2026-12-19). The fixture's replica is that two-level stack, unshifted.
     - Met. The drawn ``mcml_and2_1`` closes its levels unshifted in all four input states at
       all three corners, with 34.7 mV to spare at worst (doc/swing-study.md, section 15, signoff
       run of 2026-12-19).
   * - DR-2
     - With an unbounded ideal amplifier in the fixture, a replica load of 1.3 um puts VBP at
       -23 mV at ss, so every slow-corner check passes on a bias below VSS.
     - high
     - The fixture's amplifier output is bounded to 0.1 to 0.9 V with one pole, and a binding
       row holds VBP inside that range with margin (Ensteer architecture, section 2.3).
     - ``benches/refbias.spice`` bounds the amplifier with a tanh. The row ``vbp`` (0.15 to
       0.85 V) holds at all three corners in the signoff run of 2026-12-19 (make test).
       ``tests/test_bias.py::test_amplifier_at_its_bound_fails_the_vbp_row`` drives the
       amplifier to each bound and the row rejects it. The swing study also runs the replica's
       rppd 5 % below the cells' (doc/swing-study.md, run of 2026-12-19).
     - Met.
   * - DR-3
     - With the flow's defaults a CMOS buffer lands on VBN and the block passes signoff, and
       bias nets routed as special nets open at every kit filler, decap and cell without
       Metal2.
     - high
     - VBN and VBP are routed nets, dont_touch, with port buffering off and no repair, and the
       MCML cells stand in abutting clusters (Ensteer architecture, section 6).
     - The routed block (``block/``) sets ``DONT_BUFFER_PORTS = 1`` and places the MCML cells
       in one abutting cluster. ``ensteer/netcheck.py`` on the final database fails unless each
       bias net reaches only MCML bias pins and its port and each MCML-level net only MCML
       signal pins and ports. The faults ``cmos_buffer_on_vbn`` and ``cmos_buffer_on_mcml_net``
       are caught and the checks ``routed`` and ``faults`` pass in the signoff run of
       2026-12-19.
     - Met.
   * - DR-4
     - An axis taken as the midpoint of the drawn branches moves by d/2 when one branch moves by
       d = 5 nm, so the planted case that must fail passes.
     - high
     - Axis and window come from a per-cell table in ``tests/cases`` derived from the template,
       never from shapes, with planted x-move, y-move and axis-only cases (Ensteer
       architecture, section 8).
     - The symmetry deck of step 12. The template already fixes each pair's axis on the cell's
       centre line, midway between the pair's two pin tracks (README, Template).
     - Open under ``plan:check:symmetry_deck``.
   * - DR-5
     - One VBN on a 100 uA mirror gives a one-level tail 107.9 uA and a two-level tail 92.9 uA
       at tt, so two-level cells swing 258 mV against 300 mV.
     - high
     - The replica is the deepest stack, and its lower switch is the two-level cells' lower
       pair. The replica's and two-level cells' tails are 0.50 um long and the buffer's 0.52 um,
       which puts it within 1.4 % of the replica (Ensteer architecture, section 2.3;
       doc/swing-study.md, section 10).
     - The row ``tail_match`` (0.95 to 1.05) holds each cell within 5 % of the replica at all
       three corners, and the row ``tail_current`` (90 to 110 uA) holds its current, in the
       signoff run of 2026-12-19 (make test).
     - Met for mcml_buf_1. Each new cell gets its rows.
   * - DR-6
     - A fixture on the cell's VDD puts the replica's 100 uA on the supply that ``arcs`` reads,
       so the Liberty leakage of a ``_1`` cell is off by a factor of 2 to 3.
     - medium
     - The fixture, and later ``mcml_bias``, runs from its own supply node ``vddb``, a
       voltage-controlled copy of VDD (Ensteer architecture, section 2.3).
     - ``tests/test_bias.py::test_static_power_is_vdd_times_tail_current`` holds the cell's
       static power within 10 % of 1.2 V x 100 uA, and
       ``test_fixture_on_the_cells_supply_is_seen`` shows the mistake at over 1.8 times that,
       the replica's 100 uA added to the cell's.
     - Met for the static power that the Liberty leakage is made from. No test compares the
       Liberty file itself with VDD x tail current yet.
   * - DR-7
     - No port carries the ON-branch current and ``signoff extract`` numbers its devices X0 to
       Xn, so an ``@m`` probe errors under ``signoff run`` or reads another device after an
       edit.
     - medium
     - A command bench finds the load devices in ``$SIGNOFF_NETLIST`` by connection and probes
       their currents (Ensteer architecture, section 2.2).
     - ``ensteer/swing_ratio.py`` finds the PMOS and the rppd of each load by connection, on
       rc-extracted net pieces. ``tests/test_swing_ratio.py`` covers resistors in either
       orientation, a side without its resistor or its PMOS (which must fail), garbled lines
       and a hand-calculated ratio.
     - Met.
   * - DR-8
     - ``signoff extract`` empties its ``--out`` folder, so a later extract deletes the report
       of ``signoff run`` and per-cell extracts under ``make -j2`` empty each other's folder.
     - medium
     - One ``signoff extract -j N --out build/extract`` call serves all cells, and datasheets
       are written after ``signoff run`` from its report (Ensteer architecture, section 4).
     - ``make extract`` makes the one call ``signoff extract signoff/ensteer.toml -j N --out
       build/extract --to build/extracted``, and ``make test`` runs ``signoff run`` after it.
       The run of 2026-12-19 left its report in ``build/signoff/ensteer`` after extraction.
     - Met.
   * - DR-9
     - A toggle rate checked against a ring's 1/(2 N t_pd) passes a bench that reports twice the
       true rate at N = 3, and a swing checked against I_tail x R at the cell's own operating
       point is an identity.
     - high
     - The toggle rate is checked against f = 1/(4 tau atanh 0.9) with tau from the cell's
       Liberty slew within 30 %, and the swing against one lone load at the fixture's VBP
       carrying the replica's current within 20 % (Ensteer architecture, section 7).
     - The datasheets (``ensteer/sheets/``) run both, with energy per bit against VDD x I / bit
       rate and tail current against the tail's W/L over the replica's times 100 uA, each within
       5 %. All four agreed at tt in the datasheet of the run of 2026-12-19
       (doc/datasheets/mcml_buf_1.md).
     - Met.
   * - DR-10
     - Setup and hold on 5 x 5 grids, both edges, with 7 bisection steps take about 800
       transients a corner, 12 to 25 core-min against 3.
     - medium
     - Characterisation is budgeted by run count, with 3 x 3 constraint grids and bisection
       capped at 6 steps, and the latch's count and minutes enter the CI table before it lands
       (Ensteer architecture, section 10).
     - ``ensteer/characterise.py`` counts and prints its runs. Per cell and corner it makes one
       static run and one run per input slew (5), 50 transients of the 5 x 5 grid, with one
       thread a run.
     - Met for mcml_buf_1. The latch's line is open under ``plan:cell:mcml_dlat_1`` (step 7).
   * - DR-11
     - Built with ``make``, every fault copy redoes extraction, characterisation and ORFS (10
       to 60 min each), and a latch fault can make the characteriser exit non-zero, which counts
       as no catch.
     - medium
     - Each fault builds with ``make gds CELL=...`` only, names the cell's items in ``fails``,
       and the generator draws a faulty circuit without failing (Ensteer architecture,
       sections 9 and 10).
     - The faults ``load_gate_vss``, ``cut_tail_bias_tap`` and ``iref_half`` each name one
       item (``spec:swing``, ``lvs:mcml_buf_1`` and ``spec:tail_current``). The first two build
       with ``make gds CELL=mcml_buf_1``, ``iref_half`` halves the fixture's reference in a
       bench file and rebuilds nothing, and the block's two faults build with
       ``make block-link``. The faults check of the signoff run of 2026-12-19 covers them.
     - Met.
   * - DR-12
     - The CI budget had no line for install, the routed block, the datasheet benches or the
       strip's frequency search, which bring it to 60 to 100 min against 60.
     - medium
     - A CI table in the README lists every step with minutes measured under
       ``taskset -c 0,1``, and searches are capped by count (Ensteer architecture,
       section 10).
     - The README's CI table measures each step under ``taskset -c 0,1`` on a clean clone (run
       of 2026-12-19), with characterisation, the datasheet benches and the routed block. Steps
       not built are listed as such.
     - Met for the steps built. Open for the rest, which come with their parts.
   * - DR-13
     - The first step held about eight hours of work in one three-hour issue.
     - low
     - The first step was split into steps 1 to 3 (Ensteer architecture, section 11).
     - Steps 1 to 3 were separate issues.
     - Met.
   * - DR-14
     - A 50 Ohm termination carrying 100 uA develops 5 mV, and holding 300 mV would take 6 mA,
       which no library drive gives.
     - high
     - Each termination states the driver current it assumes, 50 Ohm per line for mA-level
       I/O drivers and R = Vswing / I for line ends driven by library cells (Ensteer
       architecture, section 2.7).
     - The terminations of step 9, each with its stated driver current, and the load-less line
       driver of case 2.
     - Open under ``plan:cell:mcml_term`` and ``plan:review:termination_halves_swing``.
   * - Case 1
     - A kit CMOS buffer that the flow puts on an MCML net gives 1.200 V for both MCML levels
       (``case1_cmos_reads_mcml.sp``, tt), so the net sticks at 1.
     - high
     - Every net on an MCML pin is dont_touch, kept out of clock-tree synthesis and not
       buffered (``block/place_mcml.tcl``, ``block/config.mk``), and no clock of the block
       reaches an MCML pin.
     - ``ensteer/netcheck.py`` on the final database fails when an MCML-level net reaches a
       pin that is not an MCML signal pin or a block port. The planted fault
       ``cmos_buffer_on_mcml_net`` is caught in the signoff run of 2026-12-19. The latch's MCML
       clock pairs come under the same check at step 7.
     - Met.
   * - Case 2
     - A 3 kOhm termination to VDD on each output of mcml_buf_1 leaves about 36 % of the open
       swing, 110.7 of 300.1 mV at tt and 105.1 of 300.0 mV at ss (``case2_termination.sp``,
       ``case2_termination_ss.sp``).
     - high
     - Terminated lines are driven by ``mcml_ldrv_*``, a buffer without loads whose
       termination is its only load, under a binding driver-plus-termination swing row
       (Ensteer architecture, section 2.7).
     - The driver-plus-termination swing row at every corner, which comes with the line driver
       and the terminations at step 9.
     - Not built. It stands on the pending list as
       ``plan:review:termination_halves_swing``.
   * - Case 3
     - A buffer fed from a first buffer's outputs at ss swings 295.2 mV against 300.0 mV at
       ideal inputs (``case3_levels.sp``), so benches driven at ideal levels overstate the next
       stage.
     - low
     - The benches and the cells' ``levels`` drive inputs at the weakest levels of the new
       level window (Ensteer architecture, section 2.2).
     - ``benches/levels.spice`` states the weakest levels, and the cell's ``levels`` in
       ``signoff/ensteer.toml`` and the ``dc``, ``gain`` and ``swing_ratio`` benches drive at
       exactly these in the signoff run of 2026-12-19 (make test).
     - Met for mcml_buf_1 and mcml_and2_1. The AND2's rows drive its four input states at the
       weakest levels (``benches/dc_and2.sp``, ``benches/gain_and2.sp``, its swing-ratio
       command bench) in the signoff run of 2026-12-19.
   * - R2-1
     - With rhigh as the load resistor both locked corners pass, but at ss the AND2 misses its
       0 level by 9.7 mV with a typical resistor and by 96 mV with the best-case resistor.
     - high
     - The loads use rppd only (plus or minus 10 %, +170 ppm/K, Ensteer architecture,
       section 2.2). mcml_buf_1 is redrawn with two folded rppd (w 0.5 um, 6 legs of 1.20 um,
       b = 5) in columns at the cell's ends, and the cell is 20.64 x 3.78 um.
     - The rows ``swing``, ``vbp`` and ``levels`` (logic) at slow_1p08V_125C and
       slow_rbcs_1p08V_125C in the signoff run of 2026-12-19 (make test).
     - Met.
   * - R2-2
     - At ss, 1.08 V and 125 C with the best-case resistor the gain is 1.96 against 2, and VBP
       reaches 0.886 V against the 0.85 V row when the replica's resistor is 3 % below the
       cells', at a corner that the locked set does not run.
     - medium
     - The project corner slow_rbcs_1p08V_125C (ss, 1.08 V, 125 C, resistor best case) carries
       every spec row, with a binding gain row of at least 2 V/V, and every row runs on the
       rc-extracted netlist (``parasitics = "rc"``).
     - The rows ``gain``, ``vbp`` and ``swing_ratio`` at that corner in the signoff run of
       2026-12-19 (make test), and the swing study's schematic section on the resistor share
       (doc/swing-study.md, sections 7 onward, run of 2026-12-19).
     - Met (gain row at every corner, signoff run of 2026-12-19).
   * - R2-3
     - A load-less line driver into a termination sized R = Vswing / I at tt swings 443 mV at tt
       but 367 mV at ss with the best-case resistor, its 0 level 17 mV short of the window.
     - medium
     - The driver's tail comes from a replica loop that holds I x R of a replica termination at
       the swing, and the driver-plus-termination row also holds at the resistor best-case
       corner (Ensteer architecture, section 2.7).
     - The driver-plus-termination swing row at all three corners, which comes with the line
       driver at step 9.
     - Not built. It stands on the pending list as ``plan:cell:mcml_ldrv`` and
       ``plan:review:termination_halves_swing``.
   * - R2-4
     - The kit's LVS deck on one rppd matches an R line but not the schematic's subcircuit
       call, so a CDL with M lines only fails the kit's LVS on cells with resistors.
     - medium
     - The CDL writer (``ensteer/cdl.py``) writes every MOS device as an M line and every rppd
       as an R line with the kit's model names, an rppd's l being the length the kit's deck
       measures on the folded PCell (Ensteer architecture, section 4). The first run of the
       kit's deck on the buffer also showed a second fault: a resistor body across the NWell
       edge made the deck join VDD to VSS, so each rppd now lies wholly over the substrate.
     - ``tests/test_kit_lvs.py`` runs the kit's ``run_lvs.py`` on each cell against
       ``build/cdl/ensteer_mcml.cdl`` and expects "netlists match", and refuses a CDL whose
       load resistor has two more bends; ``tests/test_cdl.py`` covers the writer. Runs of
       2026-12-20.
     - Met.
   * - R3-1
     - With the swing made as IREF x R it follows the rppd, which is 0.919 of its typical value
       at the best case and 1.122 at the worst case at 125 C. The buffer then swings 0.503 V at
       ss against at most 0.495 V, and 0.413 V at ss with the best-case resistor, where the
       AND2's worst 0 margin falls to 6.1 mV (-2.0 mV centred at 125 C). With IREF made as a
       band-gap voltage over an rppd the swing holds, but the tail carries 89.1 uA at ss against
       at least 90 uA.
     - medium
     - The bias cell takes two references. IREF is an absolute current for the tail, and VREF is
       a band-gap voltage that the cell turns into the drop VREF x R2 / R1 with two rppd of the
       loads' kind, so that the swing is a ratio of like resistors (Ensteer architecture,
       section 2.3).
     - Step 11, ``mcml_bias`` with its rows on the extracted cell at every corner (Ensteer
       architecture, section 2.3), not built yet.
     - Open under ``plan:cell:mcml_bias``.
   * - R3-2
     - A 5-finger pair on a replica with a 4-finger lower switch gives a gain of 2.149 at ss and
       2.143 at rbcs, but the buffer then draws 105.1 uA against the replica's 99.6 uA, a tail
       match of 1.056 against at most 1.05. With every tail matched to the replica within 1 %,
       a one-level pair gives 1.90 at ss with 4 fingers, 2.03 with 5 and 2.14 with 6.
     - medium
     - Five fingers is the least pair for one-level cells. The re-size reports every gain beside
       its tail match, and the input-capacitance target holds at the swing the bias delivers
       (Ensteer architecture, section 2.2.1).
     - Step 10, the re-size of the central cells for the targets of Ensteer architecture,
       section 2.2.1, not built yet. The rows ``gain`` and ``tail_match`` at every corner will
       hold each re-sized cell.
     - Open. The re-size stands on the pending list under the ``plan:target:`` keys.
   * - R3-3
     - At the weakest levels the converter's mirror copies only the OFF side's current, so
       ``mcml_m2c_1`` draws 70.8 and 88.1 uA at tt and 41.7 and 66.1 uA at ss in its two input
       states, with its output at 0.12 V and its tail drain at 0.10 V at ss. A mirror four times
       wider reaches only 44.9 and 80.4 uA at ss, so no mirror size meets the plan's 90 to
       110 uA row.
     - medium
     - The converter's supply current is held in each input state at the figure its topology
       gives, within 10 %, with the reason in its datasheet. A library buffer ahead of the mirror
       stage is allowed if its figures favour it (Ensteer architecture, section 2.6).
     - Step 10, the converter's tail current with the re-size, not built yet. Today no spec row
       binds the converter's current, and its datasheet's static bench of the run of 2026-12-20
       gives 71 to 88 uA at typ.
     - Open under ``plan:cell:mcml_m2c_1_current``.
   * - R3-4
     - VBN sits at 0.846 V at ss today and at 0.858 to 0.894 V with re-sized replicas on
       1.08 V. At 0.894 V the fixture's bounded amplifier has lost 97 % of its slope and the
       replica drifts to 99.5 uA, and a one-stage amplifier with a PMOS input pair cannot drive
       its output much above 0.7 V. No row bounds VBN.
     - medium
     - A binding row holds VBN between 0.15 and 0.85 V at every corner, and the tails are
       widened with the re-size. Tails of 3.84 / 0.50 um give 0.671 V at ss and 0.585 V at tt,
       with a buffer tail match of 1.045 (Ensteer architecture, sections 2.2.1 and 2.3).
     - Step 10, the re-size with its widened tails and the VBN row at every corner, not built
       yet.
     - Open under ``plan:row:vbn``.
   * - R3-5
     - A drawn bias cell in a bench adds 16 PSP devices, which took a one-buffer transient from
       3.9 to 10.3 s and a three-buffer chain from 12.3 to 22.0 s. The ngspice steps make up
       about 40 of the CI minutes.
     - medium
     - The cells' characterisation and specification benches keep the fixture. The drawn cell is
       held to the fixture's VBN and VBP within 5 mV with a cluster on it, and it runs in its own
       benches and in the strip (Ensteer architecture, section 2.3).
     - Step 11, ``mcml_bias`` with its row against the fixture, not built yet. Until then every
       bench runs on the fixture.
     - Open under ``plan:cell:mcml_bias``.
   * - R3-6
     - A VSS rise of 10 mV moves a tail by 3.3 % at ss and 4.6 % at tt, not the 8 to 10 % that
       the plan stated, and costs the AND2's worst 0 margin 18 mV, which binds before the
       current does. With the flow's Metal5 straps every 75.6 um the 0.25 Ohm/um rail drops
       about 2 mV.
     - low
     - The plan's figures are corrected, and a cluster is bounded by the far cell's level
       margin, gain and current, in one row and through taps (Ensteer architecture, sections 2.3
       and 6).
     - Step 11, where the step that draws the bias cell states the longest cluster for which
       the far cell keeps its rows on the block's extracted rails (Ensteer architecture,
       section 6), not built yet.
     - Open under ``plan:cell:mcml_bias``.
   * - R3-7
     - A reference device of 0.192 um gives a current ratio of 9.62 at tt and 10.15 at ss on the
       model, and about 12 mV of threshold spread gives 5 to 6 % sigma on the tail. An NMOS
       reference device cannot take a current that is sunk out of the cell.
     - medium
     - IREF, 50 uA at the start, is sourced into the cell and flows into a reference device made
       of whole tail fingers, and the datasheet states the systematic and the random error of the
       ratio (Ensteer architecture, section 2.3).
     - Step 11, ``mcml_bias`` and its datasheet, not built yet.
     - Open under ``plan:cell:mcml_bias``.
   * - F-1
     - The setup sat where the latch only just captured, and D to Q reached 4.2 times its arc
       (``signoff sim``, 2026-12-21).
     - high
     - A setup passes only when D to Q is at most 10 % over the held-open run.
     - ``dlat_setup_pushout``
     - Met.
   * - F-2
     - The converters' rate bench judged a settled last period, so rates stood up to 28 % high
       (datasheets of the CI runs of f260e1e and 57639cd).
     - medium
     - The input toggles until half a period before the run ends.
     - ``tests/test_converter_bench.py``
     - Met.

The probes in ``benches/review`` print their figures as ``name = number`` and run one ngspice
run at a time with ``benches/review/run.sh``. The figures of cases 1 to 3 above are from their
run of 2026-12-19 on the first drawing of mcml_buf_1, commit 0e8d852, at a 300 mV swing with
ideal bias. They were not rerun on the new operating point of Ensteer architecture, section 2.2.
