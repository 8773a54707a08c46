"""Tri-state inverter (6T): Z = !A when EN, else high impedance; EN_B made inside by an inverter.
The enable devices sit on the rail side of each stack and A on the output side.  The nfet stack shares
its VGND contact with the EN inverter; the pfet stack starts one column later, so that EN (n) and
EN_B (p) take different gate lines (there is no room for a split gate), and shares its VPWR contact
with the inverter's pfet."""
from ..rows import make, row


def build(cell, slice_name):
    return make(cell, slice_name, row("c:EN_B g:EN c:VGND g:EN u g:A c:Z . . . ."),
                row(". . . . c:Z g:A u g:EN_B c:VPWR g:EN c:EN_B"),
                pins={"Z": None}, inputs=["A", "EN"], order=["EN", "EN_B", "Z"])
