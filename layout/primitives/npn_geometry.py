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
AMP_EMITTER_BUS = 0.6  # Metal2 across the four emitters
AMP_EMITTER_DROP = 0.6  # Metal3 from each emitter down to the tail's drain
AMP_COLLECTOR_DROP = 0.4  # Metal3 from a collector track to the cascode and the nulling drain
AMP_TAP = 0.5  # via stacks at the ends of the collector drops


def amp_track(net, collector_top, base_bottom):
    """(bottom, top) of one of main_amp's four tracks: C2 and C1 above the row, INN and INP below it."""
    step = AMP_TRACK + AMP_TRACK_SPACE
    above = {"C2": 0, "C1": 1}
    below = {"INN": 0, "INP": 1}
    if net in above:
        low = collector_top + AMP_TRACK_SPACE + above[net] * step
        return low, low + AMP_TRACK
    high = base_bottom - AMP_TRACK_SPACE - below[net] * step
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
