"""One module per cell: `build(slice_name) -> layout.Cell`, the cell's layout recipe and nothing else.

CELLS maps cell name -> module name; a module may serve several drives (inv_1/2/4) through a parameter.
"""
import importlib

from .. import AvensError
from ..corners import per_corner

CELLS = {
    "inv_1": ("inv", {"nf": 1}), "inv_2": ("inv", {"nf": 2}), "inv_4": ("inv", {"nf": 4}),
    "buf_1": ("buf", {}),
    "tieh": ("tie", {"out": "HI"}), "tiel": ("tie", {"out": "LO"}),
    "xor2": ("xor2", {}), "xnor2": ("xor2", {"xnor": True}), "ha": ("ha", {}), "maj3": ("maj3", {}),
    "tinv": ("tinv", {}), "fa_mirror28": ("fa_mirror28", {}),
    "schmitt_inv": ("schmitt", {}), "schmitt_buf": ("schmitt", {"buf": True}),
    "schmitt_buf_lh": ("schmitt", {"variant": "lh"}), "schmitt_buf_hl": ("schmitt", {"variant": "hl"}),
    "xor_3t": ("xor3t", {}), "gdi_f1": ("gdi", {"f": 1}), "gdi_f2": ("gdi", {"f": 2}),
    "fa_ptl8": ("fa_ptl", {"kind": "ptl8"}),
    "fa_ptl8r": ("fa_ptl", {"kind": "ptl8", "restored": True}),
    "fa_ptl6": ("fa_ptl6", {}), "fa_ptl10": ("fa_ptl", {"kind": "ptl10"}),
    "fa_gdi12": ("fa_ptl", {"kind": "gdi12"}), "fa_serf": ("fa_serf", {}),
    "fa_tgh21": ("fa_tg", {"kind": "tgh21"}), "fa_tgh25": ("fa_tg", {"kind": "tgh25"}),
    "fa_tg20": ("fa_tg", {"kind": "tg20"}),
    "nand2_1": ("nand2", {"nf": 1}), "nand2_2": ("nand2", {"nf": 2}), "nor2_1": ("nor2", {}),
    "aoi21_1": ("ao21", {}), "oai21_1": ("ao21", {"oai": True}), "mux2_1": ("mux2", {}),
    "inv_8": ("inv", {"nf": 8}), "clkbuf_1": ("buf", {"clk": True}),
    "dlxtp_1": ("latch", {}), "dfxtp_1": ("latch", {}),
    "tap": ("tap", {}),
    "fill_1": ("fill", {"cols": 1}), "fill_2": ("fill", {"cols": 2}),
    "fill_4": ("fill", {"cols": 4}), "fill_8": ("fill", {"cols": 8}),
}


def build(cell, slice_name):
    if cell not in CELLS:
        raise AvensError(f"unknown cell {cell!r}; known: {', '.join(CELLS)}")
    mod, params = CELLS[cell]
    return importlib.import_module(f"{__name__}.{mod}").build(cell, slice_name, **params)

def narrow(cell, room_n, room_p):
    """The recipe's fold for the narrow goal in rows room_n / room_p (nm) wide: {"params": build
    parameters, "schematic": LVS reference if not the cell's own, "scale": factor on that schematic's
    widths, "devices": [(kind, gate, (source, drain), W nm)] single devices whose width changes}, or None
    when the recipe has no fold or none fits."""
    mod, params = CELLS[cell]
    rule = getattr(importlib.import_module(f"{__name__}.{mod}"), "narrow", None)
    return rule(room_n, room_p, **params) if rule else None


def build_folded(cell, slice_name, params):
    mod, base = CELLS[cell]
    return importlib.import_module(f"{__name__}.{mod}").build(cell, slice_name, **{**base, **params})


# What each cell does, for the checks (function lives in models/<cell>.v; this is only the pin roles).
# check: logic (vectors vs model) | tie | tap | fill.  period: vector period in s at tt and ss, 0.5 V; the other
# corners take the figure of their pace (avens/corners.py).
PERIOD = {"tt": 200e-9, "ss": 2e-6}
SLOW = {"tt": 2e-6, "ss": 20e-6}        # cells with stacks and two stages
WEAK = {"tt": 20e-6, "ss": 200e-6}      # pass-device cells: weak levels settle on leakage
FUNCTION = {
    "inv_1": {"inputs": ["A"], "outputs": ["Y"], "check": "logic"},
    "inv_2": {"inputs": ["A"], "outputs": ["Y"], "check": "logic"},
    "inv_4": {"inputs": ["A"], "outputs": ["Y"], "check": "logic"},
    "buf_1": {"inputs": ["A"], "outputs": ["X"], "check": "logic"},
    "tieh": {"inputs": [], "outputs": ["HI"], "check": "tie"},
    "tiel": {"inputs": [], "outputs": ["LO"], "check": "tie"},
    "xor2": {"inputs": ["A", "B"], "outputs": ["X"], "check": "logic", "period": SLOW},
    "xnor2": {"inputs": ["A", "B"], "outputs": ["Y"], "check": "logic", "period": SLOW},
    "ha": {"inputs": ["A", "B"], "outputs": ["SUM", "COUT"], "check": "logic", "period": SLOW},
    "maj3": {"inputs": ["A", "B", "C"], "outputs": ["X"], "check": "logic", "period": SLOW},
    # tinv: Z is tied through a stated resistor (100 Mohm tt and ff, 1 Gohm ss, 30 Mohm tt 100 C, 100 Mohm ss 100 C, 10 Gohm
    # tt -40 C: small enough that the off-state leakage moves Z by less than 5% of VDD, large enough for the
    # enabled stack to overdrive) to a source at the level of A, the opposite
    # of what the enabled inverter drives; with EN low Z must settle to it within 5%
    "tinv": {"inputs": ["A", "EN"], "outputs": ["Z"], "check": "logic", "period": {"tt": 20e-6, "ss": 200e-6},
             "hold": {"Z": ("A", {"tt": 1e8, "ss": 1e9, "ff": 1e8, "tt_100C": 3e7, "tt_n40C": 1e10, "ss_100C": 1e8})}},
    "fa_mirror28": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": SLOW, "adder": True},
    "schmitt_inv": {"inputs": ["A"], "outputs": ["Y"], "check": "logic", "period": SLOW, "schmitt": "Y"},
    "schmitt_buf": {"inputs": ["A"], "outputs": ["X"], "check": "logic", "period": SLOW, "schmitt": "X"},
    # restoring buffers for weak-high (lh: low thresholds) and weak-low (hl: high thresholds) inputs
    "schmitt_buf_lh": {"inputs": ["A"], "outputs": ["X"], "check": "logic", "period": SLOW, "schmitt": "X"},
    "schmitt_buf_hl": {"inputs": ["A"], "outputs": ["X"], "check": "logic", "period": SLOW, "schmitt": "X"},
    # reduced-swing cells: levels within 20% of each rail (swing "reduced"); each output restored by the
    # Schmitt buffer matched to its weak level ("restore": _lh for a weak high, _hl for a weak low)
    "xor_3t": {"inputs": ["A", "B"], "outputs": ["X"], "check": "logic", "period": WEAK, "swing": "reduced", "restore": {"X": "schmitt_buf_hl"}},
    "gdi_f1": {"inputs": ["G", "P"], "outputs": ["Y"], "check": "logic", "period": WEAK, "swing": "reduced", "gdi": "P", "restore": {"Y": "schmitt_buf_hl"}},
    "gdi_f2": {"inputs": ["G", "N"], "outputs": ["Y"], "check": "logic", "period": WEAK, "swing": "reduced", "gdi": None, "restore": {"Y": "schmitt_buf_lh"}},
    "fa_ptl8": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": WEAK,
                "swing": "reduced", "adder": True, "restore": {"SUM": "schmitt_buf_hl", "COUT": "schmitt_buf_lh"}},
    # fa_ptl8 with its Schmitt buffers inside: full swing, proven like every cell
    "fa_ptl8r": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": WEAK, "adder": True},
    # fa_ptl6: B_N and CIN_N are the complements of B and CIN, supplied by the datapath; the vectors
    # drive them so ("complements": pin -> the input it is the complement of)
    "fa_ptl6": {"inputs": ["A", "B", "B_N", "CIN", "CIN_N"], "outputs": ["SUM", "COUT"], "check": "logic",
                "period": WEAK, "swing": "reduced", "adder": True, "complements": {"B_N": "B", "CIN_N": "CIN"},
                "restore": {"SUM": "schmitt_buf_hl", "COUT": "schmitt_buf_lh"}},
    "fa_ptl10": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": WEAK,
                 "swing": "reduced", "adder": True, "restore": {"SUM": "schmitt_buf_hl", "COUT": "schmitt_buf_lh"}},
    "fa_gdi12": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": WEAK,
                 "swing": "reduced", "adder": True, "restore": {"SUM": "schmitt_buf_hl", "COUT": "schmitt_buf_lh"}},
    "fa_serf": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": WEAK,
                "swing": "reduced", "adder": True, "restore": {"SUM": "schmitt_buf_hl", "COUT": "schmitt_buf_lh"}},
    # transmission-gate adders (issue 17): full swing
    "fa_tgh21": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": SLOW, "adder": True},
    # fa_tgh21 with its carry restored by two inverters (the ripple carry is inverter-driven)
    "fa_tgh25": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": SLOW, "adder": True},
    "fa_tg20": {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "period": SLOW, "adder": True},
    "nand2_1": {"inputs": ["A", "B"], "outputs": ["Y"], "check": "logic", "period": SLOW},
    "nand2_2": {"inputs": ["A", "B"], "outputs": ["Y"], "check": "logic"},
    "nor2_1": {"inputs": ["A", "B"], "outputs": ["Y"], "check": "logic", "period": SLOW},
    "aoi21_1": {"inputs": ["A1", "A2", "B1"], "outputs": ["Y"], "check": "logic", "period": SLOW},
    "oai21_1": {"inputs": ["A1", "A2", "B1"], "outputs": ["Y"], "check": "logic", "period": SLOW},
    "mux2_1": {"inputs": ["A0", "A1", "S"], "outputs": ["X"], "check": "logic", "period": SLOW},
    "inv_8": {"inputs": ["A"], "outputs": ["Y"], "check": "logic"},
    "clkbuf_1": {"inputs": ["A"], "outputs": ["X"], "check": "logic"},
    # sequential cells: the vector walk carries the state (the model is simulated on the same walk); "init"
    # vectors come first and set a known state (the model's output is x until then)
    "dlxtp_1": {"inputs": ["D", "GATE"], "outputs": ["Q"], "check": "logic", "period": SLOW,
                "sequential": "latch", "clock": "GATE", "init": [{"D": 0, "GATE": 1}]},
    "dfxtp_1": {"inputs": ["CLK", "D"], "outputs": ["Q"], "check": "logic", "period": SLOW,
                "sequential": "ff", "clock": "CLK", "init": [{"CLK": 0, "D": 0}, {"CLK": 1, "D": 0}]},
    "tap": {"inputs": [], "outputs": [], "check": "tap"},
    "fill_1": {"inputs": [], "outputs": [], "check": "fill"},
    "fill_2": {"inputs": [], "outputs": [], "check": "fill"},
    "fill_4": {"inputs": [], "outputs": [], "check": "fill"},
    "fill_8": {"inputs": [], "outputs": [], "check": "fill"},
}


def function(cell):
    if cell not in FUNCTION:
        raise AvensError(f"unknown cell {cell!r}; known: {', '.join(FUNCTION)}")
    f = dict(FUNCTION[cell])
    f["period"] = per_corner(f.get("period", PERIOD))
    return f
