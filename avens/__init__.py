"""Avens: a bit-slice datapath cell library for SKY130 at 0.5 V."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class AvensError(RuntimeError):
    """A bad input or a failed tool step; str() is one line for the user."""
