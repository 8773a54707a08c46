"""The slice's tap: n-well to VPWR, substrate to VGND."""
from ..layout import Cell


def build(cell, slice_name):
    return Cell(cell, slice_name, ncols=1, kind="tap").tap_cell().finish()
