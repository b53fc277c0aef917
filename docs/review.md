# Review table

One row for each finding of the design review of the plan ("Design review of the plan
(architecture.md)", findings DR-1 to DR-14): the test or run that covers it, or the step of the
plan (Ensteer architecture, section 11) that will, and its status. The cases of the second
review are in [doc/design_review.rst](../doc/design_review.rst).

| # | finding | covered by | status |
|---|---|---|---|
| DR-1 | source followers on the lower pair starve the tail at ss | swing study with an unshifted two-level AND2 schematic at ss (step 2) | open: `plan:study:swing` |
| DR-2 | unbounded ideal amplifier in the bias fixture | bounded one-pole fixture, VBP bench and its spec row, a case at the bound that must fail (step 2) | open: `plan:bench:refbias`, `plan:spec:mcml_buf_1/vbp_range` |
| DR-3 | bias nets buffered by the flow, or broken at fillers | routed block with bias nets dont_touch and the own bias-net check with a planted buffer (step 4); the second review's case 1 widens it to every MCML-level net | open: `plan:block:routed`, `plan:check:bias_nets`, `plan:review:mcml_nets_buffered` |
| DR-4 | a symmetry axis taken from the drawing hides a moved branch | symmetry deck with axes from a per-cell table in `tests/cases` (step 11). The template already fixes each pair's axis: the cell's centre line, midway between the pair's two pin tracks (README, Template) | open: `plan:check:symmetry_deck` |
| DR-5 | one VBN gives one-level and two-level tails different currents | tail-match spec row per cell (step 2). The second review's probe saw the buffer's tail at 82.67 uA against a 100 uA mirror at ss (`benches/review/case3_levels.sp`, run of 2026-12-19) | open: `plan:spec:mcml_buf_1/tail_match` |
| DR-6 | the fixture's current counted as the cell's leakage | fixture on its own supply node and a hand calculation of leakage (step 2) | open: `plan:bench:refbias` |
| DR-7 | swing ratio cannot be measured by a plain deck | command bench that finds the loads in `$SIGNOFF_NETLIST` by connection (step 2) | open: `plan:spec:mcml_buf_1/swing_ratio` |
| DR-8 | `signoff extract` empties the folder of `signoff run`'s report | `make extract`: one `signoff extract signoff/ensteer.toml -j N --out build/extract --to build/extracted` for all cells, and `signoff run` after it in `make test` (run of 2026-12-19: report in `build/signoff/ensteer` after extraction) | met |
| DR-9 | cross-checks that cannot tell a factor of 2 | datasheet cross-checks of section 7 (step 3) | open: `plan:datasheet:mcml_buf_1` |
| DR-10 | the latch's characterisation spends the CI budget | run-count budget and the latch's line in the CI table before it lands (steps 3 and 6) | open: `plan:view:liberty`, `plan:cell:mcml_dlat_1` |
| DR-11 | planted faults rebuilt with `make` re-characterise every copy | `make gds CELL=x` redraws one layout and nothing downstream (Makefile); faults arrive with their parts (step 2 on) | target in place; no fault yet (`plan:fault:*`) |
| DR-12 | the CI budget leaves out steps | README's CI table, each step measured under `taskset -c 0,1` (run of 2026-12-19), steps not built listed as such | met for the steps built; open for the rest |
| DR-13 | the first step held about eight hours of work | steps 1 to 3 are separate issues; this one holds step 1 only | met |
| DR-14 | a 50 Ohm termination cannot develop a library swing | terminations stating their driver current (step 8); the second review's case 2 adds a load-less driver for terminated on-chip lines | open: `plan:cell:mcml_term`, `plan:review:termination_halves_swing` |
