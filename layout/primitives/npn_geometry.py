"""Dimensions of the guarded npn rows in main_amp and neg_r (um), without klayout, for the wiring estimate."""

# npn13G2 PCell of SG13_dev with Nx = 1, boxes about the device's origin. The cell scripts read the real
# PCell and stop if it differs from these, so that the estimate stays true to the drawn rows.
PCELL_NX = 1
PCELL_BOX = (-3.35, -3.33, 3.35, 3.78)
PCELL_BASE = (-0.975, -1.26, 0.975, -1.02)  # Metal1
PCELL_EMITTER = (-0.35, -0.785, 0.35, 0.77)  # Metal1
PCELL_EMITTER_PLATE = (-0.925, -0.785, 0.925, 0.77)  # Metal2
PCELL_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)  # Metal1
PITCH = PCELL_BOX[2] - PCELL_BOX[0]
LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"  # instance letters, as xschem/cells_sch.py names them

# Guard ring
RING_WIDTH = 0.6
RING_CLEARANCE = 0.18  # ring Activ to the PCells' outer pSD, so that the two pSD shapes abut
RING_REACH = RING_CLEARANCE + RING_WIDTH
RING_CONTACT = 0.16
RING_CONTACT_PITCH = 0.6

# main_amp: Metal2 tracks inside the ring, collectors above the row and bases below it
AMP_TRACK = 0.3
AMP_TRACK_SPACE = 0.3
AMP_RISER = 0.3  # Metal1 from a base or collector bar to its track
AMP_LANDING = 0.7  # Via1 pad where a riser meets its track, wide enough for two cuts
AMP_SWAP = 0.6  # the via pads of the track swap lie this far either side of the row's centre
AMP_EMITTER_BUS = 0.6  # Metal2 across the emitters
AMP_EMITTER_VIA = 1.2  # Via2 array on each emitter plate
AMP_EMITTER_DROP = 0.6  # Metal3 from each emitter down to the emitter rail
AMP_EMITTER_RAIL = 0.6  # Metal3 along the tail's drain, under all the drops
AMP_COLLECTOR_DROP = 0.4  # Metal3 from a collector track to the cascode and the nulling drain
AMP_TAP = 0.5  # via stacks at the ends of the collector drops

# Each net has the inner track on one half of the row and the outer one on the other half, and the two nets
# of a pair of tracks change places at the centre. Every device then has one short riser and one long one,
# and each side has as many of both. C1 and INN change tracks over Metal1, C2 and INP over Metal3.
AMP_INNER = {"left": ("C1", "INN"), "right": ("C2", "INP")}
AMP_SWAP_METAL = {"C1": "Metal1", "INN": "Metal1", "C2": "Metal3", "INP": "Metal3"}


def amp_row(n):
    """main_amp's npn row from left to right: QD1, then ABBA n/2 times (A a Q1, B a Q2), then QD2."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 2 or n % 2 or n > len(LETTERS):
        raise ValueError(f"main_amp's pair takes an even count of devices a side from 2 to {len(LETTERS)}, not {n!r}")
    used = {"Q1": 0, "Q2": 0}
    row = ["QD1"]
    for side in ("Q1", "Q2", "Q2", "Q1") * (n // 2):
        row.append(side + LETTERS[used[side]])
        used[side] += 1
    return row + ["QD2"]


def amp_half(offset):
    """The half of the row ("left" or "right") of a device at offset um from the row's centre."""
    return "left" if offset < 0 else "right"


def amp_track(net, half, collector_top, base_bottom):
    """(bottom, top) of a net's track on one half of main_amp's row: C1 and C2 above it, INN and INP below."""
    step = AMP_TRACK + AMP_TRACK_SPACE
    place = 0 if net in AMP_INNER[half] else 1
    if net in ("C1", "C2"):
        low = collector_top + AMP_TRACK_SPACE + place * step
        return low, low + AMP_TRACK
    high = base_bottom - AMP_TRACK_SPACE - place * step
    return high - AMP_TRACK, high


# neg_r: the cross-coupled pair
PAIR_TRACK = 0.8  # Metal2 collector tracks above the row, one for each side
PAIR_TRACK_SPACE = 0.3
PAIR_RISER = 1.2  # Metal1 from a collector bar up to its track
PAIR_BASE_STRAP = 0.84  # Metal1 under a base bar, out to the trunk on its own side
PAIR_BASE_OVERLAP = 0.3  # length of base bar that the strap covers at the bar's outer end
PAIR_TRUNK = 1.2  # Metal3 and Metal4 of A and B, from the PMOS rows down to the cell's bottom edge
PAIR_EMITTER = 1.0  # Metal4 from an emitter plate down to its degeneration resistor
PAIR_EMITTER_VIA = (1.6, 1.4)  # via stack on the emitter plate, Metal2 to Metal4
PAIR_HEAD_PLATE = 1.2  # Metal1 over a resistor's upper head and up from it, under the emitter's via stack
PAIR_RESISTOR_CLEARANCE = 1.0  # resistor implant to the ring's Activ


def pair_tracks(collector_top):
    """(bottom, top) of neg_r's two collector tracks: B's next to the row, A's above it."""
    low = collector_top + PAIR_TRACK_SPACE
    high = low + PAIR_TRACK + PAIR_TRACK_SPACE
    return {"B": (low, low + PAIR_TRACK), "A": (high, high + PAIR_TRACK)}
