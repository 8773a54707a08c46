"""Filler: rails, n-well, nothing else."""
from ..layout import Cell


def build(cell, slice_name, cols=1):
    return Cell(cell, slice_name, ncols=cols, kind="fill").finish()
