========================================================
Design review: cases from the second review of the plan
========================================================

The second review of the plan (issue 7) names three faults. Each was tested with a DC probe on
mcml_buf_1 or on a kit cell; the decks are in ``benches/review`` and ``benches/review/run.sh``
runs them all, one ngspice run at a time (ngspice-45, run of 2026-12-19). The MCML bias is
ideal in every deck: VBN from a ratio-1 diode mirror of the tail at 100 uA, VBP set by a 1 mV
``.dc`` sweep so that the unloaded buffer swings 300 mV with A = VDD, A_N = VDD - 0.3 V
(VBP = 404.4 mV at tt, 266.6 mV at ss).

None of the parts these cases concern is built yet: there is no routed block, no termination
or terminated-line driver, and no specification benches for levels, swing, gain or swing ratio.
The probes show whether each fault is real; each case stays on the project's pending list
until its part is built and its rule is in place there.

Case 1: kit CMOS buffers on MCML nets
=====================================

**Case.** Ensteer architecture, section 6, Routed block: the place-and-route flow may insert
kit CMOS buffers on an MCML net with fanout above 8, or build a clock tree from kit buffers
through an MCML clock pair. A CMOS buffer reads both MCML levels (VDD and VDD - 300 mV) as 1,
so the net sticks.

**Run.** ``case1_cmos_reads_mcml.sp``, tt, 1.2 V, 25 C, operating point of sg13g2_buf_1
(kit schematic) with its output unloaded.

========================  =======
Figure                    Value
========================  =======
buf_x_at_0v9 (A = 0.9 V)  1.200 V
buf_x_at_1v2 (A = 1.2 V)  1.200 V
========================  =======

**Verdict: holds.** The kit buffer gives a full 1 for both MCML levels.

**Status: fixed.** The routed block (``block/``) marks every net on an MCML pin dont_touch and
buffers no port (``block/place_mcml.tcl``, ``block/config.mk``); the block has no clock that
reaches an MCML pin. The project's net check (``ensteer/netcheck.py``) reads the final database
and fails when an MCML-level net reaches any pin that is not an MCML signal pin or a block
port; the planted fault ``cmos_buffer_on_mcml_net`` (a kit buffer on net p1) is caught by it in
every ``signoff run``. When the latch brings MCML clock pairs (plan step 6), the same check
covers them.

**Rule for the routed block.** Every net on an MCML-level pin is dont_touch and is excluded
from clock-tree synthesis and from buffering; the routed block's own database check fails
when such a net reaches a pin that is not an MCML pin.

Case 2: on-chip terminations
============================

**Case.** Ensteer architecture, section 2, Terminations: a line end terminated to VDD with
R = Vswing / I = 3 kOhm sits in parallel with the driver's own PMOS load, so the swing
falls, by the plan's estimate to half.

**Run.** ``case2_termination.sp`` (tt, 1.2 V, 25 C) and ``case2_termination_ss.sp``
(ss, 1.08 V, 125 C): one buffer open, one with an ideal 3 kOhm resistor from Y and from Y_N
to VDD, both at the same bias and inputs.

======  ===========  ===========  ===============
Corner  swing_open   swing_term   term / open
======  ===========  ===========  ===============
tt      300.1 mV     110.7 mV     36.9 %
ss      300.0 mV     105.1 mV     35.0 %
======  ===========  ===========  ===============

**Verdict: holds,** and the loss is larger than half: the PMOS load is in triode, and its
resistance at the small drop it sees once terminated is below its resistance at 300 mV, so the
swing falls to about 36 % of the open value at both corners.

**Status: not built yet.** The terminations are plan step 8; the case stands on the pending
list as ``plan:review:termination_halves_swing``.

**Rule for terminations.** Terminated on-chip lines get a driver variant without PMOS loads,
the termination being the load; a binding swing row covers driver plus termination at both
corners.

Case 3: benches driven at ideal input levels
============================================

**Case.** Ensteer architecture, section 5, Levels: benches drive inputs with exactly 300 mV
from VDD, while a real driver's output may sit anywhere in the swing window; with incomplete
steering (95.7 % in the plan's example) a driver gives less than its nominal swing, so a bench
at ideal levels overstates what the next stage does.

**Run.** ``case3_levels.sp``, ss, 1.08 V, 125 C. A probed copy of mcml_buf_1 (0 V sources in
series with each load drain and the tail drain) at ideal inputs, A = VDD, A_N = VDD - 0.3 V;
a second probed copy driven from the DC outputs of a first mcml_buf_1 at ideal inputs. The
swing ratio is the ON-side load current over the tail current.

===========================  =========================  ======================
Figure                       Ideal inputs               Chained inputs
===========================  =========================  ======================
Input 1 / 0 level            1.0800 V / 0.7800 V        1.0722 V / 0.7722 V
Input swing                  300.0 mV                   300.0 mV (in_swing_chained)
Swing ratio                  0.9529 (ratio_full)        0.9539 (ratio_chained)
Tail current                 82.67 uA                   82.10 uA
Output swing                 300.0 mV                   295.2 mV
===========================  =========================  ======================

**Verdict: holds in part.** Steering at a 300 mV input is incomplete at ss (4.7 % of the
tail stays on the OFF side, ratio 0.9529 against the plan's start limit of 0.95), and the
levels a buffer delivers are not the ideal ones: its 1 sits 7.8 mV below VDD. Fed those
levels, the next stage swings 295.2 mV instead of 300.0 mV (-1.6 %). In this one-level cell
the swing ratio itself does not fall (0.9539 against 0.9529); the loss comes from the lower
input common mode, which lowers the tail current, and from the load's triode curve. The case's
own claim, a two-level cell whose ratio falls below 0.95, is not tested: no two-level cell
exists yet. Nor is the loss at the weakest levels the output limits will accept: those limits
are not written yet and no deck was run there.

**Rule for the specification benches.** The levels, swing, gain and swing-ratio benches drive
their inputs at the weakest 0 and 1 that the output limits accept, not at VDD and
VDD - 300 mV.

**Status: fixed for mcml_buf_1.** ``benches/levels.spice`` states the weakest levels (0 at most
VDD - 0.30 V, 1 at least VDD - 0.03 V, chosen in "Swing study (plan step 2)", section 6); the
cell's ``levels`` in ``signoff/ensteer.toml`` and the ``dc``, ``gain`` and ``swing_ratio`` benches
drive their inputs at exactly these. The two-level claim stays open with the AND2 (plan step 5):
the swing study's unshifted AND2 schematic does not close these levels, which is on the pending
list under ``plan:cell:mcml_and2_1``.

The tail carries 82.67 uA at ss against the 100 uA mirror reference (tail_full above); that
gap belongs to the bias generator, which is not built.
