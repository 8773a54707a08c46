"""6T full adder per the reference's equation (5): three two-device muxes, each an nfet and a pfet on one
gate (the nfet passes when the gate is high, the pfet when it is low):
  x    = A ? B_N : B         (x = A ^ B)
  SUM  = x ? CIN_N : CIN     (SUM = x ^ CIN)
  COUT = x ? CIN : A
B_N and CIN_N are pins: the datapath supplies the complements (the reference gives no circuit for a
complement-free 2T XOR).  Every level is passed by one device, so every 1 through an nfet and every 0
through a pfet is weak; and x, itself weak, gates the second and third muxes.  Devices nfet 0.42 um,
pfet 0.8 um (reports/sizing.md: wider fingers did not bring it within the band)."""
from ..rows import make, row


def build(cell, slice_name):
    n = "c:B_N g:A c:x . . . c:CIN g:x c:COUT . . . c:CIN_N g:x c:SUM"
    p = "c:B g:A c:x . . . c:A g:x c:COUT . . . c:CIN g:x c:SUM"
    # B, B_N and CIN_N reach one diffusion each: pins of a single terminal, as the outputs
    return make(cell, slice_name, row(n), row(p), pins={"SUM": None, "COUT": None, "B": None, "B_N": None,
                                                       "CIN_N": None}, inputs=["A", "CIN"], order=["x", "A", "CIN", "B", "B_N", "CIN_N", "SUM", "COUT"])
