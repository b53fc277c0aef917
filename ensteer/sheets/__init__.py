# -----------------------------------------------------------------------------
# sheets: the datasheets of every cell kind
# -----------------------------------------------------------------------------


class SheetError(Exception):
    """A bench failed, an input cannot be used or a figure could not be made."""
