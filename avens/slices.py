"""The three bit slices as data (all lengths in nm).

The n-well and implant edges move with the top (VPWR) rail, LVTN with the bottom (VGND) rail; the
gate-pad row and the pin tracks sit in the middle.  A slice fixes everything vertical that cells must agree on so that they abut and stack:
rails, well/implant/LVTN edges, device rows, the gate-pad band and the li1 pin tracks.
Pin tracks are listed in the same order of roles in every slice (pad row, lower middle, upper
middle, n row, lower p row, upper p row), so the compactor maps track i onto track i.
Cells are drawn once against the source slice `avens_s8`; the taller slices are the same
fields with other numbers (issue 3 retargets cells onto them).
"""
from dataclasses import dataclass, field

from . import AvensError

COLUMN = 460        # column grid, x pitch of the met1 routing grid
TRACK = 340         # y pitch of the met1 routing grid (0.34 um)


@dataclass(frozen=True)
class Slice:
    name: str
    pitches: int            # height in 0.34 um tracks
    nwell_y0: int           # n-well lower edge (n-well runs to the top edge and merges with the mirrored bit)
    implant_y: int          # nsdm below, psdm above (logic cells); the tap cell inverts them
    lvtn_y1: int            # LVTN covers 0..lvtn_y1 (nfet row)
    n_diff_y0: int          # nfet diffusion lower edge
    p_diff_y1: int          # pfet diffusion upper edge
    pad_y: int              # centre of the poly-contact (gate pad) row
    pin_tracks: tuple = field(default=())   # y of the li1 pin tracks (met1 grid rows); [0] is the pad row
    split_pads: tuple = field(default=())   # gate-pad levels beside the middle track: (low, high) licon centres
    rail_w: int = 480       # met1 rail width, centred on each edge
    li_rail_w: int = 170    # li1 rail, centred on each edge
    goal: str = "stretch"   # retarget goal of the library: stretch | narrow | strong (avens/compact.py)
    pad_mid: int = None     # licon centre of the generator's middle gate pads; None: on the pad-row track

    @property
    def mid_pad(self):
        return self.pin_tracks[0] if self.pad_mid is None else self.pad_mid

    @property
    def route_rows(self):
        """Rows of the slot router (every pin track), bottom to top."""
        return tuple(sorted(self.pin_tracks))

    @property
    def height(self):
        return self.pitches * TRACK

    @property
    def n_w_max(self):
        """Widest nfet the row holds (difftap.9 to the n-well)."""
        return self.nwell_y0 - 340 - self.n_diff_y0

    @property
    def p_w_max(self):
        """Widest pfet: the p row may grow down to the gate-pad band (licon.14)."""
        return self.p_diff_y1 - (self.pad_y + 85 + 190)

    def lib(self):
        return self.name


SLICES = {
    "avens_s8": Slice("avens_s8", 8, nwell_y0=1305, implant_y=1070, lvtn_y1=985,
                      n_diff_y0=235, p_diff_y1=2720 - 235, pad_y=1020,
                      pin_tracks=(1190, 850, 1530, 510, 1870, 2210), split_pads=(935, 1410)),
    "avens_s10": Slice("avens_s10", 10, nwell_y0=1305 + 680, implant_y=1070 + 680, lvtn_y1=985,
                       n_diff_y0=235, p_diff_y1=3400 - 235, pad_y=1360,
                       pin_tracks=(1530, 1190, 1870, 510, 2550, 2890), split_pads=(935, 2090)),
    "avens_s12": Slice("avens_s12", 12, nwell_y0=1305 + 1360, implant_y=1070 + 1360, lvtn_y1=985,
                       n_diff_y0=235, p_diff_y1=4080 - 235, pad_y=1700,
                       pin_tracks=(1870, 1530, 2210, 510, 3230, 3570), split_pads=(935, 2770)),
}

SOURCE = "avens_s8"


def _rows_slice(name, goal, pitches, pad_track, pad_mid=None):
    """A slice for the narrow and strong goals: the same rails, pin-track roles and pad band as the
    stretch slices, but the n-well and implant edges sit just above the gate-pad band, so the extra
    height goes to both device rows (the stretch slices give it all to the n-well side, which leaves
    the pfet row at its source width).  The rows are bounded by the pad licons: n-diff keeps licon.14
    below them, p-diff licon.9 + psd.5a above them (as Magic checks it)."""
    h = pitches * TRACK
    mid = pad_track if pad_mid is None else pad_mid
    n_top = min(pad_track, mid) - HALF - 190             # widest n row: licon.14 below the pad licons
    p_bot = max(pad_track, mid) + HALF + 110 + 125       # lowest p row: licon.9 + psd.5a above them
    tracks = (pad_track, pad_track - 340, pad_track + 340, 510, h - 850, h - 510)
    return Slice(name, pitches, nwell_y0=_grid5((n_top + 340 + p_bot - 180) // 2), implant_y=pad_track - 120,
                 lvtn_y1=n_top + 180, n_diff_y0=235, p_diff_y1=h - 235, pad_y=pad_track - 170,
                 pin_tracks=tracks, split_pads=(935, h - 1310), goal=goal, pad_mid=pad_mid)


def _grid5(v):
    return v - v % 5


HALF = 85           # half a licon (licon.1 / 2)
# the goal libraries: <stretch library><n|s>, avens_s12n (narrow), avens_s12s and avens_s10s (strong).
# There is no avens_s10n: at 3.40 um the rows (1.02 um n, 1.315 um p) hold no recipe's fold at the same
# total widths on the 5 nm grid, so it would equal a stretch (reports/retarget.md).
VARIANTS = {name: _rows_slice(name, goal, p, track, mid) for name, goal, p, track, mid in (
    ("avens_s10s", "strong", 10, 1530, None),
    ("avens_s12n", "narrow", 12, 1530, 1500),      # generator pads 30 nm under the track: inv_2 folds
    ("avens_s12s", "strong", 12, 1530, None))}
ALL = {**SLICES, **VARIANTS}


def get_slice(name):
    try:
        return ALL[name]
    except KeyError:
        raise AvensError(f"unknown slice {name!r}; known: {', '.join(ALL)}") from None
