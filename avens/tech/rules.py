"""SKY130 design rules used by the generators and the compactor, as data.

Values in nm, keyed by the kit's rule name (periphery rules, sky130 PDK design-rule manual; the same
names appear in Magic's sky130A.tech and KLayout's sky130A_mr.drc).  Cell code never writes a spacing
as a bare number: it asks RULES by name.
"""

RULES = {
    # n-well
    "nwell.1": 840,     # width
    "nwell.2a": 1270,   # spacing
    # diffusion / tap
    "difftap.1": 150,   # width
    "difftap.2": 420,   # transistor width (W >= 0.42)
    "difftap.3": 270,   # diff-diff spacing
    "difftap.8": 180,   # n-well enclosure of p-diff
    "difftap.9": 340,   # n-diff spacing to n-well
    "difftap.10": 180,  # n-well enclosure of n-tap
    "difftap.11": 130,  # p-tap spacing to n-well
    # implants
    "nsd.1": 380, "nsd.2": 380, "psd.1": 380, "psd.2": 380,
    "nsd.5a": 125,      # nsdm enclosure of n-diff / n-tap
    "psd.5a": 125,      # psdm enclosure of p-diff / p-tap
    # lvtn
    "lvtn.1a": 380, "lvtn.2": 380,
    "lvtn.4b": 180,     # lvtn enclosure of gate
    # poly
    "poly.1a": 150,     # width (= L)
    "poly.2": 210,      # spacing
    "poly.4": 75,       # poly on field spacing to diff
    "poly.7": 250,      # diff extension past gate
    "poly.8": 130,      # poly end-cap past diff
    # licon
    "licon.1": 170,     # size
    "licon.2": 170,     # spacing
    "licon.5a": 40,     # diff enclosure of licon
    "licon.5c": 60,     # diff enclosure of licon, one direction
    "licon.7": 120,     # tap enclosure of licon, one direction
    "licon.8": 50,      # poly enclosure of licon
    "licon.8a": 80,     # poly enclosure of licon, one direction
    "licon.11": 55,     # diff licon to gate
    "licon.9": 110,     # poly licon to psdm (Magic checks it as licon.9 + psd.5a to p-diffusion)
    "licon.14": 190,    # poly licon to diff
    "licon.15": 100,    # npc enclosure of poly licon
    "npc.1": 270, "npc.2": 270,
    # li1
    "li.1": 170, "li.3": 170,
    "li.5": 80,         # li1 enclosure of licon, one direction (both opposite sides)
    "li.6": 56100,      # area, nm^2
    # mcon / met1
    "ct.1": 170, "ct.2": 190,
    "m1.1": 140, "m1.2": 140,
    "m1.4": 30,         # met1 enclosure of mcon
    "m1.5": 60,         # met1 enclosure of mcon, one direction
    "m1.6": 83000,      # area, nm^2
    # via1 / met2 / via2 / met3 (the stacks' abutment wiring and power straps, avens/stack.py)
    "via.1a": 150, "via.4a": 55, "via.5a": 85,     # via1 size; met1 enclosure, and in one direction
    "m2.1": 140, "m2.2": 140, "m2.4": 55, "m2.5": 85,  # met2 width, spacing; enclosure of via1 (one direction)
    "m2.6": 67600,      # met2 area, nm^2
    "via2.1a": 200, "via2.4": 40, "via2.4a": 85,   # via2 size; met2 enclosure, and in one direction
    "m3.1": 300, "m3.2": 300,
    "m3.4": 65,         # met3 enclosure of via2
}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no design rule named {name!r} in avens.tech.rules") from None
