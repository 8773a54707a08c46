"""What the spec and the issues ask for, as data: the goal side of every row of the not-met list
(avens/notmet.py).  The measured side is never here: it comes from the build and the committed views.
What is asked for lives here once; every pass/fail limit (an area ratio, a tolerance, a time) is a gate of
avens/gates.py, with the function that applies it."""

# SPEC 3: every cell, in all three slices (fill_1 and wider fills; the Schmitt variants and the restored
# adders are extra names, not asked for by name)
SPEC_CELLS = (
    "fa_mirror28", "fa_serf", "fa_gdi12", "fa_ptl10", "fa_ptl8", "fa_ptl6", "xor_3t", "tinv", "gdi_f1", "gdi_f2",
    "xor2", "xnor2", "ha", "maj3", "schmitt_inv", "schmitt_buf", "inv_1", "inv_2", "inv_4", "buf_1", "tieh", "tiel",
    "tap", "fill_1",
    "nand2_1", "nor2_1", "aoi21_1", "oai21_1", "mux2_1", "clkbuf_1", "nand2_2", "inv_8",
    "dfxtp_1", "dlxtp_1",
    "buf_2", "buf_4", "buf_8", "clkbuf_2", "clkbuf_4", "clkinv_1", "clkinv_2", "nand3_1", "nor3_1", "and2_1",
    "or2_1", "a21o_1", "o21a_1", "a22oi_1", "o22ai_1", "mux2i_1", "conb_1",
    "dfrtp_1", "edfxtp_1", "dlclkp_1", "dlygate4sd3_1",
)

# SPEC 6 and issue 35: the Liberty corners of every slice library, as (model section, temperature C, VDD V);
# the file is <library>__<model>_<temp>_<vdd>.lib, as the kit names its views
SPEC_CORNERS = (
    ("tt", 25, 0.50), ("ss", 25, 0.50), ("ff", 25, 0.50), ("tt", -40, 0.50), ("tt", 100, 0.50),
    ("ss", -40, 0.50), ("ff", 100, 0.50), ("tt", 25, 0.45), ("tt", 25, 0.55), ("tt", 25, 0.60),
)
SKEWED_CORNERS = (("sf", 25, 0.50), ("fs", 25, 0.50))          # issue 35

# SPEC 5 (and issue 17's transmission-gate class): the damaged copies the suite must build and catch, each
# named by the word that must appear in its class in avens/damaged.py
DAMAGE_CLASSES = (
    ("GDI G and P swapped", "GDI G and P"),
    ("data and enable of the tri-state inverter swapped", "tri-state data/enable"),
    ("Schmitt feedback device deleted", "Schmitt feedback"),
    ("compactor forced below a spacing rule", "compactor forced"),
    ("a spacing cut below the rule", "spacing cut"),
    ("the only contact of a node removed", "only contact"),
    ("two inputs of an asymmetric cell swapped", "asymmetric inputs"),
    ("an inner node cut", "inner node cut"),
    ("a LEF pin moved off its shape", "LEF pin moved"),
    ("a Liberty delay halved", "Liberty delay halved"),
    ("a transmission gate with its pfet removed (issue 17)", "TG pfet removed"),
    ("two ports swapped in a cell's subcircuit line of the routed block (issue 44)", "ports swapped in a subcircuit line"),
)

# issue 17: the transmission-gate adders, the best of which meets its targets against sky130_fd_sc_hd__fa_1
# (avens/gates.py: TG_AREA, TG_ENERGY, TG_DELAY)
TG_ADDERS = ("fa_tg20", "fa_tgh21", "fa_tgh25")

# SPEC 10 / issue 23: the Liberty entry types an independent bench must reproduce (tb/libbench.py); their
# tolerances are gates (avens/gates.py LIBERTY_TOL)
LIBERTY_ENTRIES = ("cell_rise/cell_fall", "rise/fall_transition", "internal_power", "leakage_power",
                   "pin capacitance", "setup/hold", "min_pulse_width", "min_period", "max_transition/max_capacitance",
                   "timing_sense/timing_type")

# SPEC 6 (and issue 28): the cells flows must not use for general logic or buffering, one list per library beside
# its Liberty (the Liberty's own dont_use attributes are not that list)
DONT_USE_LIST = "libs/{lib}/lib/{lib}__dont_use.txt"
