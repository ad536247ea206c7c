from dataclasses import dataclass

from gauvra.sizer import SizerError

REFERENCE_CURRENT = 10e-6  # A, ibias_n into XMNB and ibias_p out of XMPB
MIN_MIRROR_WIDTH = 16.0  # um total, below it the corner threshold shift tracks width
BIN_MARGIN = 0.05
L_EDGES = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
W_EDGES = (0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 1010.0)
FINGER_GRID = 0.01  # um, per-finger width and length grid
HELPERS = ("XM1H", "XM2H")  # start-up helpers, left as drawn
# The fold sources carry this share less than the pair, the sink and the DDA
# draw from them. With no deficit the whole biquad put its outputs 5 mV low at
# tt, 14 mV low at ff_hot and 2 mV high at ss_cold, and less source current
# raises them, so about 2 uA of deficit centres the three corners.
FOLD_SHARE = 0.006


@dataclass(frozen=True)
class Group:
    instances: tuple
    kind: str  # "n" or "p"
    width: str  # variable of the per-finger width
    length: str
    fingers: str | int  # variable or fixed count
    family: str = ""  # mirror family, "n" or "p"
    scale: float = 1.0  # total width over fingers times per-finger width


# Mirror families share one per-finger width and one length with their
# reference, so every ratio is a finger count. The folding-node sources
# mirror a PMOS diode (XMPF) fed from the NMOS family, so the folding-node
# balance holds in NMOS finger units.
GROUPS = {
    "xmnb": Group(("XMNB",), "n", "wn", "ln", "nb", "n"),
    "xmnf": Group(("XMNF",), "n", "wn", "ln", "nr", "n"),
    "xmt": Group(("XMT",), "n", "wn", "ln", "nt", "n"),
    "xmn9": Group(("XMN9", "XMN10"), "n", "wn", "ln", "n9", "n"),
    "xmtcm": Group(("XMTA2", "XMTA1", "XMTB1", "XMTB2"), "n", "wn", "ln", "ncm", "n"),
    "xmpf": Group(("XMPF",), "p", "wr", "lf", "pr", "r"),
    "xmp3": Group(("XMP3", "XMP4"), "p", "wr", "lr", "n3", "r"),
    "xmpb": Group(("XMPB",), "p", "wp", "lp", "pb", "p"),
    "xmpc": Group(("XMPC",), "p", "wp", "lp", "pc", "p"),
    "xmp13": Group(("XMP13", "XMP14"), "p", "wp", "lp", "n13", "p"),
    "xm1": Group(("XM1", "XM2"), "n", "w1", "l1", 40),
    "xmp5": Group(("XMP5", "XMP6"), "p", "w5", "l5", 6),
    "xmn7": Group(("XMN7", "XMN8"), "n", "w7", "l7", 1),
    "xmn11": Group(("XMN11", "XMN12"), "n", "w11", "l11", 5),
    "xmnbc": Group(("XMNBC",), "n", "wnbc", "lnbc", 1),
    "xmnfc": Group(("XMNFC",), "n", "wnfc", "lnfc", 1),
    "xmpbc": Group(("XMPBC",), "p", "wpbc", "lpbc", 1),
    "xmpfc": Group(("XMPFC",), "p", "wpfc", "lpfc", 1),
    "xmnc": Group(("XMNC",), "n", "wc", "lc", 1),
    # four fingers a vcm-side half keep each finger within the latch-up tap distance
    "xma2": Group(("XMA2P", "XMA2N", "XMB2P", "XMB2N"), "n", "wa", "la", 4),
    "xma1": Group(("XMA1", "XMB1"), "n", "wa", "la", 8),  # DDA sense side, twice the vcm side
}

# Fixed finger counts: the references, the fold reference branch and the CMFB tails
FIXED_FINGERS = {"nb": 2, "nr": 2, "pr": 2, "pb": 2, "pc": 2, "ncm": 12}
MIRROR_FINGERS = ("nt", "n9", "n3", "n13")

# XMPF may take a length a little off its mirrors' once the fingers are whole,
# which trims the folding-node balance finer than one finger.
REFERENCE_TRIM = 0.03
TRIM_GRID = 0.005  # um, the manufacturing grid

# START POINT
# The hand-sized OTA moved inside the BSIM4 bins (no length on an edge) and
# onto two-finger references, so that every mirror reaches 16 um. Widths are
# per finger, and the folded devices start at their hand-sized totals. The bin of
# each length is kept for the whole run. The input pair sits in the 0.5 to
# 1 um bin because its transcapacitance zero, near its own f_T, costs more
# phase margin at 2 um than the flicker noise that the shorter device adds.
START = {
    "wn": 8.0, "ln": 3.0, "wr": 8.0, "lr": 1.8, "lf": 1.8, "wp": 8.0, "lp": 0.8,
    "nt": 60.0, "n9": 12.0, "n3": 54.0, "n13": 50.0,
    "w1": 10.0, "l1": 0.8, "w5": 10.0, "l5": 0.35, "w7": 24.0, "l7": 0.6,
    "w11": 8.0, "l11": 0.35, "wnbc": 8.0, "lnbc": 1.2, "wnfc": 8.0, "lnfc": 1.2,
    "wpbc": 10.0, "lpbc": 0.6, "wpfc": 10.0, "lpfc": 0.6, "wc": 0.6, "lc": 2.5,
    "wa": 62.5, "la": 2.5, "cc": 2.9e-12, "rz": 800.0,
}


def bin_of(value, edges, what):
    """Lower and upper edge of the bin holding value, which must clear both by the margin."""
    for low, high in zip(edges, edges[1:]):
        if low * (1 + BIN_MARGIN) <= value <= high * (1 - BIN_MARGIN):
            return low, high
    raise SizerError(f"{what} = {value:g} um is not inside a BSIM4 bin with a {BIN_MARGIN:.0%} margin")


def start_bins():
    """The bin of every free width and length, fixed from the start point for the whole run."""
    bins = {}
    for name, group in GROUPS.items():
        bins[group.length] = bin_of(START[group.length], L_EDGES, f"{name} L")
        width = START[group.width] * group.scale
        bins[(name, "w")] = bin_of(width, W_EDGES, f"{name} per-finger W")
    return bins


def geometry(x):
    """Total W, L and finger count of every group. x holds numbers or GP variables,
    and the fixed finger counts too."""
    sizes = {}
    for name, group in GROUPS.items():
        count = x[group.fingers] if isinstance(group.fingers, str) else group.fingers
        sizes[name] = (count * x[group.width] * group.scale, x[group.length], count)
    return sizes
