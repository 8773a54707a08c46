"""SKY130 GDS layer/purpose numbers (from the kit's Magic tech file, cifoutput section).

tests/test_tech.py re-reads `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` and checks every number here.
Keys are (layer, purpose) in the kit's names.
"""

LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("nwell", "label"): (64, 5),
    ("nwell", "pin"): (64, 16),
    ("pwell", "label"): (64, 59),
    ("pwell", "pin"): (122, 16),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("psdm", "drawing"): (94, 20),
    ("nsdm", "drawing"): (93, 44),
    ("lvtn", "drawing"): (125, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via1", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("prBoundary", "drawing"): (235, 4),
}

# Magic's cifoutput names for the same layers, used only by the cross-check test.
MAGIC_CIF = {
("nwell", "label"): "WELLTXT", ("nwell", "pin"): "WELLPIN",
    ("pwell", "label"): "SUBTXT", ("pwell", "pin"): "SUBPIN",
    ("li1", "label"): "LITXT", ("li1", "pin"): "LIPIN",
    ("met1", "label"): "MET1TXT", ("met1", "pin"): "MET1PIN",
    ("met2", "label"): "MET2TXT", ("met2", "pin"): "MET2PIN",
}


def gds_layer(name, purpose="drawing"):
    try:
        return LAYERS[(name, purpose)]
    except KeyError:
        raise KeyError(f"unknown sky130 layer {name}/{purpose}") from None
