# -----------------------------------------------------------------------------
# cells.py: what the drivers know of each MCML cell
# -----------------------------------------------------------------------------
# While one pair switches, the other pairs sit at their side states, the levels that let its
# edge reach the outputs.

import itertools
import re

CELLS = {
    "mcml_buf_1": {
        "title":       "MCML buffer (the study, Fig. 1(b))",
        "pairs":       [("A", "A_N")],
        "side_states": {"A": {}},
        # +1: the output rises when the switching pair's true input rises.
        "outputs":     {"Y": 1, "Y_N": -1},
        "function":    {"Y": "(A&!A_N)", "Y_N": "(A_N&!A)"},
        "bias":        ("VBN", "VBP"),
        "kit_compare": "sg13g2_buf_1",
    },
    "mcml_and2_1": {
        "title":       "MCML AND2 / NAND2, the universal gate (the study, Fig. 1(c))",
        "pairs":       [("A", "A_N"), ("B", "B_N")],
        # The non-controlling levels, B at 1 while A switches and A at 1 while B switches
        "side_states": {"A": {"B": 1}, "B": {"A": 1}},
        "outputs":     {"Y": 1, "Y_N": -1},
        "function":    {"Y": "(A&!A_N)&(B&!B_N)", "Y_N": "(A_N&!A)|(B_N&!B)"},
        "bias":        ("VBN", "VBP"),
        "kit_compare": "sg13g2_and2_1",
    },
    # The converters: a pair whose complement is None is one CMOS pin, and pins in "cmos"
    # swing between the rails.
    "mcml_c2m_1": {
        "title":       "CMOS-to-MCML converter (the study, Fig. 1(f))",
        "pairs":       [("A", None)],
        "side_states": {"A": {}},
        "outputs":     {"Y": 1, "Y_N": -1},
        "function":    {"Y": "A", "Y_N": "!A"},
        "bias":        ("VBN", "VBP"),
        "cmos":        ("A",),
        "kit_compare": "sg13g2_buf_1",
    },
    "mcml_m2c_1": {
        "title":       "MCML-to-CMOS converter (the study, Fig. 1(e))",
        "pairs":       [("A", "A_N")],
        "side_states": {"A": {}},
        "outputs":     {"Y": 1},
        "function":    {"Y": "(A&!A_N)"},
        "bias":        ("VBN", "VBP"),
        "cmos":        ("Y",),
        "kit_compare": "sg13g2_buf_1",
    },
}


class CellError(Exception):
    """A cell's entry is incomplete or contradicts itself."""


def state_name(desc, levels):
    """s and one digit a pair, in the order of `pairs`: s1 and s0 for one pair."""
    return "s" + "".join(str(levels[t]) for t, _ in desc["pairs"])


def states(desc):
    """[(state name, {true pin: level})] over every input state, all pairs at 1 first."""
    trues = [t for t, _ in desc["pairs"]]
    found = []
    for bits in itertools.product((1, 0), repeat=len(trues)):
        levels = dict(zip(trues, bits))
        found.append((state_name(desc, levels), levels))
    return found


def pin_levels(desc, levels):
    """{pin: 0 or 1} of every input pin, from {true pin: level}."""
    got = {}
    for t, c in desc["pairs"]:
        got[t] = levels[t]
        if c is not None:
            got[c] = 1 - levels[t]
    return got


def inputs(desc):
    """Every input pin of the pairs, true pin first, CMOS pins alone."""
    return [p for pair in desc["pairs"] for p in pair if p is not None]


def evaluate(function, values):
    """A Liberty function of & | ! and parentheses over pins at 0 or 1."""
    text = re.sub(r"\w+", lambda m: str(int(values[m.group(0)])), function)
    if not re.fullmatch(r"[01&|!() ]*", text):
        raise CellError(f"cannot evaluate {function!r}")
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(text, {"__builtins__": {}}))


def check(name, desc):
    """Every pair has a side state for each other pair, and with those side states every
    output follows each pair in the direction of its sense."""
    trues = [t for t, _ in desc["pairs"]]
    for t, c in desc["pairs"]:
        side = desc["side_states"].get(t)
        if side is None:
            raise CellError(f"{name}: pair {t}/{c} has no side states")
        others = [u for u in trues if u != t]
        missing = [u for u in others if u not in side]
        if missing:
            raise CellError(f"{name}: pair {t}/{c} has no side state for pair "
                            f"{', '.join(missing)} (the level it sits at while {t} switches)")
        extra = [u for u in side if u not in others]
        if extra:
            raise CellError(f"{name}: side states of pair {t}/{c} name {', '.join(extra)}, "
                            f"not another pair's true pin")
        if any(v not in (0, 1) for v in side.values()):
            raise CellError(f"{name}: side states of pair {t}/{c} are not 0 or 1: {side}")
        for o, sense in desc["outputs"].items():
            low, high = (evaluate(desc["function"][o], pin_levels(desc, {**side, t: v}))
                         for v in (0, 1))
            if (low, high) != ((False, True) if sense > 0 else (True, False)):
                raise CellError(f"{name}: {o} does not follow {t} with sense {sense} at the "
                                f"side states {side}")


def cell(name):
    try:
        desc = dict(CELLS[name])
    except KeyError:
        raise KeyError(f"no characterisation entry for {name}") from None
    desc.setdefault("cmos", ())
    check(name, desc)
    pins = set(inputs(desc)) | set(desc["outputs"])
    alone = [t for t, c in desc["pairs"] if c is None and t not in desc["cmos"]]
    if alone or not set(desc["cmos"]) <= pins:
        raise CellError(f"{name}: a pin without a complement must be a CMOS pin, and every CMOS "
                        f"pin a port (cmos {desc['cmos']}, pairs {desc['pairs']})")
    # The datasheet still reads the first pair as `pair`.
    desc["pair"] = desc["pairs"][0]
    return desc
