# Review table

One row for each finding of the design review of the plan ("Design review of the plan
(architecture.md)", findings DR-1 to DR-14): the test or run that covers it, or the step of the
plan (Ensteer architecture, section 11) that will, and its status. The cases of the second
review are in [doc/design_review.rst](../doc/design_review.rst).

| # | finding | covered by | status |
|---|---|---|---|
| DR-1 | source followers on the lower pair starve the tail at ss | swing study, section 4: an unshifted two-level AND2 schematic at ss ([swing-study.md](swing-study.md)); the fixture's replica is that two-level stack, unshifted | met for the study (tail keeps 0.31 V at ss, current within 1 % of the replica's); the same schematic misses the weakest-level closure, open with the drawn AND2 (plan step 5) |
| DR-2 | unbounded ideal amplifier in the bias fixture | `benches/refbias.spice`: amplifier bounded to 0.1 to 0.9 V (tanh) with one pole; spec row `vbp` 0.15 to 0.85 V at both corners (0.407 / 0.269 V, run of 2026-12-19); `tests/test_bias.py::test_amplifier_at_its_bound_fails_the_vbp_row` drives it to each bound and the row rejects it | met |
| DR-3 | bias nets buffered by the flow, or broken at fillers | routed block (`block/`): VBN and VBP are routed nets, every MCML net dont_touch, `DONT_BUFFER_PORTS = 1`, the MCML cells in one abutting cluster; `ensteer/netcheck.py` on the final database fails unless each bias net reaches only MCML bias pins and its port, and each MCML-level net only MCML signal pins and ports (second review, case 1); faults `cmos_buffer_on_vbn` and `cmos_buffer_on_mcml_net` caught (signoff run of 2026-12-19, `routed` and `faults` pass) | met |
| DR-4 | a symmetry axis taken from the drawing hides a moved branch | symmetry deck with axes from a per-cell table in `tests/cases` (step 11). The template already fixes each pair's axis: the cell's centre line, midway between the pair's two pin tracks (README, Template) | open: `plan:check:symmetry_deck` |
| DR-5 | one VBN gives one-level and two-level tails different currents | the replica is the deepest (two-level) stack; the buffer's tail is lengthened to 0.53 um (swing study, section 5); spec row `tail_match` 0.95 to 1.05 at both corners (0.986 / 1.022, run of 2026-12-19) | met for the buffer; each new cell gets its row |
| DR-6 | the fixture's current counted as the cell's leakage | the fixture runs from `vddb`, a copy of VDD (`evddb vddb 0 VDD 0 1`); `tests/test_bias.py::test_static_power_is_vdd_times_tail_current` holds the cell's static power within 10 % of 1.2 V x 100 uA, and `test_fixture_on_the_cells_supply_is_seen` shows the mistake at over twice that | met; Liberty leakage is compared when characterisation lands |
| DR-7 | swing ratio cannot be measured by a plain deck | `ensteer/swing_ratio.py`, a `command` bench that finds the loads in `$SIGNOFF_NETLIST` by connection; `tests/test_swing_ratio.py` covers garbled netlists, swapped branches and a hand-calculated 0.9 | met |
| DR-8 | `signoff extract` empties the folder of `signoff run`'s report | `make extract`: one `signoff extract signoff/ensteer.toml -j N --out build/extract --to build/extracted` for all cells, and `signoff run` after it in `make test` (run of 2026-12-19: report in `build/signoff/ensteer` after extraction) | met |
| DR-9 | cross-checks that cannot tell a factor of 2 | `ensteer/datasheet.py`: toggle rate (the input square wave's frequency in Hz) against f = 1 / (4 tau atanh 0.9) with tau from the cell's own Liberty slews, 30 %; swing against one lone load at the fixture's VBP carrying the mirror's current, 20 %; energy per bit against VDD x I / bit rate, 5 %; tail current against the mirror ratio x 100 uA, 5 % ([datasheet](datasheets/mcml_buf_1.md), run of 2026-12-19: all four agree at tt) | met |
| DR-10 | the latch's characterisation spends the CI budget | `ensteer/characterise.py` is budgeted by run count and prints it: per cell and corner one static run and one run per input slew (5), 50 transients of the 5 x 5 grid; workers = cores, one thread a run. The latch's count and minutes go in the CI table before it lands (plan step 6) | met for the buffer; the latch's line comes with it |
| DR-11 | planted faults rebuilt with `make` re-characterise every copy | both faults of the buffer build with `make gds CELL=mcml_buf_1` and name one item (`spec:swing`, `lvs:mcml_buf_1`); `signoff run`'s faults check, run of 2026-12-19: both caught in 6 s | met |
| DR-12 | the CI budget leaves out steps | README's CI table, each step measured under `taskset -c 0,1` on a clean clone (run of 2026-12-19), with characterisation and the datasheet benches; steps not built are listed as such | met for the steps built; open for the rest |
| DR-13 | the first step held about eight hours of work | steps 1 to 3 are separate issues; this one holds step 1 only | met |
| DR-14 | a 50 Ohm termination cannot develop a library swing | terminations stating their driver current (step 8); the second review's case 2 adds a load-less driver for terminated on-chip lines | open: `plan:cell:mcml_term`, `plan:review:termination_halves_swing` |
