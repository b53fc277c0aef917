# -----------------------------------------------------------------------------
# gather.py: each kind's figures from earlier runs and its benches
# -----------------------------------------------------------------------------

import math
from pathlib import Path

from ensteer import bench, cells, measure, ngspice
from ensteer import characterise as ch
from ensteer import liberty as views
from ensteer import converter_bench as cb
from ensteer import gate_bench as gb
from ensteer import latch_bench as lb
from ensteer.sheets import SheetError, runs
from ensteer.sheets import liberty as lib
from ensteer.sheets.pool import Done
from ensteer.sheets.runs import within
from ensteer.sheets.text import ps

CHECK_CORNER = "typ_1p20V_25C"
PEAK_SHARE   = 0.30
# Tolerances of the cross-checks, each fixed before its first run
LATCH_DELAY_SHARE      = 0.10
LATCH_KIT_DELAY_SHARE  = 0.15
LATCH_CONSTRAINT_PS    = 5.0
LATCH_ENERGY_SHARE     = 0.05
DIVIDER_SHARE          = 0.30
CONVERTER_DELAY_SHARE  = 0.10
CONVERTER_KIT_SHARE    = 0.15
CONVERTER_ENERGY_SHARE = 0.15
RATE_SHARE             = 0.15
# Cross-checks that miss and stay in, each with its row on signoff/pending: shown as missed
# and printed, but not counted as a failed run. A listed check that agrees fails the run, so
# that its row comes off the list.
LISTED_MISSES = {("mcml_dlat_1", "divider rate"): "plan:check:divider_hand"}
LATCH_ROWS = ("swing", "level_margin", "gain", "swing_ratio", "hold_margin", "vbp",
              "tail_current", "tail_match", "setup_pushout")
GATE_ROWS  = ("swing", "tail_current", "vbp", "gain")
LATCH_KIT  = lb.KIT
KIT_FLOP   = "sg13g2_dfrbp_1"
CONVERTER_KITS = ("sg13g2_buf_1", "sg13g2_dlhq_1")
KIT_PINS   = {"sg13g2_buf_1": ("A", "X"), "sg13g2_dlhq_1": ("D", "Q")}


class Sheet:
    """What one datasheet says: the cell, its runs and its figures."""

    def __init__(self, **kw):
        self.__dict__.update(kw)


# Inputs every sheet shares

def signoff_inputs(work):
    """The signoff run, its spec values and the corners, read once for every sheet."""
    report, run = runs.report_run(runs.ROOT / runs.REPORT)
    spec = runs.spec_lists(runs.ROOT / runs.VALUES)
    return Sheet(report=report, run=run, spec=spec, corners=ngspice.corners(), work=Path(work))


def lib_of(cname):
    path = runs.ROOT / f"build/lib/ensteer_mcml_{cname}.lib"
    return lib.read_liberty(path), str(path.relative_to(runs.ROOT))


def kit_corner(cname, ctx):
    """The first corner of the same process, voltage and temperature. The kit cells carry no
    resistor, so their benches at the resistor corners are the runs of this one."""
    corner = ctx.corners[cname]
    return next(n for n, c in ctx.corners.items()
                if all(c[k] == corner[k] for k in ("process", "vdd", "temp")))


def kit_runs(ctx):
    """[(corner, the corner whose kit benches it takes)] where the two differ."""
    return [(cn, kit_corner(cn, ctx)) for cn in ctx.corners if kit_corner(cn, ctx) != cn]


def kit_lib_of(cname, ctx):
    path = lib.kit_liberty(cname, ctx.corners[cname], ctx.corners)
    return lib.read_liberty(path), path.name


def prepare(name, ctx, own, required, stop_on_arcs):
    """The cell's rows must stand and pass in the signoff run, and its views be those the
    run read; returns its `arcs` items that failed."""
    missing = [b for b in required if b not in own]
    if missing:
        raise SheetError(f"{runs.VALUES}: no row "
                         + ", ".join(runs.SPEC_PREFIX.get(name, "") + b for b in missing))
    state = runs.spec_check(ctx.report, list(own.values()))
    if state != "pass":
        raise SheetError(f"{runs.REPORT}: the signoff run's spec check {state} for {name}'s "
                         "rows; no datasheet from it")
    failed = runs.arcs_items(ctx.report, name, runs.REPORT)
    if failed and stop_on_arcs:
        raise SheetError(f"{runs.REPORT}: `arcs` failed on {name}'s "
                         f"{', '.join(sorted(failed))}; no datasheet from its Liberty")
    root = runs.ROOT
    runs.check_inputs(ctx.report, runs.REPORT,
                      [root / f"build/lib/ensteer_mcml_{c}.lib" for c in ctx.corners]
                      + [root / f"build/lef/{name}.lef", root / f"cells/{name}/{name}.spice",
                         root / f"build/gds/{name}.gds"])
    return failed


def common(name, ctx, own):
    """The parts of a sheet every kind has."""
    root = runs.ROOT
    return dict(name=name, run=ctx.run, corners=list(ctx.corners), kit_runs=kit_runs(ctx),
                area=views.lef_area(root / f"build/lef/{name}.lef"),
                spec_table=runs.spec_table_of(ctx.report, ctx.spec, own, ctx.corners),
                gds=root / f"build/gds/{name}.gds", runs=f"{ctx.work}/{name}",
                failed_checks=runs.failed_checks(ctx.report))


# Combinational cells

def gate_cell(name, cname, corner):
    """The MCML gate on the benches, its DC levels from the characterisation."""
    desc = cells.cell(name)
    c = gb.Cell(name, corner, desc)
    state = runs.char_run(name, cname)["state_levels"]
    c.dc_levels = tuple(sorted(gb.arc_levels(desc, state, c.inp, c.out)))
    return c


def rate_estimate(text, cell, out, pin, src):
    """The one-pole rate of an arc's mean Liberty slew at the benches' point, in Hz, where a
    rate search starts."""
    slew = lib.mean([lib.lib_value(text, cell, out, pin, f"{e}_transition", lib.SLEW_NS,
                                   lib.LOAD_PF, src) for e in ("rise", "fall")])
    return one_pole(slew)[1]


def gate_toggle(pool, name, cname, corner, ctx):
    """The gate's toggle bench at one corner, which the buffer's sheet and the converters'
    rate check share."""
    c = gate_cell(name, cname, corner)
    text, src = lib_of(cname)
    estimate = rate_estimate(text, name, c.out, c.inp, src)
    return pool.run(("toggle", name, cname), gb.toggle_rate, c,
                    ctx.work / name / cname / "toggle", gb.TOGGLE_STEPS, gb.TOGGLE_BOUNDS, None,
                    estimate)


def kit_toggle(cell, work, estimate):
    cell.dc_levels = gb.dc_levels(cell, Path(work) / "kit_dc")
    return gb.toggle_rate(cell, Path(work) / "kit_toggle", estimate=estimate)


def gate_submit(pool, name, ctx):
    """Every bench of a gate's sheet, the kit cell's beside it, on the pool."""
    desc = cells.cell(name)
    kit = desc["kit_compare"]
    got = {}
    for cn, co in ctx.corners.items():
        work = ctx.work / name / cn
        c = gate_cell(name, cn, co)
        char = runs.char_run(name, cn)
        got[cn] = {"char": char,
                   "toggle": gate_toggle(pool, name, cn, co, ctx),
                   "prbs": pool.run(("prbs", name, cn), gb.prbs_run, c, work / "prbs"),
                   "slow": pool.run(("slow_ramp", name, cn), gb.slow_ramp, name, desc, co,
                                    char["state_levels"], work / "slow_ramp"),
                   "transfer": pool.run(("transfer", name, cn), gb.dc_transfer, c,
                                        work / "transfer"),
                   "bias": pool.run(("levels", name, cn), gb.mcml_levels, c, desc,
                                    work / "levels")}
        if cn == CHECK_CORNER:
            got[cn]["lone"] = pool.run(("lone", name), gb.lone_load, name, co, work / "lone")
        kcn = kit_corner(cn, ctx)
        kco, work = ctx.corners[kcn], ctx.work / name / kcn
        klib, src = kit_lib_of(kcn, ctx)
        trues = [t for t, _ in desc["pairs"]]
        out = gb.Cell(kit, kco, desc, trues[0]).out
        fn = lib.attr(lib.pin_block(klib, kit, out, src), "function")
        if not fn:
            raise SheetError(f"{src}: pin {kit}/{out} has no function")
        kc = gb.Cell(kit, kco, desc, trues[0], fn)
        got[cn]["kit"] = {
            "function": fn,
            "toggle": pool.run(("kit_toggle", name, kcn), kit_toggle, kc, work,
                               rate_estimate(klib, kit, kc.out, kc.inp, src)),
            "prbs": pool.run(("kit_prbs", name, kcn), gb.prbs_run, kc, work / "kit_prbs"),
            "delay": {t: pool.run(("kit_delay", name, kcn, t), gb.kit_delay,
                                  gb.Cell(kit, kco, desc, t, fn),
                                  work / f"kit_delay_{t.lower()}") for t in trues}}
    return got


def gate_liberty(name, desc, cname):
    """The gate's figures from its Liberty at one corner."""
    text, src = lib_of(cname)
    o = list(desc["outputs"])[0]
    first = desc["pairs"][0][0]
    delays = {}
    for t, _ in desc["pairs"]:
        when = views._when(desc, desc["side_states"][t])
        delays[t] = {e: lib.lib_at(text, name, o, t, f"cell_{e}", when, src)[0]
                     for e in ("rise", "fall")}
    when0 = views._when(desc, desc["side_states"][first])
    got = dict(delays=delays,
               sr=lib.lib_at(text, name, o, first, "rise_transition", when0, src)[0],
               sf=lib.lib_at(text, name, o, first, "fall_transition", when0, src)[0],
               caps={p: lib.pin_capacitance(text, name, p, src)
                     for p in [q for pair in desc["pairs"] for q in pair] + list(desc["bias"])},
               max_load={x: lib.attr(lib.pin_block(text, name, x, src), "max_capacitance")
                         for x in desc["outputs"]})
    rise, slew, load = lib.lib_corner_entry(text, name, o, first, "cell_rise", when0, src)
    fall, _, _ = lib.lib_corner_entry(text, name, o, first, "cell_fall", when0, src)
    got["slow"] = dict(lib_rise=rise * 1e-9, lib_fall=fall * 1e-9, lib_slew=slew, lib_load=load,
                       least=lib.lib_least_delay(text, name, src))
    return got


def gate_row(name, desc, cname, corner, spec, own, got):
    """The gate's row at one corner from its Liberty, characterisation, spec rows and benches."""
    row = dict(corner=cname, vdd=corner["vdd"], **gate_liberty(name, desc, cname))
    o = list(desc["outputs"])[0]
    first = desc["pairs"][0][0]
    state = got["char"]["state_levels"]
    bias, ibias = got["bias"].result()[1:]
    prbs = got["prbs"].result()
    x, vd, vy = got["transfer"].result()
    lv = gb.arc_levels(desc, state, first, o)
    single, diff = got["slow"].result()
    row["slow"].update(x0=gb.trip_offset(x, vy, lv, ch.OUTPUT_THRESHOLD_PCT)[0],
                       y_bal=bench.level_at(x, vy, 0.0),
                       mid=measure.share(min(lv), max(lv), ch.OUTPUT_THRESHOLD_PCT),
                       rise=single["rise"], fall=single["fall"], diff=diff)
    swing, tail, vbp, gain = (runs.spec_figure(spec, own, bare, cname, runs.VALUES)
                              for bare in GATE_ROWS)
    row.update(swing=swing, tail=[v * 1e-6 for v in tail], vbp=vbp, gain=gain)
    row.update(e_bit=prbs["e_bit"], f=got["toggle"].result()[0],
               f_hi=got["toggle"].result()[1], levels=gb.weakest_levels(desc, state),
               bias=bias, ibias=ibias, in_levels=bench.levels(corner["vdd"]), pp=prbs["pp"],
               peak=prbs["peak"], valley=prbs["valley"],
               mean_supply=prbs["e_bit"] * gb.BIT_RATE / corner["vdd"],
               wave=prbs["wave"] if cname == CHECK_CORNER else None, transfer=(x, vd))
    return row


def one_pole(slew_ns):
    """(tau, 1 / (4 tau atanh 0.9)) of one pole whose 20-80 % slew is slew_ns."""
    tau = slew_ns * 1e-9 / math.log(4)
    return tau, 1 / (4 * tau * math.atanh(0.9))


def gate_checks(name, row, got, corner):
    """The gate's cross-checks at CHECK_CORNER."""
    i_tail = lib.mean(row["tail"])
    sw = lib.mean(row["swing"])
    tau, f_model = one_pole((row["sr"] + row["sf"]) / 2)
    i_rep, drop = got["lone"].result()
    ratio = gb.mirror_ratio(name)
    i_mirror = ratio * gb.IREF
    e_bit, f_lo = row["e_bit"], row["f"]
    e_hand = corner["vdd"] * i_tail / gb.BIT_RATE
    return [
        ("swing", f"{sw:.3f} V",
         f"lone load at the fixture's VBP carrying the replica's {i_rep * 1e6:.1f} uA: "
         f"drop {drop:.3f} V", "20 %", within(sw, drop, 0.20)),
        ("tail current", f"{i_tail * 1e6:.1f} uA",
         f"tail W/L over the replica's, {ratio:.4f} x 100 uA = {i_mirror * 1e6:.1f} uA",
         "5 %", within(i_tail, i_mirror, 0.05)),
        ("energy per bit", f"{e_bit * 1e15:.1f} fJ",
         f"VDD x I / bit rate = {e_hand * 1e15:.1f} fJ", "5 %", within(e_bit, e_hand, 0.05)),
        ("max toggle rate", f"{f_lo / 1e9:.2f} GHz",
         f"1 / (4 tau atanh 0.9), tau = mean Liberty slew / ln 4 = {tau * 1e12:.1f} ps: "
         f"{f_model / 1e9:.2f} GHz", "30 %", within(f_lo, f_model, 0.30)),
    ]


def kit_energy_hand(klib, kit, kc, rises, vdd, src):
    """Liberty + C V^2 per bit of the PRBS: each rise draws its internal energy and C V^2
    from VDD, each fall its internal energy, and leakage runs through every bit."""
    kp_r, w_r = lib.lib_at(klib, kit, kc.out, kc.inp, "rise_power", None, src)
    kp_f, w_f = lib.lib_at(klib, kit, kc.out, kc.inp, "fall_power", None, src)
    leak = lib.leakage_w(klib, kit, src)
    hand = (rises * (kp_r * 1e-12 + gb.LOAD_PF * 1e-12 * vdd ** 2)
            + rises * kp_f * 1e-12) / gb.PRBS_BITS + leak / gb.BIT_RATE
    return hand, (w_r, w_f)


def gate_kit_row(kit, desc, cname, corner, ctx, got):
    """The kit cell's figures at one corner: the first pair's input switches for energy and
    toggle rate, each input in turn for delay, the others held at their side states."""
    klib, src = kit_lib_of(cname, ctx)
    trues = [t for t, _ in desc["pairs"]]
    fn = got["function"]
    kc = gb.Cell(kit, corner, desc, trues[0], fn)
    delays, lib_delays, whens, caps = {}, {}, {}, {}
    for t in trues:
        out = gb.Cell(kit, corner, desc, t, fn).out
        delays[t] = got["delay"][t].result()
        lib_delays[t], whens[t] = {}, {}
        for e in ("rise", "fall"):
            v, w = lib.lib_at(klib, kit, out, t, f"cell_{e}", None, src)
            lib_delays[t][e], whens[t][e] = v * 1e-9, w
        caps[t] = lib.pin_capacitance(klib, kit, t, src)
    prbs = got["prbs"].result()
    k_hand, power_when = kit_energy_hand(klib, kit, kc, prbs["rises"], corner["vdd"], src)
    peak_check = None
    if cname == CHECK_CORNER:
        if kc.sense < 0:
            raise SheetError(f"{kit} inverts {kc.inp}; the peak check reads a rising output")
        i_hand, own, t_rise = lib.kit_peak_hand(klib, kit, kc.out, kc.inp, corner["vdd"], src)
        peak_check = dict(hand=i_hand, own=own, t_rise=t_rise,
                          ok=within(prbs["peak"], i_hand, PEAK_SHARE))
    return dict(corner=cname, lib=src, out=kc.out, holds=kc.holds, e_bit=prbs["e_bit"],
                e_hand=k_hand, f=got["toggle"].result()[0], delays=delays,
                lib_delays=lib_delays, whens=whens, power_when=power_when, caps=caps,
                e_ok=within(prbs["e_bit"], k_hand, 0.30), pp=prbs["pp"], peak=prbs["peak"],
                valley=prbs["valley"],
                wave=prbs["wave"] if cname == CHECK_CORNER else None,
                peak_at=prbs["peak_at"], valley_at=prbs["valley_at"], peak_check=peak_check,
                vdd=corner["vdd"])


def gate_collect(name, ctx, got):
    desc = cells.cell(name)
    own = runs.spec_rows(name, [r for r, _ in ctx.spec])
    failed = prepare(name, ctx, own, GATE_ROWS, False)
    kit = desc["kit_compare"]
    rows, kit_rows, checks = [], [], []
    for cn, co in ctx.corners.items():
        rows.append(gate_row(name, desc, cn, co, ctx.spec, own, got[cn]))
        kit_rows.append(gate_kit_row(kit, desc, cn, co, ctx, got[cn]["kit"]))
        if cn == CHECK_CORNER:
            checks += gate_checks(name, rows[-1], got[cn], co)
    for k in kit_rows:
        pc = k["peak_check"]
        if pc:
            checks.append((f"kit's peak supply current ({kit})", f"{k['peak'] * 1e6:.1f} uA",
                           f"({gb.LOAD_PF * 1e3:.1f} fF load + {pc['own'] * 1e3:.1f} fF own) x "
                           f"0.6 x {k['vdd']:.2f} V / {pc['t_rise'] * 1e3:.1f} ps Liberty "
                           f"rise time = {pc['hand'] * 1e6:.1f} uA",
                           f"{PEAK_SHARE * 100:.0f} %", pc["ok"]))
    items = {i.get("name"): i for i in ctx.report["checks"]["spec"].get("items", [])}
    return Sheet(kind="combinational", desc=desc, rows=rows, kit=kit, kit_rows=kit_rows,
                 checks=checks, kit_area=lib.kit_area(kit), arcs_failed=failed,
                 vbp_limits=runs.limits_of(items, own["vbp"]),
                 paths_study=runs.path_method(list(ctx.corners)),
                 kit_energy=[(k["corner"], k["e_bit"], k["e_hand"], k["e_ok"]) for k in kit_rows],
                 **common(name, ctx, own))


# The latch

def char_constraints(name, cname):
    """{(kind, D edge): s} of the latch's characterisation at the constraint bench's point."""
    char = runs.char_run(name, cname)
    try:
        k = char["constraint_slews_ns"].index(lb.CONSTRAINT_SLEW_NS)
        return {(kind, e): char["constraints"][kind][e][k][k] * 1e-9
                for kind in ("setup", "hold") for e in ("rise", "fall")}
    except (KeyError, ValueError, IndexError, TypeError) as e:
        raise SheetError(f"{runs.CHAR_RUNS.format(corner=cname, cell=name)}: no constraint at "
                         f"{lb.CONSTRAINT_SLEW_NS} ns ({e!r})") from None


def latch_submit(pool, name, ctx):
    """The latch's delay, constraint and energy benches, and the kit latch's, on the pool.
    The latch's constraint searches start about its characterisation's figures."""
    got = {}
    for cn, co in ctx.corners.items():
        work = ctx.work / name / cn
        text, src = lib_of(cn)
        kcn = kit_corner(cn, ctx)
        ktext, ksrc = kit_lib_of(kcn, ctx)
        kwork = ctx.work / name / kcn
        mine, kit = lb.Latch(name, co), lb.Latch(LATCH_KIT, ctx.corners[kcn])
        got[cn] = {
            "energy": pool.run(("latch_energy", cn), lb.energy, mine, work / "energy"),
            "constraints": pool.run(("latch_constraints", cn), lb.constraints, mine,
                                    work / "constraints", lib.thresholds(text, src)[1],
                                    char_constraints(name, cn)),
            "delay": pool.run(("latch_delay", cn), lb.delays, mine, work / "delay",
                              lib.thresholds(text, src)),
            "kit_energy": pool.run(("latch_kit_energy", kcn), lb.energy, kit,
                                   kwork / "kit_energy"),
            "kit_constraints": pool.run(("latch_kit_constraints", kcn), lb.constraints, kit,
                                        kwork / "kit_constraints",
                                        lib.thresholds(ktext, ksrc)[1]),
            "kit_delay": pool.run(("latch_kit_delay", kcn), lb.delays, kit,
                                  kwork / "kit_delay", lib.thresholds(ktext, ksrc))}
    return got


def latch_liberty(text, cell, clock, src):
    """A latch's delays and constraints from its Liberty at the benches' points, in s."""
    at = (lb.CONSTRAINT_SLEW_NS, lb.CONSTRAINT_SLEW_NS)
    return {"lib_delay": {(rel, e): lib.lib_value(text, cell, "Q", pin, f"cell_{e}", lb.SLEW_NS,
                                                  lb.LOAD_PF, src) * 1e-9
                          for rel, pin in (("D", "D"), ("CLK", clock))
                          for e in ("rise", "fall")},
            "lib_constraint": {(k, e): lib.constraint(text, cell, "D", clock, k,
                                                      f"{e}_constraint", at, src) * 1e-9
                               for k in ("setup", "hold") for e in ("rise", "fall")},
            "thresholds": lib.thresholds(text, src)}


def latch_rows(name, cname, corner, ctx, own, got):
    """(the latch's row, the kit latch's row) at one corner."""
    text, src = lib_of(cname)
    row = {"corner": cname, "vdd": corner["vdd"], **latch_liberty(text, name, "CLK", src)}
    row["caps"] = {p: lib.pin_capacitance(text, name, p, src)
                   for p in ("D", "D_N", "CLK", "CLK_N", "VBN", "VBP")}
    row["delay"] = got["delay"].result()
    row["constraint"], row["constraint_runs"] = got["constraints"].result()
    row["e_bit"], row["supply"] = got["energy"].result()
    row["divider"] = runs.divider_run(cname)
    row["spec"] = {bare: runs.spec_figure(ctx.spec, own, bare, cname, runs.VALUES)
                   for bare in LATCH_ROWS}
    ktext, ksrc = kit_lib_of(cname, ctx)
    kit = {"corner": cname, "lib": ksrc, **latch_liberty(ktext, LATCH_KIT, "GATE", ksrc)}
    kit["caps"] = {p: lib.pin_capacitance(ktext, LATCH_KIT, p, ksrc) for p in ("D", "GATE")}
    kit["delay"] = got["kit_delay"].result()
    kit["constraint"], kit["constraint_runs"] = got["kit_constraints"].result()
    kit["e_bit"], kit["supply"] = got["kit_energy"].result()
    if cname == CHECK_CORNER:
        row["divider_hand"] = lib.divider_hand(text, src)
    return row, kit


def latch_checks(row, kit, corner):
    """The latch's cross-checks at CHECK_CORNER."""
    at = (lb.CONSTRAINT_SLEW_NS, lb.CONSTRAINT_SLEW_NS)
    point = f"{lb.SLEW_NS * 1e3:.0f} ps, {lb.LOAD_PF * 1e3:.0f} fF"
    checks = []
    for (rel, e), v in row["delay"].items():
        ref = row["lib_delay"][(rel, e)]
        checks.append((f"delay {rel} to Q, Q {e}", f"{ps(v)} ps",
                       f"the Liberty at {point}: {ps(ref)} ps",
                       f"{LATCH_DELAY_SHARE * 100:.0f} %", within(v, ref, LATCH_DELAY_SHARE)))
    for (k, e), v in row["constraint"].items():
        ref = row["lib_constraint"][(k, e)]
        checks.append((f"{k}, D {e}", f"{ps(v)} ps",
                       f"the Liberty at {at[0] * 1e3:.0f} ps, {at[1] * 1e3:.0f} ps: "
                       f"{ps(ref)} ps", f"{LATCH_CONSTRAINT_PS:.0f} ps",
                       abs(v - ref) <= LATCH_CONSTRAINT_PS * 1e-12))
    i_tail = lib.mean(row["spec"]["tail_current"]) * 1e-6
    e_hand = corner["vdd"] * i_tail / lb.CLOCK_HZ
    checks.append(("energy per bit", f"{row['e_bit'] * 1e15:.1f} fJ",
                   f"VDD x tail current / clock rate = {corner['vdd']:.2f} V x "
                   f"{i_tail * 1e6:.1f} uA / {lb.CLOCK_HZ / 1e9:g} GHz = "
                   f"{e_hand * 1e15:.1f} fJ", f"{LATCH_ENERGY_SHARE * 100:.0f} %",
                   within(row["e_bit"], e_hand, LATCH_ENERGY_SHARE)))
    hand = row["divider_hand"]
    checks.append(("divider rate", f"{row['divider']['mcml']:.3f} GHz",
                   f"1 / (2 (tcq + tsu)) = 1 / (2 ({hand['tcq'] * 1e3:.1f} + "
                   f"{hand['tsu'] * 1e3:.1f} ps)) = {hand['ghz']:.3f} GHz",
                   f"{DIVIDER_SHARE * 100:.0f} %",
                   within(row["divider"]["mcml"], hand["ghz"], DIVIDER_SHARE)))
    return checks


def latch_kit_checks(kit):
    checks = []
    for (rel, e), v in kit["delay"].items():
        ref = kit["lib_delay"][(rel, e)]
        checks.append((f"kit delay {'GATE' if rel == 'CLK' else rel} to Q, Q {e}",
                       f"{ps(v)} ps", f"{kit['lib']} at {lb.SLEW_NS * 1e3:.0f} ps, "
                       f"{lb.LOAD_PF * 1e3:.0f} fF: {ps(ref)} ps",
                       f"{LATCH_KIT_DELAY_SHARE * 100:.0f} %",
                       within(v, ref, LATCH_KIT_DELAY_SHARE)))
    return checks


def latch_collect(name, ctx, got):
    own = runs.spec_rows(name, [r for r, _ in ctx.spec])
    failed = prepare(name, ctx, own, LATCH_ROWS, True)
    rows, kit_rows, checks, kit_checks = [], [], [], []
    for cn, co in ctx.corners.items():
        row, kit = latch_rows(name, cn, co, ctx, own, got[cn])
        rows.append(row)
        kit_rows.append(kit)
        if cn == CHECK_CORNER:
            checks += latch_checks(row, kit, co)
            kit_checks += latch_kit_checks(kit)
    return Sheet(kind="latch", desc={"title": "MCML D-latch (the study, Fig. 1(d))"},
                 rows=rows, kit=LATCH_KIT, kit_rows=kit_rows, checks=checks + kit_checks,
                 kit_area=lib.kit_area(LATCH_KIT), flop_area=lib.kit_area(KIT_FLOP),
                 arcs_failed=failed, kit_energy=[], **common(name, ctx, own))


# The converters

def converter_benches(pool, key, element, work, estimate):
    """The delay, energy and rate benches of one cell at one corner on the pool, the rate
    search from `estimate`."""
    th = element.thresholds
    return {"delay": pool.run(("cb_delay",) + key, cb.delays, element, work / "delay", th),
            "energy": pool.run(("cb_energy",) + key, cb.energy, element, work / "energy"),
            "rate": pool.run(("cb_rate",) + key, cb.highest_rate, element, work / "rate",
                             cb.RATE_BOUNDS_HZ, cb.RATE_STEPS, estimate)}


def converter_submit(pool, name, ctx):
    """The converter's benches, the kit cells' once for both converters, and the buffer's
    two rate benches, on the pool."""
    got = {}
    for cn, co in ctx.corners.items():
        text, src = lib_of(cn)
        element = cb.Element(name, co)
        element.thresholds = lib.thresholds(text, src)
        estimate = rate_estimate(text, name, element.outputs[0], element.input, src)
        got[cn] = converter_benches(pool, (name, cn), element, ctx.work / name / cn, estimate)
        leak = runs.char_run(name, cn)["leakage_nw"]
        got[cn]["static"] = Done({v: leak[f"s{v}"] * 1e-9 / co["vdd"] for v in (0, 1)})
        kcn = kit_corner(cn, ctx)
        ktext, ksrc = kit_lib_of(kcn, ctx)
        for kit in CONVERTER_KITS:
            element = cb.Element(kit, ctx.corners[kcn])
            element.thresholds = lib.thresholds(ktext, ksrc)
            work = ctx.work / "kits" / kcn / kit
            pin, out = KIT_PINS[kit]
            got[cn][kit] = converter_benches(pool, (kit, kcn), element, work,
                                             rate_estimate(ktext, kit, out, pin, ksrc))
            got[cn][kit]["static"] = pool.run(("cb_static", kit, kcn), cb.static_current,
                                              element, work / "static")
    corner = ctx.corners[CHECK_CORNER]
    text, src = lib_of(CHECK_CORNER)
    got["rate_pair"] = (
        pool.run(("cb_rate", "mcml_buf_1", CHECK_CORNER), cb.highest_rate,
                 cb.Element("mcml_buf_1", corner), ctx.work / "kits" / "rate_buf",
                 cb.RATE_BOUNDS_HZ, cb.RATE_STEPS,
                 rate_estimate(text, "mcml_buf_1", "Y", "A", src)),
        gate_toggle(pool, "mcml_buf_1", CHECK_CORNER, corner, ctx))
    return got


def bench_row(got):
    row = {"delay": got["delay"].result(), "static": got["static"].result()}
    row["e_bit"], row["supply"] = got["energy"].result()
    row["rate"], row["rate_fails"] = got["rate"].result()
    return row


def converter_row(name, cname, corner, got):
    """A converter's figures at one corner, its Liberty's beside the benches'."""
    text, src = lib_of(cname)
    desc = cells.cell(name)
    pin = desc["pairs"][0][0]
    out = list(desc["outputs"])[0]
    row = {"corner": cname, "vdd": corner["vdd"], **bench_row(got)}
    row["lib_delay"] = {e: lib.lib_value(text, name, out, pin, f"cell_{e}", cb.SLEW_NS,
                                         cb.LOAD_PF, src) * 1e-9 for e in ("rise", "fall")}
    row["lib_slew"] = lib.mean([lib.lib_value(text, name, out, pin, f"{e}_transition",
                                              cb.SLEW_NS, cb.LOAD_PF, src)
                                for e in ("rise", "fall")])
    row["caps"] = {p: lib.pin_capacitance(text, name, p, src) for p in cells.inputs(desc)}
    return row


def converter_kit_row(kit, cname, corner, ctx, got):
    """A kit cell's figures at one corner on the converters' benches, with its Liberty's."""
    text, src = kit_lib_of(cname, ctx)
    pin, out = KIT_PINS[kit]
    row = {"corner": cname, "vdd": corner["vdd"], "lib": src, **bench_row(got)}
    row["lib_delay"] = {e: lib.lib_value(text, kit, out, pin, f"cell_{e}", cb.SLEW_NS,
                                         cb.LOAD_PF, src) * 1e-9 for e in ("rise", "fall")}
    row["caps"] = {pin: lib.pin_capacitance(text, kit, pin, src)}
    row["leakage_w"] = lib.leakage_w(text, kit, src)
    return row


def converter_checks(row, kit_rows, vdd, rate_pair=None):
    """The cross-checks of one converter at CHECK_CORNER."""
    got = []
    for edge, v in row["delay"].items():
        ref = row["lib_delay"][edge]
        got.append((f"delay, output {edge}", f"{ps(v)} ps",
                    f"the Liberty at {cb.SLEW_NS * 1e3:.0f} ps, {cb.LOAD_PF * 1e3:.0f} fF: "
                    f"{ps(ref)} ps", f"{CONVERTER_DELAY_SHARE * 100:.0f} %",
                    within(v, ref, CONVERTER_DELAY_SHARE)))
    for kit, k in kit_rows.items():
        for edge, v in k["delay"].items():
            ref = k["lib_delay"][edge]
            got.append((f"{kit} delay, output {edge}", f"{ps(v)} ps",
                        f"{k['lib']}: {ps(ref)} ps", f"{CONVERTER_KIT_SHARE * 100:.0f} %",
                        within(v, ref, CONVERTER_KIT_SHARE)))
    # Energy: the supply's static current over each bit
    i_static = lib.mean(list(row["static"].values()))
    e_hand = vdd * i_static / cb.BIT_RATE
    got.append(("energy per bit", f"{row['e_bit'] * 1e15:.1f} fJ",
                f"VDD x mean static current / bit rate = {vdd:.2f} V x {i_static * 1e6:.1f} uA / "
                f"{cb.BIT_RATE / 1e9:g} Gb/s = {e_hand * 1e15:.1f} fJ",
                f"{CONVERTER_ENERGY_SHARE * 100:.0f} %",
                within(row["e_bit"], e_hand, CONVERTER_ENERGY_SHARE)))
    if rate_pair is not None:
        mine, theirs = rate_pair
        got.append(("highest rate, this rate bench on mcml_buf_1", f"{mine / 1e9:.2f} GHz",
                    f"the buffer's datasheet toggle bench: {theirs / 1e9:.2f} GHz",
                    f"{RATE_SHARE * 100:.0f} %", within(mine, theirs, RATE_SHARE)))
    return got


def converter_collect(name, ctx, got, with_rate=False):
    own = runs.converter_rows(name, ctx.spec)
    if not own:
        raise SheetError(f"{runs.VALUES}: no row {runs.CONVERTER_PREFIX[name]}* of {name}")
    failed = prepare(name, ctx, own, (), False)
    rows = [converter_row(name, cn, co, got[cn]) for cn, co in ctx.corners.items()]
    kit_rows = {k: [converter_kit_row(k, cn, co, ctx, got[cn][k])
                    for cn, co in ctx.corners.items()] for k in CONVERTER_KITS}
    check = next(r for r in rows if r["corner"] == CHECK_CORNER)
    pair = tuple(f.result()[0] for f in got["rate_pair"]) if with_rate else None
    checks = converter_checks(check, {k: next(r for r in v if r["corner"] == CHECK_CORNER)
                                      for k, v in kit_rows.items()}, check["vdd"], pair)
    return Sheet(kind="converter", desc=cells.cell(name), rows=rows, kit_rows=kit_rows,
                 checks=checks, kit_area={k: lib.kit_area(k) for k in CONVERTER_KITS},
                 arcs_failed=failed, kit_energy=[], **common(name, ctx, own))
