# -----------------------------------------------------------------------------
# netcheck.py: the routed block's own net check
# -----------------------------------------------------------------------------
# Signoff's LVS holds the GDS to the database, so it passes a CMOS buffer that the flow puts
# on an MCML net. This check reads the database (design review, DR-3; second review, case 1).

import sys
from pathlib import Path

# OpenROAD runs this file as a script: the repository goes on the path for the package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ensteer import cells  # noqa: E402

BIAS = ("VBN", "VBP")
SUPPLY_TYPES = ("POWER", "GROUND")


def is_mcml(master):
    return master.startswith("mcml_")


def is_cmos_pin(master, pin):
    """A converter's pin that swings between the rails (cells.py's "cmos")."""
    return pin in cells.CELLS.get(master, {}).get("cmos", ())


def check(nets):
    """`nets`: {net: {"pins": [(inst, master, pin, sigtype)], "ports": [port]}}.
    Returns (violations, bias net count, MCML net count)."""
    bad, n_bias, n_mcml = [], 0, 0
    for name in sorted(nets):
        pins, ports = nets[name]["pins"], nets[name]["ports"]
        mcml = [(i, m, p) for i, m, p, s in pins
                if is_mcml(m) and s not in SUPPLY_TYPES and not is_cmos_pin(m, p)]
        cmos = [(i, m, p) for i, m, p, _ in pins if is_mcml(m) and is_cmos_pin(m, p)]
        # A converter's CMOS pin: kit cells and ports may share the net, MCML pins may not
        if cmos:
            i0, m0, p0 = cmos[0]
            for i, m, p in mcml:
                bad.append(f"{name}: CMOS net of {m0} {i0}/{p0} reaches {m} {i}/{p}")
            continue
        if not mcml:
            continue
        bias = sorted({p for _, _, p in mcml if p in BIAS})
        if bias:
            n_bias += 1
            if len(bias) > 1:
                bad.append(f"{name}: joins the bias pins {' and '.join(bias)}")
            rail = bias[0]
            for i, m, p, _ in pins:
                if not (is_mcml(m) and p == rail):
                    bad.append(f"{name}: bias net {rail} reaches {m} {i}/{p}")
            for port in ports:
                if port != rail:
                    bad.append(f"{name}: bias net {rail} reaches block port {port}")
        else:
            n_mcml += 1
            for i, m, p, s in pins:
                if not is_mcml(m) or p in BIAS:
                    bad.append(f"{name}: MCML-level net reaches {m} {i}/{p}")
    return bad, n_bias, n_mcml


def load(path):
    """The nets of a database, read with OpenROAD's odb module."""
    import os
    import odb
    if not os.path.isfile(path):
        raise OSError(f"no database at {path}")
    db = odb.dbDatabase.create()
    try:
        odb.read_db(db, path)
    except Exception as e:  # odb raises its own types for a damaged file
        raise OSError(f"cannot read database {path}: {e}") from e
    chip = db.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise OSError(f"{path} holds no block")
    nets = {}
    for net in block.getNets():
        pins = [(it.getInst().getName(), it.getInst().getMaster().getName(),
                 it.getMTerm().getName(), it.getMTerm().getSigType())
                for it in net.getITerms()]
        nets[net.getName()] = {"pins": pins, "ports": [b.getName() for b in net.getBTerms()]}
    return nets


def main(argv):
    if len(argv) != 1:
        print("usage: openroad -python -exit ensteer/netcheck.py DB.odb", file=sys.stderr)
        return 2
    try:
        nets = load(argv[0])
    except (OSError, ImportError) as e:
        print(f"netcheck: {e}", file=sys.stderr)
        return 2
    bad, n_bias, n_mcml = check(nets)
    for b in bad:
        print(f"netcheck: {b}")
    if n_bias == 0:
        print("netcheck: no bias net in the database (no MCML cell?)")
        return 1
    print(f"netcheck: {argv[0]}: {n_bias} bias nets, {n_mcml} MCML-level nets, "
          f"{len(bad)} violations")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
