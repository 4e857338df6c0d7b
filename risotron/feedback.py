"""Sizing of the rppd feedback array: R from its noise line at the slow corner, RF in units of R."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import relations, spice

CELL = "feedback"

# R is PARALLEL units side by side and RF is SERIES units in a chain, so RF/R = PARALLEL x SERIES
# whatever the heads and the sheet do. Both counts are even, so every resistor splits evenly about the
# centre of one mirrored row.
PARALLEL = 2
SERIES = 50
DUMMIES = 2
WIDTH = 1.0
LENGTH_STEP = 0.05
LENGTHS = (2.0, 6.0)

# R and RF of both sides at the slow corner, referred to the input
LINE = 4.7e-9


class FeedbackError(Exception):
    pass


def gain_ratio(spec):
    """RF/R of the gain row's centre; the unit counts must give it exactly."""
    row = spec.rows["gain"]
    ratio = 10 ** ((row["min"] + row["max"]) / 40)
    if abs(ratio - PARALLEL * SERIES) > 1e-6 * ratio:
        raise FeedbackError(f"the gain row's centre asks RF/R = {ratio:.4g}, the array gives "
                            f"{PARALLEL} x {SERIES} = {PARALLEL * SERIES}")
    return PARALLEL * SERIES


def arrangement():
    """Unit labels along the row, left to right: RP and RN are R to XP and XN, FP and FN are RF.

    The row is mirrored about its centre, so every resistor has its centroid there, and the RF units
    of the two sides alternate so that a gradient along the row shifts both alike.
    """
    half = ["FP", "FN"] * (SERIES // 2) + ["RP", "RN"] * (PARALLEL // 2)
    return ["D"] * DUMMIES + half + half[::-1] + ["D"] * DUMMIES


def noise_density(unit, gain, celsius):
    """R and RF of both sides referred to the input, V^2/Hz: 8kT R (1 + R/RF)."""
    resistance = unit / PARALLEL
    return 8 * relations.BOLTZMANN * relations.kelvin(celsius) * resistance * (1 + 1 / gain)


@dataclass(frozen=True)
class Unit:
    """One unit at a corner: R = slope L + heads, in Ohm with L in um."""
    slope: float
    heads: float

    def resistance(self, length):
        return self.slope * length + self.heads


UNIT_DECK = """* rppd unit at two lengths
V1 a 0 0.1
XR1 a 0 0 rppd w={w}u l={short}u m=1 b=0
V2 b 0 0.1
XR2 b 0 0 rppd w={w}u l={long}u m=1 b=0
.control
op
let r_short = 0.1 / abs(i(v1))
let r_long = 0.1 / abs(i(v2))
print r_short r_long
.endc
.end
"""


def characterise(corner, folder, width=WIDTH, lengths=LENGTHS):
    """Unit resistance against length at a corner, from an operating point of two lengths."""
    short, long = lengths
    figures = spice.run(UNIT_DECK.format(w=width, short=short, long=long), Path(folder), corner)
    if "r_short" not in figures or "r_long" not in figures:
        raise spice.SimulationError(f"{folder}: the unit run printed no r_short or r_long")
    slope = (figures["r_long"] - figures["r_short"]) / (long - short)
    heads = figures["r_short"] - slope * short
    if not slope > 0 or heads < 0:
        raise FeedbackError(f"{corner['name']}: the unit reads {figures['r_short']:.4g} and "
                            f"{figures['r_long']:.4g} Ohm, which no sheet and heads give")
    return Unit(slope, heads)


def size(spec, units):
    """Longest unit on the length grid whose R and RF stay on the line at the slow corner."""
    gain = gain_ratio(spec)
    slow = spec.slow
    unit = units[slow["name"]]
    budget = LINE ** 2
    largest = budget / noise_density(1.0, gain, slow["temp"])
    length = round(math.floor((largest - unit.heads) / unit.slope / LENGTH_STEP) * LENGTH_STEP, 3)
    if length < 0.5:
        raise FeedbackError(f"the line of {LINE * 1e9:.1f} nV leaves a unit shorter than 0.5 um")
    if noise_density(unit.resistance(length), gain, slow["temp"]) > budget:
        raise FeedbackError("the chosen unit is over its line")
    return length


def groups(length):
    return {"unit": {"w": WIDTH, "l": length}}
