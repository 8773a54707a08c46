"""laygo2 templates for the two devices, the contacts and the well/substrate taps.

Each template is a laygo2 `UserDefinedTemplate` whose instances are `VirtualInstance`s holding
laygo2 `Rect`s in instance coordinates (nm).  Every dimension comes from avens.tech.rules.
Device origin: x = centre of the first diffusion contact, y = lower edge of the diffusion.
"""
import numpy as np
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ..tech.rules import rule
from ..slices import COLUMN

DEVICES = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8"}
HALF = rule("licon.1") // 2          # 85: half a contact
GATE_PITCH = COLUMN                  # contact, gate, contact ... one column per finger


def _r(x0, y0, x1, y1, layer, purpose="drawing", net=None):
    return Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, purpose], netname=net)


def contact_stack(window, align="centre"):
    """licon y positions (lower edges) filling window=(y0, y1) at licon.1/licon.2 pitch; centred, or
    pushed to the window's 'top' or 'bottom' (keeps the strip's li1 off the routing row next to the
    gate-pad band)."""
    y0, y1 = window
    size, space = rule("licon.1"), rule("licon.2")
    n = (y1 - y0 + space) // (size + space)
    if n < 1:
        raise ValueError(f"contact window {window} holds no licon (licon.1)")
    span = n * size + (n - 1) * space
    start = y1 - span if align == "top" else y0 if align == "bottom" else y0 + ((y1 - y0 - span) // 2) // 5 * 5
    return [start + i * (size + space) for i in range(n)]


def mos_geometry(params):
    """Rects of one multi-finger device: diff, gates with end-caps, diffusion contacts and their li1."""
    nf, w = params["nf"], params["w"]
    l = params.get("l", rule("poly.1a"))
    window = params["window"]                      # licon y window, relative to the diff lower edge
    encl_x = rule("licon.5c")                      # diff past the outer contacts
    els = {}
    x_end = nf * GATE_PITCH
    els["diff"] = _r(-HALF - encl_x, 0, x_end + HALF + encl_x, w, "diff")
    for i in range(nf):
        gx = GATE_PITCH // 2 + i * GATE_PITCH
        els[f"g{i}"] = _r(gx - l // 2, -rule("poly.8"), gx + l // 2, w + rule("poly.8"), "poly")
    ys = contact_stack(window)
    for j in range(nf + 1):
        cx = j * GATE_PITCH
        for k, y in enumerate(ys):
            els[f"c{j}_{k}"] = _r(cx - HALF, y, cx + HALF, y + rule("licon.1"), "licon1")
        els[f"li{j}"] = _r(cx - HALF, ys[0] - rule("li.5"), cx + HALF, ys[-1] + rule("licon.1") + rule("li.5"), "li1")
    return els


def _mos_bbox(params):
    nf, w = params["nf"], params["w"]
    return np.array([[-HALF - rule("licon.5c"), 0], [nf * GATE_PITCH + HALF + rule("licon.5c"), w]])


def _mos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    return VirtualInstance(name=name, libname="avens", cellname=DEVICES[params["kind"]], xy=np.array([0, 0]),
                           native_elements=mos_geometry(params), transform=transform, pins={}, params=params)


MOS = UserDefinedTemplate(_mos_bbox, lambda p: {}, _mos_generate, name="mos")


def tap_geometry(params):
    """A well or substrate tap: tap diffusion with a licon stack and li1 strap (x centred on 0)."""
    w, h = params["w"], params["h"]
    els = {"tap": _r(-w // 2, 0, w // 2, h, "tap")}
    ys = contact_stack((rule("licon.7"), h - rule("licon.7")))
    for k, y in enumerate(ys):
        els[f"c{k}"] = _r(-HALF, y, HALF, y + rule("licon.1"), "licon1")
    els["li"] = _r(-HALF, ys[0] - rule("li.5"), HALF, ys[-1] + rule("licon.1") + rule("li.5"), "li1")
    return els


TAP = UserDefinedTemplate(lambda p: np.array([[-p["w"] // 2, 0], [p["w"] // 2, p["h"]]]), lambda p: {},
                          lambda name=None, shape=None, pitch=None, transform="R0", params=None: VirtualInstance(
                              name=name, libname="avens", cellname="tap", xy=np.array([0, 0]),
                              native_elements=tap_geometry(params), transform=transform, pins={}, params=params),
                          name="tap")


def poly_contact(x, y):
    """Gate pad: licon on poly (licon.8/8a enclosure), its li1, centred on (x, y)."""
    ex, ey = rule("licon.8"), rule("licon.8a")
    return {
        "poly": _r(x - HALF - ex, y - HALF - ey, x + HALF + ex, y + HALF + ey, "poly"),
        "licon": _r(x - HALF, y - HALF, x + HALF, y + HALF, "licon1"),
        "li": _r(x - HALF, y - HALF - rule("li.5"), x + HALF, y + HALF + rule("li.5"), "li1"),
    }


def mcon(x, y):
    """li1-met1 contact centred on (x, y) with met1 enclosure m1.4 / m1.5."""
    return {
        "mcon": _r(x - HALF, y - HALF, x + HALF, y + HALF, "mcon"),
        "met1": _r(x - HALF - rule("m1.4"), y - HALF - rule("m1.5"), x + HALF + rule("m1.4"), y + HALF + rule("m1.5"), "met1"),
    }
