"""Sizing of the negative-R cell and its chopper: cell current, RS and switches from alpha and the noise row.

The pair's share of abs(RN) and the switches' on-resistance are characterised in ngspice at every corner
that sign-off runs. The tool then takes the cell current and RS that give the least input noise at the
slow corner while alpha stays above its limit with margin at every corner, at the largest source
resistance and with the bias current high by its tolerance.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import feedback, kit, netlist, relations, spice

CELL = "neg_r"
CHOPPER = "chopper"

ALPHA_LIMIT = 1.15
ALPHA_MARGIN = 0.05
SOURCE_RESISTANCE = 175.0
# The bench's PTAT current is ideal; the bias cell's will not be, and a high current lowers abs(RN).
BIAS_TOLERANCE = 0.10

# Bias: main_amp's IBP diode (two 2 um by 4 um fingers at 5 uA PTAT) sets 2.5 uA in each tail finger. One
# such finger feeds a PMOS diode of two fingers, so every collector-source finger carries 1.25 uA, and a
# tail of n fingers matches two sources of n fingers each.
TAIL_FINGER = (2.0, 4.0)
SOURCE_FINGER = (2.0, 8.0)
SIDE_CURRENT_PER_FINGER = 1.25e-6
LEG_CURRENT = 2.5e-6
FINGERS = range(8, 25)
# The cell's share of the supply at 27 C and 3.3 V (doc/preamp.md, 74 uA at 85 C)
CURRENT_SHARE = 62e-6

DEGENERATION_WIDTH = 2.0
DEGENERATION_LENGTHS = [round(1.0 + 0.1 * k, 1) for k in range(51)]

SWITCH_FINGER = (5.0, 0.45)
SWITCH_FINGERS = range(2, 41)
# Both closed switches in series with the cell may take this share of abs(RN) at the slowest corner
SWITCH_SHARE = 0.10

# Both pairs of switches are off for an instant at one clock edge, and the cell then regenerates with
# C abs(RN); 1 pF across A and B (two MIMs, one each way round) keeps that near 2 ns.
HOLD_SIDE = 18.0

PAIR_CURRENTS = (20e-6, 30e-6)
CHECK_TOLERANCE = 0.10


class NegativeRError(Exception):
    pass


def ptat(current, celsius):
    """A current set at 27 C, as a PTAT source gives it at celsius."""
    return current * relations.kelvin(celsius) / relations.kelvin(27.0)


@dataclass(frozen=True)
class Corner:
    """One corner's characterisation: the pair's share of abs(RN) = a / I + b and its loop noise resistance
    c / I + d, the switch's Ron W and channel charge per um of width (C), and one collector-source finger's
    noise current (A^2/Hz). sheet is the typical rppd sheet over the corner's, which the bias currents follow."""
    name: str
    celsius: float
    pair_slope: float
    pair_offset: float
    noise_slope: float
    noise_offset: float
    switch_ohm_um: float
    switch_charge_um: float
    source_noise: float
    degeneration: feedback.Unit
    unit: feedback.Unit
    sheet: float = 1.0

    def pair(self, side_current):
        """2/gm of the pair at a collector current, with its parasitic resistances (Ohm)."""
        return self.pair_slope / side_current + self.pair_offset

    def pair_noise(self, side_current):
        """The pair's loop noise as a resistance, shot noise and base resistances (Ohm)."""
        return self.noise_slope / side_current + self.noise_offset

    def switch(self, fingers):
        return self.switch_ohm_um / (fingers * SWITCH_FINGER[0])


PAIR_DECK = """* bare cross-coupled npn13G2 pairs at two PTAT currents: open for abs(RN), shorted for their noise
VC vdd 0 {{vdd}}
VR ref 0 {{vdd/2}}
VN nin 0 dc 0 ac 1
RN nin 0 1k
{pairs}
.control
alterparam npn13g2 selft=0
reset
op
ac lin 1 1k 1k
let pair_low = real(v(a1) - v(b1))
let pair_high = real(v(a2) - v(b2))
print pair_low pair_high
* a single frequency leaves one spectrum plot a run and no integrated one
noise v(s3) vn lin 1 100k 100k
noise v(s4) vn lin 1 100k 100k
let short_low = noise1.onoise_spectrum^2
let short_high = noise2.onoise_spectrum^2
print short_low short_high
.endc
.end
"""

# The open pair takes a test current; the shorted pair's differential current is sensed by HS
PAIR = """BA{k} vdd a{k} I={current}*(temper+273.15)/300.15
BB{k} vdd b{k} I={current}*(temper+273.15)/300.15
XQA{k} a{k} b{k} e{k} 0 npn13G2 Nx=1
XQB{k} b{k} a{k} e{k} 0 npn13G2 Nx=1
BT{k} e{k} 0 I=2*{current}*(temper+273.15)/300.15
"""
OPEN = """RA{k} a{k} ref 1g
RB{k} b{k} ref 1g
IX{k} a{k} b{k} dc 0 ac 1
"""
SHORTED = """RA{k} a{k} ref 1g
VS{k} a{k} b{k} 0
HS{k} s{k} 0 VS{k} 1
"""


# The source finger's gate is fed through a filter, so its noise is the finger's own; in the cell the
# diode's noise reaches both sources alike and leaves as common mode.
DEVICE_DECK = """* switch on-resistance and collector-source noise
VC vdd 0 {{vdd}}
VR ref 0 {{vdd/2}}
XS ref vdd s 0 sg13_hv_nmos w=10u l={switch_l}u ng=2
IS 0 s dc 0 ac 1
RS s ref 1g
BD pd 0 I={leg}*(temper+273.15)/300.15
XD pd pd vdd vdd sg13_hv_pmos w={diode_w}u l={source_l}u ng=2
RG pd pg 1g
CG pg vdd 1u
XF d pg vdd vdd sg13_hv_pmos w={source_w}u l={source_l}u ng=1
VD d drain 0
VM drain 0 {{vdd/2}}
HM sense 0 VD 1
VN nin 0 dc 0 ac 1
RN nin 0 1k
.control
op
let switch_charge_um = @n.xs.nsg13_hv_nmos[cgg] * (v(vdd) - v(ref) - @n.xs.nsg13_hv_nmos[vth]) / 10
print switch_charge_um
ac lin 1 1k 1k
let switch_ohm_um = real(v(s) - v(ref)) * 10
print switch_ohm_um
noise v(sense) vn lin 1 1meg 1meg
let source_noise = noise1.onoise_spectrum^2
print source_noise
.endc
.end
"""


def characterise(corner, folder):
    """Pair, switch, source finger and resistor units of the cell at a corner."""
    folder = Path(folder)
    low, high = PAIR_CURRENTS
    pairs = "".join(PAIR.format(k=k, current=current) + OPEN.format(k=k) for k, current in ((1, low), (2, high)))
    pairs += "".join(PAIR.format(k=k, current=current) + SHORTED.format(k=k) for k, current in ((3, low), (4, high)))
    pair = spice.run(PAIR_DECK.format(pairs=pairs), folder / "pair", corner)
    devices = spice.run(DEVICE_DECK.format(switch_l=SWITCH_FINGER[1], leg=LEG_CURRENT, diode_w=2 * SOURCE_FINGER[0],
                                           source_w=SOURCE_FINGER[0], source_l=SOURCE_FINGER[1]),
                        folder / "devices", corner)
    for name, found in (("pair_low", pair), ("pair_high", pair), ("short_low", pair), ("short_high", pair),
                        ("switch_ohm_um", devices), ("switch_charge_um", devices), ("source_noise", devices)):
        if name not in found or not math.isfinite(found[name]) or found[name] <= 0:
            raise spice.SimulationError(f"{folder}: the characterisation gave no positive {name}")
    celsius = corner["temp"]
    current_low, current_high = ptat(low, celsius), ptat(high, celsius)
    slope = (pair["pair_low"] - pair["pair_high"]) / (1 / current_low - 1 / current_high)
    offset = pair["pair_high"] - slope / current_high
    if not slope > 0 or offset < 0:
        raise NegativeRError(f"{corner['name']}: the pair reads {pair['pair_low']:.4g} and {pair['pair_high']:.4g} "
                             f"Ohm, which no 2/gm gives")
    # the pair's loop noise as a resistance: short-circuit current noise times abs(RN) squared, over 4kT
    kt4 = 4 * relations.BOLTZMANN * relations.kelvin(celsius)
    noise_low = pair["short_low"] * pair["pair_low"] ** 2 / kt4
    noise_high = pair["short_high"] * pair["pair_high"] ** 2 / kt4
    noise_slope = (noise_low - noise_high) / (1 / current_low - 1 / current_high)
    return Corner(corner["name"], celsius, slope, offset, noise_slope, noise_high - noise_slope / current_high,
                  devices["switch_ohm_um"], devices["switch_charge_um"], devices["source_noise"],
                  feedback.characterise(corner, folder / "degeneration", DEGENERATION_WIDTH, (1.0, 4.0)),
                  feedback.characterise(corner, folder / "unit"), kit.sheet_ratio(corner))


@dataclass(frozen=True)
class Design:
    fingers: int
    degeneration_length: float
    switch_fingers: int

    @property
    def side_current(self):
        """Collector current of one side at 27 C (A)."""
        return self.fingers * SIDE_CURRENT_PER_FINGER

    @property
    def supply(self):
        """The cell's supply current at 27 C, tail and PMOS bias leg (A)."""
        return 2 * self.side_current + LEG_CURRENT

    def groups(self):
        source_w, source_l = SOURCE_FINGER
        tail_w, tail_l = TAIL_FINGER
        switch_w, switch_l = SWITCH_FINGER
        return {
            CELL: {
                "pair": {"nx": 1},
                "degeneration": {"w": DEGENERATION_WIDTH, "l": self.degeneration_length},
                "tail": {"w": tail_w * self.fingers, "l": tail_l, "ng": self.fingers},
                "pbias_sink": {"w": tail_w, "l": tail_l, "ng": 1},
                "source": {"w": source_w * self.fingers, "l": source_l, "ng": self.fingers},
                "pbias_diode": {"w": 2 * source_w, "l": source_l, "ng": 2},
                "hold": {"w": HOLD_SIDE, "l": HOLD_SIDE},
            },
            CHOPPER: {"switch": {"w": switch_w * self.switch_fingers, "l": switch_l, "ng": self.switch_fingers}},
        }


def figures(design, unit_length, corner, rsrc=0.0, bias=1.0):
    """Hand figures of the cell at one characterised corner, with the bias current scaled by bias and the sheet."""
    current = ptat(design.side_current * bias * corner.sheet, corner.celsius)
    rs = 2 * corner.degeneration.resistance(design.degeneration_length)
    pair = corner.pair(current)
    rn = relations.negative_resistance(rs, 2 / pair)
    ron = corner.switch(design.switch_fingers)
    r = corner.unit.resistance(unit_length) / feedback.PARALLEL
    rf = r * feedback.PARALLEL * feedback.SERIES
    alpha = relations.matching(rn, ron, r, rsrc, rf)
    return {"rs": rs, "pair": pair, "pair_noise": corner.pair_noise(current), "rn": rn, "ron": ron, "rn_eff": rn - 2 * ron, "r": r, "rf": rf,
            "alpha": alpha, "current": current}


def noise(design, unit_length, corner, amplifier):
    """Input noise of the preamplifier with the cell (V^2/Hz) and its parts, at rsrc = 0.

    amplifier is the raw main path (V^2/Hz). Only white noise is counted for the cell, because its
    chopper moves the flicker noise of its devices to 120 kHz.
    """
    hand = figures(design, unit_length, corner)
    r, rf, alpha = hand["r"], hand["rf"], hand["alpha"]
    cell = relations.cell_noise(r, rf, hand["rs"], hand["pair_noise"], hand["ron"], alpha, corner.celsius)
    sources = relations.collector_noise(r, corner.source_noise * design.fingers)
    total = relations.eq9_input_noise(r, rf, corner.celsius, amplifier, alpha, cell + sources)
    return {"total": total, "cell": cell, "sources": sources, "amplifier": relations.attenuation(alpha) * amplifier,
            "alpha": alpha}


def worst_alpha(design, unit_length, corners):
    """The least alpha over corners at the largest source resistance, bias high by its tolerance."""
    return min((figures(design, unit_length, corner, SOURCE_RESISTANCE, 1 + BIAS_TOLERANCE)["alpha"], corner.name)
               for corner in corners.values())


def switch_fingers(design_fingers, degeneration_length, corners):
    """The fewest switch fingers whose two on-resistances stay within their share of abs(RN) at every corner."""
    for count in SWITCH_FINGERS:
        probe = Design(design_fingers, degeneration_length, count)
        if all(2 * corner.switch(count) <= SWITCH_SHARE * figures(probe, 1.0, corner)["rn"]
               for corner in corners.values()):
            return count
    return None


def size(unit_length, corners, slow_name, amplifier, share=CURRENT_SHARE):
    """The design of least input noise at the slow corner that keeps alpha above its limit with margin, within
    share (A at 27 C)."""
    best = None
    for fingers in FINGERS:
        if Design(fingers, 1.0, 1).supply > share:
            continue
        for length in DEGENERATION_LENGTHS:
            count = switch_fingers(fingers, length, corners)
            if count is None:
                continue
            design = Design(fingers, length, count)
            alpha, _ = worst_alpha(design, unit_length, corners)
            if alpha < ALPHA_LIMIT + ALPHA_MARGIN:
                continue
            total = noise(design, unit_length, corners[slow_name], amplifier)["total"]
            key = (round(total * 1e18, 4), design.supply, count)
            if best is None or key < best[0]:
                best = (key, design)
    if best is None:
        raise NegativeRError(f"no cell current within {share * 1e6:.1f} uA keeps alpha at "
                             f"{ALPHA_LIMIT + ALPHA_MARGIN:.2f} at every corner")
    return best[1]


def switch_charge(design, corner):
    """Channel charge of one closed switch (C): Cgg (VDD/2 - Vth), what each clock edge moves."""
    return corner.switch_charge_um * SWITCH_FINGER[0] * design.switch_fingers


CELL_DECK = """* neg_r through its chopper, abs(RN) from an AC run
{cells}
VC vdd 0 {{vdd}}
VR ref 0 {{vdd/2}}
VCK ck 0 {{vdd}}
VCKB ckb 0 0
BIB vdd nb I=5u*(temper+273.15)/300.15
XMB nb nb 0 0 sg13_hv_nmos w=4u l=4u ng=2
XNR ra rb nb vdd 0 neg_r
XCH ra rb ck ckb p n 0 chopper
RP p ref 1k
RN n ref 1k
* IX draws 1 A out of P, so v(P) - v(N) is minus the impedance of the 2 kOhm and the cell in parallel
IX p n dc 0 ac 1
.control
alterparam npn13g2 selft=0
reset
op
let gm_q1 = @q.xnr.xq1.qnpn13g2[gm]
let gm_q2 = @q.xnr.xq2.qnpn13g2[gm]
let ic_q1 = @q.xnr.xq1.qnpn13g2[ic]
print gm_q1 gm_q2 ic_q1
ac lin 1 1k 1k
let rn_eff = 1/(1/2000 + 1/real(v(p) - v(n)))
print rn_eff
.endc
.end
"""


def compare(label, predicted, simulated, tolerance=CHECK_TOLERANCE):
    """None when simulated is within tolerance of predicted, else a line with both numbers."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        raise NegativeRError(f"{label}: cannot compare {predicted!r} with {simulated!r}")
    error = predicted / simulated - 1
    if abs(error) > tolerance:
        return f"{label}: predicted {predicted:.4g}, simulated {simulated:.4g} ({error:+.1%}, tolerance {tolerance:.0%})"
    return None


def confirm(design, unit_length, characterised, spec_corners, sizes_table, root, folder):
    """abs(RN) - 2 Ron of the relation against an AC run of the cell through its chopper at three corners."""
    cells = "".join(netlist.fill(netlist.xschem_netlist(Path(root) / f"xschem/{cell}.sch"), cell, sizes_table)
                    for cell in (CELL, CHOPPER))
    rows, misses = [], []
    for corner in spec_corners:
        found = spice.run(CELL_DECK.format(cells=cells), Path(folder) / corner["name"], corner)
        for name in ("rn_eff", "gm_q1", "gm_q2"):
            if name not in found:
                raise spice.SimulationError(f"{folder}: the cell run printed no {name}")
        hand = figures(design, unit_length, characterised[corner["name"]])
        from_op = relations.negative_resistance(hand["rs"], 2 / (1 / found["gm_q1"] + 1 / found["gm_q2"])) - 2 * hand["ron"]
        for what, predicted in (("abs(RN) - 2 Ron, characterised pair (Ohm)", hand["rn_eff"]),
                                ("abs(RN) - 2 Ron, gm of the .op (Ohm)", from_op)):
            rows.append((corner["name"], what, predicted, found["rn_eff"]))
            miss = compare(f"{corner['name']}, {what}", predicted, found["rn_eff"])
            if miss:
                misses.append(miss)
    if misses:
        raise NegativeRError("the negative-R cell misses:\n  " + "\n  ".join(misses))
    return rows
