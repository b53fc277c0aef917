"""What the characteriser, the Liberty and Verilog writers and the datasheet need to know of
each MCML cell beyond its netlist: the input pair that switches together, each output's sense
and Liberty function, and the bias pins."""

CELLS = {
    "mcml_buf_1": {
        "title": "MCML buffer (the study, Fig. 1(b))",
        "pair": ("A", "A_N"),
        # +1: the output rises when the pair's true input rises.
        "outputs": {"Y": 1, "Y_N": -1},
        "function": {"Y": "(A&!A_N)", "Y_N": "(A_N&!A)"},
        "bias": ("VBN", "VBP"),
        "kit_compare": "sg13g2_buf_1",
    },
}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"no characterisation entry for {name}") from None
