# Ensteer template for the MCML row cells

This document gives the template of the Ensteer MCML row cells (requirement 1) and the design
rule or run behind each of its values. `layout/template.rb` draws it, and the README's template
table gives the same values in short. All values are in um. The first revision of the plan
gave start values for the bias tracks, and where a drawn value differs from its start the
section below names the rule and the run that moved it. Revision 3 of the plan (Ensteer
architecture, section 3) leaves the values to this template. Design rules are named as the kit's KLayout DRC deck
names them.

## 1. The row

Every MCML row cell sits on the kit's own site, so that it abuts `sg13g2_stdcell` cells and other
MCML cells in R0 and MY. The table below gives the values that the template takes from the kit's
cells.

| item | value | rule |
|---|---|---|
| site | `CoreSite`, 0.48 x 3.78 | the kit's site |
| height | 3.78, one row | the kit's row |
| VSS, VDD | Metal1, 0.44 wide, centred on y = 0 and y = 3.78, full width | as the kit's cells |
| pSD | y 2.24 to 3.60, 0.065 past each side, and -0.18 to 0.18 over the VSS tap | as the kit's cells, continuous across abutment and 0.03 below the ntap |
| boundary | prBoundary (189/4) at (0, 0, W, 3.78) | |
| labels | every port on its metal's pin purpose (8/2, 10/2) with a label on 8/25 or 10/25, in the top cell | |
| devices | the kit's SG13_dev `nmos`, `pmos` and `rppd` PCells with numeric parameters in metres, transistors sharing one diffusion with their neighbours, flattened into one cell, sizes from `layout/sizes.csv` | |

A cell's width is a whole number of sites, split evenly about the cell's axis so that pin tracks
mirror onto pin tracks. The generator adds one more site where the axis's parity would bring the
input and output contact pads within M1.b of each other, and it checks both pads before it draws.

## 2. The bias tracks

VBN and VBP run on full-width Metal2 tracks, 0.20 wide, so that abutting MCML cells join their
bias nets without routing. The table below gives each track against the plan's start.

| track | plan start (centre) | drawn | rule that sets it |
|---|---|---|---|
| VBN | 0.84 | y 0.41 to 0.61, centre 0.51 | the track lands on the tail-gate contacts under the NMOS row, and the row starts at 0.78 so that the Metal1 strap joining the tail drains keeps 0.22 from VSS (M1.e, a rail wider than 0.3 over more than 1 um) |
| VBP | 2.94 | y 2.38 to 2.58, centre 2.48 | the track lands on the load-gate contacts under the PMOS row, whose top pSD.i holds at 3.30 (0.30 of pSD over a PFET gate, with the pSD ending 0.03 below the ntap) |

The first drawing of 2026-12-19 failed M1.e at (2.68, 0.31) and pSD.i at (1.365, 3.49) in its
`signoff run --only drc`, and the rows and the tracks took the places above.

The two tracks lie 1.97 apart, and neither lies on the 0.42 Metal2 y-grid of the flow's routing
tracks. The routed block (Ensteer architecture, section 6) proves that the router reaches the
bias pins off that grid, and its `routed` check passes in the signoff run named in the README.

## 3. The bias pins in the LEF

`ensteer/lef.py` gives each bias track as a pin 0.96 long at the cell's middle and the rest of
the track as OBS either side, so that the router takes each cell's rail its own route. The table
below gives the three pin forms that were run in the routed block and what each run showed.

| LEF pin form | what the run showed | run |
|---|---|---|
| the whole track as one pin | detailed routing's pin access tries every track along the pin. With the latch in the block global route took 10.0 min and detailed route as long again, and one `mcml_buf_1` alone took 23.5 s of pin access | routed block, 2026-12-20, and OpenROAD `pin_access` on one thread, 2026-12-20 |
| a pin at each end of the track | one `mcml_buf_1` took 2.3 s of pin access. The router bridged each abutment with a wire of its own, and with the converters in the block it failed to close VBN between a buffer and the latch (DRT-0206) | OpenROAD `pin_access` on one thread and the routed block, 2026-12-20 |
| one pin 0.96 long at the cell's middle | the block routes, and pin access takes 16 s | routed block, 2026-12-20 |

## 4. Signal pins and pin pairs

Signal pins are vertical Metal2, 0.20 wide, from y 0.82 to 2.17, on the tracks x = 0.24 + 0.48 k.
They keep 0.21 (M2.b) from each bias track. Two-level cells join their inner nodes s and sn on
two Metal2 straps inside the row, at y 0.85 to 1.05 and 1.26 to 1.46, so their pins stand above
the straps, from y 1.67 to 2.17, and are 0.30 wide. At that length the width keeps the Metal2
minimum area M2.d (0.144 um2). The first drawing of `mcml_and2_1` had these short pins 0.20 wide
and failed M2.d (`signoff run --only drc`, 2026-12-19).

Each differential pair of pins is mirror-symmetric about the cell's axis. The table below gives
the pairs' offsets from the axis in the first two cells drawn.

| cell | pair | offsets from the axis |
|---|---|---|
| `mcml_buf_1` | Y_N / Y | -0.48 / +0.48 |
| `mcml_buf_1` | A / A_N | -4.32 / +4.32 |
| `mcml_and2_1` | A / A_N | -14.88 / +14.88 |
| `mcml_and2_1` | Y_N / Y | -10.08 / +10.08 |
| `mcml_and2_1` | B / B_N | -4.32 / +4.32 |

The plan put a pair on neighbouring tracks. The input contact sits over the shared tail and pair
diffusion beside the pair's outer gate, and on neighbouring tracks it would need a gate bar over
the tail finger. In this row that bar has no room for Gat.b (0.18) against the tail finger's
0.18 end cap, so the pair's two pins stand either side of the axis instead.

## 5. Device rows and wells

The bias tracks, their contacts and pSD.i set the device rows. NMOS Activ starts at y 0.78 with
fingers up to 0.96 wide, and PMOS Activ runs down from y 3.30 with fingers up to 0.58 wide. The
table below gives the well and the keep-out that follow from the rows.

| item | value | rule |
|---|---|---|
| NWell | y 2.24 to 4.17, 0.24 past each side | the NMOS row's top (up to 1.74) needs 0.31 to the well (NW.d), and the PMOS row's bottom (from 2.72) needs 0.31 inside it (NW.c). The kit's cells start their well at 1.75 |
| NWell over a resistor column | only the strip from y 3.39 up, 0.24 below the ntap's Activ | the kit's LVS deck ties an rppd's body to every well under it, so each rppd lies wholly over the substrate |
| NMOS keep-out | NMOS Activ stays 0.55 from the cell's sides | a kit neighbour's NWell reaches 0.24 into the cell from y = 1.75, and NW.d asks 0.31 more |

With the NWell band across the resistor columns, the first run of the kit's `run_lvs.py` on the
buffer (2026-12-20) joined VDD to VSS through the resistors' bodies. The well over each column was
then cut back to the strip above.

## 6. Resistor columns

Each rppd load stands folded in a column at one end of the cell. The rppd is 0.5 wide with its
legs at a 0.68 pitch, and both heads sit at the top with their poly edge at y 2.93, which puts the
pSD 0.03 below the ntap. The outer head goes up to VDD on Metal1, and the inner one runs over
Metal2 at y 3.22 to the outermost PMOS drain. In `mcml_buf_1` the columns hold the NMOS row 5.1
from the cell's sides. The table below gives the clearances of the column's marker layers.

| clearance | value | rule |
|---|---|---|
| to the NMOS row | 0.20 | Sal.d and Sal.e |
| to the cell's side | 0.61 | EXTB.c (0.31) against a kit neighbour's pSD, which reaches up to 0.30 past its boundary (`sg13g2_ebufn_2`) |
| leg length | at most 1.28 | pSD.b and EXTB.c against the VSS tap's pSD |

The clearances come from the drawings of 2026-12-19, each checked with `signoff run --only
drc,abutment`. The first drawing kept the column 0.30 from the cell's side and failed `routed`
DRC on EXTB.c beside a kit cell. Legs longer than 1.28 bring the marker layers within 0.31 of the
VSS tap's implant, as the first drawing of 2026-12-19 showed in `signoff run --only drc`. The
swing study, section 14, gives the legs that were drawn and their rows.

## 7. Taps

Every cell taps itself, with a ptap under VSS and an ntap under VDD. The taps are drawn as the
kit's cells draw them, a full-width Activ 0.30 high with 0.16 contacts at x = 0.16 + 0.48 k, so
that contacts of abutting cells keep their spacing at any width. The kit's ptap1 and ntap1 PCells
centre their contacts instead, so their end margin varies with the cell's width. The probe
`layout/probes/pcell_taps.rb` (run of 2026-12-19) abutted two 3.36-wide cells with PCell taps and
put contacts 0.14 apart (2 x Cnt.b in the kit's `run_drc.py`), while two 1.92-wide cells were
clean.

## 8. Clusters in a block

The bias tracks continue only across MCML cells that abut. Kit cells and the flow's fillers carry
no Metal2 on those tracks and break them. In a block the MCML cells therefore stand in abutting
clusters, each cell in its row's orientation. Each cell's VBN and VBP pin is joined to the block's
bias nets by routing, beside the abutting tracks, until `mcml_biastap_1` joins them at the
cluster's ends.

Every net on an MCML pin is dont_touch and the block's ports are not buffered, so that no CMOS
cell lands on an MCML net. The MCML instances themselves are not dont_touch, because the flow's
`global_connect` skips such instances and leaves their supplies open.

The routed block of the runs of 2026-12-20 holds the C2M, three buffers, the AND2, the latch and
the M2C abutting in an MX row, with a kit buffer and a kit latch abutting each converter, and its
`routed` DRC and LVS are clean. The first runs of that day placed the cluster in R0 in an MX row,
which failed NW.c and NW.d and crossed the rails in LVS, and marked the instances dont_touch,
which left their supplies open in LVS.
