"""The simulation corners, in one place.

A corner is a model section of the kit's combined library (`libs.tech/combined/sky130.lib.spice`) at a
temperature.  SPEC 4.3 proves every cell at tt and ss, 25 C (`PROOF`); ff at 25 C and tt at -40 C and
100 C are reported beside them (reports/corners.md) and get a Liberty each.  A corner's pace is the 25 C
corner whose vector periods and table transitions it uses, times a factor: ff and tt at 100 C are faster
than tt and take tt's; tt at -40 C is slower than ss (at 0.5 V the pfet_01v8 is deep in subthreshold there:
inv_1's worst delay 1.7 us against 0.28 us at ss, xor_3t's 59 us against 1.8 us), so it takes ten times
ss's (reports/corners.md gives every cell's worst delay per corner)."""
from . import AvensError

# name: (model section, temperature C, pace, factor on the pace's periods and transitions)
CORNERS = {
    "tt": ("tt", 25, "tt", 1),
    "ss": ("ss", 25, "ss", 1),
    "ff": ("ff", 25, "tt", 1),
    "tt_n40C": ("tt", -40, "ss", 10),
    "tt_100C": ("tt", 100, "tt", 1),
    "ss_100C": ("ss", 100, "ss", 1),          # only for the long-channel report (reports/leakage.md)
}
PROOF = ("tt", "ss")                          # the corners of the proof (SPEC 4.3)
EXTRA = ("ff", "tt_n40C", "tt_100C")          # reported beside it, with a Liberty each (reports/corners.md)


def _get(corner):
    if corner not in CORNERS:
        raise AvensError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    return CORNERS[corner]


def model(corner):
    return _get(corner)[0]


def temp(corner):
    return _get(corner)[1]


def pace(corner):
    return _get(corner)[2]


def factor(corner):
    return _get(corner)[3]


def temp_tag(t):
    """The kit's temperature field in a view name: 025C, 100C, n40C."""
    return f"n{-t:02d}C" if t < 0 else f"{t:03d}C"


def deck_args(corner):
    """What a bench template needs of a corner: $corner (its name), $model (the .lib section), $temp."""
    return {"corner": corner, "model": model(corner), "temp": temp(corner)}


def per_corner(by_pace):
    """A {tt: x, ss: y} time (a vector period) extended to every corner: its pace's, times its factor."""
    return {c: by_pace[pace(c)] * factor(c) for c in CORNERS}
