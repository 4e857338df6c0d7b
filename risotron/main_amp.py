"""Sizing of main_amp for noise and area, and its confirmation against ngspice before the sizes are used.

The raw main path is budgeted device by device at the slow corner. The tail is the fewest unit fingers
that keep the npn pair on its line, and the mirror and the nulling pair are the least gate area that
meets their lines, the mirror also within its Vsg headroom. CS follows the gain row's bandwidth and the
second stage follows Eq. 10. Each prediction is then compared with an operating point and a .noise run
of the schematic at the typical and slow corners, at the design's bias and at half of it.
"""

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import devices, fit, kit, netlist, noise, relations, spice

CELL = "main_amp"
FREQUENCY = devices.FREQUENCY

# Bias: 5 uA into a two-finger NMOS diode, so one 2 um by 4 um finger carries 2.5 uA; IBP is PTAT
BIAS = 5e-6
UNIT = BIAS / 2
PTAT_REFERENCE = 300.15

# Raw main path at the slow corner, one line a group (V/sqrt(Hz)); the rest takes its share of the row
LINES = {"pair": 5.9e-9, "mirror": 4.0e-9, "null_pair": 2.0e-9}

# The mirror's Vsg at the slow corner: D2 must stay 0.1 V above C2 (about 1.62 V at VDD = 3.0 V), and
# 0.03 V is left for mismatch
VSG_MAX = 1.25
MIRROR_FINGERS = 4
MIRROR_LENGTHS = [8, 10, 12, 14, 16, 18, 20, 22, 25, 28, 30]
NULL_LENGTHS = [4, 8, 10, 12, 14, 16, 18, 20, 22, 25, 28, 30]
NULL_WIDTHS = [1 + 0.5 * k for k in range(15)] + [float(width) for width in range(9, 61)]
# aux_amp's integrator swings VY to about REF + 0.4 V (review row 56), and VYP sits at REF, so the nulling
# pair is steered by at most VY_HEADROOM. Its Vgs at the slow corner must leave the nulling tail MTY in
# saturation at VDD = 3.0 V (review row 28). The kit's npn13G2 has 10% area mismatch an instance (one
# sigma) whatever its emitter count.
VY_HEADROOM = 0.35
NULL_VGS_MAX = 1.15
AREA_MISMATCH = 0.10
OFFSET_SIGMAS = 3.0
NULL_FINGERS = 2
TAIL_FINGERS = range(10, 25)

# Second stage: the pole gm6/CL is left at GBW, where RZ's zero cancels it, and M6 takes the width of
# least current, in 10 um fingers
STAGE2_LENGTH = 0.5
STAGE2_WIDTHS = [60.0, 80.0, 100.0]
OUTPUT_POLE_RATIO = 1.0

# Preamplifier around main_amp until the feedback array is sized: R = 500 Ohm, RF = 50 kOhm, and the
# specification's load of 10 pF
R_IN, R_F = 500.0, 50e3
LOAD = 10e-12
GAIN_FREQUENCY = 20e3
# Share of the gain row's lower margin left to the one-pole droop at 20 kHz. The closed loop loses about
# 0.05 dB more than one pole at ss_hot_low, and the rppd ratio of the feedback array takes some of the rest.
DROOP_SHARE = 0.6
ZERO_RES_WIDTH = 1.0
RPPD_END = 35e-6          # rppd head resistance, Ohm m, divided by the width (kit model rzspec)
MIM_EDGE = 40e-18         # cap_cmim edge capacitance, F/um (kit model CJSW)
MIM_MAX_SIDE = 75.0       # MIM.g: 5625 um2 a device

# Kept as drawn
FIXED = {
    "bias_diode": {"w": 4.0, "l": 4.0, "ng": 2},
    "pair": {"nx": 1},
    "cascode": {"w": 20.0, "l": 0.5, "ng": 8},
    "cascode_diode": {"w": 2.5, "l": 0.5, "ng": 1},
    "cascode_shift": {"w": 8.0, "l": 0.5, "ng": 2},
    "cascode_source": {"w": 8.0, "l": 4.0, "ng": 2},
    "pbias_sink": {"w": 2.0, "l": 4.0, "ng": 1},
    "pbias_diode": {"w": 8.0, "l": 4.0, "ng": 2},
    "null_tail": {"w": 2.0 * NULL_FINGERS, "l": 4.0, "ng": NULL_FINGERS},
}

ORDER = ("bias_diode", "tail", "pair", "cascode", "cascode_diode", "cascode_shift", "cascode_source", "pbias_sink",
         "pbias_diode", "mirror", "null_pair", "null_tail", "stage2", "stage2_load", "zero_res", "comp_cap")
LETTERS = "abcdefghijklmnopqrstuvwxyz"
MIRROR = ("xdut.xmp1", "xdut.xmp2")
NULL = ("xdut.xmn1", "xdut.xmn2")
TOLERANCE = 0.10

CHARACTERISED = {"pmos": [STAGE2_LENGTH, 4] + MIRROR_LENGTHS, "nmos": sorted({4, *NULL_LENGTHS})}
NPN_CURRENTS = [1e-6 + 0.5e-6 * k for k in range(35)]
# nulling pair source: VY near VDD/2 less its Vgs
NULL_SOURCE = 0.75


class ConfirmError(Exception):
    pass


def pair_devices(instances):
    """Probe names of the pair's npn13G2, instances a side, in xschem/cells_sch.py's naming."""
    return tuple(f"xdut.xq{side}{LETTERS[k]}" for side in (1, 2) for k in range(instances))


@dataclass(frozen=True)
class Design:
    tail: int
    mirror: tuple           # (w, l) um
    null_pair: tuple        # (w, l) um
    load: int               # second-stage load fingers
    stage2_width: float     # um of M6
    cap_side: float         # um, each of the two MIMs
    zero_length: float      # um of rppd at ZERO_RES_WIDTH
    instances: int = 2      # npn instances a side
    notes: dict = field(default_factory=dict, compare=False)

    def groups(self):
        table = {name: dict(values) for name, values in FIXED.items()}
        table["pair"] = {"nx": 1, "n": self.instances}
        table["tail"] = {"w": 2.0 * self.tail, "l": 4.0, "ng": self.tail}
        table["mirror"] = {"w": self.mirror[0], "l": self.mirror[1], "ng": MIRROR_FINGERS}
        table["null_pair"] = {"w": self.null_pair[0], "l": self.null_pair[1], "ng": 1}
        table["stage2"] = {"w": self.stage2_width, "l": STAGE2_LENGTH, "ng": round(self.stage2_width / 10)}
        table["stage2_load"] = {"w": 2.0 * self.load, "l": 4.0, "ng": self.load}
        table["zero_res"] = {"w": ZERO_RES_WIDTH, "l": self.zero_length}
        table["comp_cap"] = {"w": self.cap_side, "l": self.cap_side}
        return {group: table[group] for group in ORDER}


def currents(design, corner, scale=1.0):
    """Branch currents (A) at a corner with the bias currents times scale."""
    unit = UNIT * scale
    ptat = unit * relations.kelvin(corner["temp"]) / PTAT_REFERENCE
    tail = design.tail * ptat
    stack = unit
    pair = tail - stack
    null = NULL_FINGERS * unit
    stage2 = design.load * unit
    side = pair / 2
    return {
        "pair": pair, "side": side, "collector": side / design.instances, "null": null, "mirror": side + null / 2,
        "stage2": stage2,
        # MP1, MP2, MPC, MPB and M6, and the bench's two bias sources, all from VDD
        "supply": pair + null + stack + unit + stage2 + BIAS * scale * (1 + ptat / unit),
    }


def predict(design, corner, tables, scale=1.0):
    """Operating point and raw noise (V^2/Hz a device) of main_amp at a corner."""
    name, celsius = corner["name"], corner["temp"]
    flow = currents(design, corner, scale)
    npn = tables["npn", name]
    gm_side = design.instances * npn.gm(flow["collector"])
    pair = relations.pair_device_noise(flow["collector"], design.instances, npn.noise_resistance(flow["collector"]),
                                       celsius)
    mirror = tables["pmos", name].input_noise(*design.mirror, flow["mirror"], gm_side)
    null = tables["nmos", name].input_noise(*design.null_pair, flow["null"] / 2, gm_side)
    stage2 = tables["pmos", name].operating_point(design.stage2_width, STAGE2_LENGTH, flow["stage2"])
    noise_by_device = {}
    for device in pair_devices(design.instances):
        noise_by_device[device] = pair
    for device in MIRROR:
        noise_by_device[device] = mirror["flicker"] + mirror["thermal"]
    for device in NULL:
        noise_by_device[device] = null["flicker"] + null["thermal"]
    return {
        "currents": flow, "gm_side": gm_side, "mirror": mirror, "null": null, "stage2": stage2,
        "noise": noise_by_device, "total": math.sqrt(sum(noise_by_device.values())),
    }


def group_noise(prediction, devices_of_group):
    return math.sqrt(sum(prediction["noise"][device] for device in devices_of_group))


def _cap_side(capacitance, density):
    """Side (um) of a square MIM: density s^2 + 4 MIM_EDGE s = capacitance, on a 0.5 um grid."""
    side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * density * capacitance)) / (2 * density)
    return round(side * 2) / 2


def _least_area(table, lengths, widths, current, gm_input, line, vgs_max=None, least_gm=False):
    """(W, L) of least gate area whose two devices meet line, or None; a device outside the fits is skipped.

    With least_gm the pair of least transconductance that meets line and vgs_max is taken instead, for
    the nulling pair, whose gm sets the offset loop's gain.
    """
    best = None
    for length in lengths:
        for width in widths:
            try:
                device = table.input_noise(width, length, current, gm_input)
            except fit.RangeError:
                continue
            if vgs_max is not None and device["vgs"] > vgs_max:
                continue
            if math.sqrt(2 * (device["flicker"] + device["thermal"])) <= line:
                key = (device["gm"], width * length) if least_gm else (width * length,)
                if best is None or key < best[0]:
                    best = (key, (width, float(length)))
                if not least_gm:
                    break
    return best and best[1]


def size(spec, tables):
    """The design at the least gate area that meets every line at the slow corner."""
    slow, typical = spec.slow, spec.typical
    celsius = slow["temp"]
    probe = Design(0, (0, 0), (0, 0), 0, 0, 0, 0)
    notes = {}

    # Tail: fewest fingers that keep the pair on its line. The nulling pair is the one of least gm on its
    # line whose Vgs leaves MTY its headroom; then the fewest instances a side whose offset stays within the
    # range that VY's headroom steers, at three sigma, and the tail and pair again for that count.
    npn = tables["npn", slow["name"]]
    nmos = tables["nmos", slow["name"]]
    instances = 2
    for _ in range(4):
        tail = _least_tail(probe, instances, npn, slow)
        flow = currents(replace(probe, tail=tail, instances=instances), slow)
        gm_side = instances * npn.gm(flow["collector"])
        null_pair = _least_area(nmos, NULL_LENGTHS, NULL_WIDTHS, flow["null"] / 2, gm_side, LINES["null_pair"],
                                NULL_VGS_MAX, least_gm=True)
        if null_pair is None:
            raise ConfirmError(f"no nulling pair within the characterised sizes meets {LINES['null_pair'] * 1e9:.1f} "
                               f"nV with Vgs at most {NULL_VGS_MAX} V")
        vov = nmos.operating_point(*null_pair, flow["null"] / 2)["vov"]
        null_range = relations.steered_fraction(VY_HEADROOM, vov) * flow["null"] / gm_side
        try:
            needed = relations.pair_instances(null_range, celsius, AREA_MISMATCH, OFFSET_SIGMAS)
        except ValueError as error:
            raise ConfirmError(f"the nulling range of {null_range * 1e3:.2f} mV at {slow['name']}: {error}") from None
        if needed <= instances:
            break
        instances = needed
    else:
        raise ConfirmError("the pair's instances a side do not settle")
    notes["instances"] = instances
    notes["null_range"] = null_range
    notes["offset_sigma"] = relations.pair_offset_sigma(instances, celsius, AREA_MISMATCH)

    # Mirror within its Vsg headroom, and the nulling pair
    mirror_widths = [float(width) for width in range(4 * MIRROR_FINGERS, 100 * MIRROR_FINGERS + 1, MIRROR_FINGERS)]
    mirror = _least_area(tables["pmos", slow["name"]], MIRROR_LENGTHS, mirror_widths, flow["mirror"], gm_side,
                         LINES["mirror"], VSG_MAX)
    if mirror is None:
        raise ConfirmError(f"no mirror within the characterised sizes meets {LINES['mirror'] * 1e9:.1f} nV "
                           f"with Vsg at most {VSG_MAX} V")

    # Bandwidth from the gain row's lower margin
    gain_row = spec.rows["gain"]
    nominal = 20 * math.log10(R_F / R_IN)
    droop = (nominal - gain_row["min"]) * DROOP_SHARE
    if droop <= 0:
        raise ConfirmError(f"the gain row's minimum {gain_row['min']} dB leaves no droop below {nominal:.2f} dB")
    gbw = relations.gbw_for_droop(GAIN_FREQUENCY, 1 + R_F / R_IN, droop)
    notes["gbw"] = gbw

    # CS: the lowest gm1 over the largest capacitance of the characterised corners must still reach GBW
    worst = None
    for corner in (typical, slow):
        collector = currents(replace(probe, tail=tail, instances=instances), corner)["collector"]
        gm1 = instances * tables["npn", corner["name"]].gm(collector)
        factor = kit.mim_area_capacitance(corner) / kit.mim_area_capacitance(typical)
        if worst is None or gm1 / factor < worst:
            worst = gm1 / factor
    cs = relations.compensation_capacitor(worst, gbw)
    cap_side = _cap_side(cs / 2, kit.mim_area_capacitance(typical))
    if cap_side > MIM_MAX_SIDE:
        raise ConfirmError(f"CS = {cs * 1e12:.1f} pF needs MIMs of {cap_side} um, over the {MIM_MAX_SIDE} um of MIM.g")
    notes["cs"] = cs

    # Second stage from Eq. 10's output term, iterated because Vov moves with the current
    pmos_typical = tables["pmos", typical["name"]]
    options = []
    for width in STAGE2_WIDTHS:
        load = 12
        for _ in range(20):
            point = pmos_typical.operating_point(width, STAGE2_LENGTH, load * UNIT)
            needed = relations.output_stage_current(gbw, point["vov"], LOAD, OUTPUT_POLE_RATIO)
            fingers = max(1, math.ceil(needed / UNIT))
            if fingers == load:
                break
            load = fingers
        else:
            raise ConfirmError(f"the second-stage current does not settle for M6 of {width:g} um")
        options.append((load, width))
    load, stage2_width = min(options)
    point = pmos_typical.operating_point(stage2_width, STAGE2_LENGTH, load * UNIT)
    notes["stage2_vov"] = point["vov"]
    notes["eq10"] = relations.eq10_current(gbw, point["vov"], cs, LOAD)

    # RZ puts the zero on the output pole where that pole is lowest: least gm6 (slow corner), lowest
    # rppd sheet and least MIM capacitance of every corner. Placed at tt instead, the zero's lead is gone
    # with best-case rppd at 85 C and the margin falls to 54 degrees.
    slow_point = tables["pmos", slow["name"]].operating_point(stage2_width, STAGE2_LENGTH, load * UNIT)
    least_cs = cs * min(kit.mim_area_capacitance(corner) for corner in spec.corners.values()) \
        / kit.mim_area_capacitance(typical)
    rz = relations.nulling_resistor(slow_point["gm"], least_cs, LOAD)
    sheet = min(kit.rppd_sheet(corner) for corner in spec.corners.values())
    heads = 2 * RPPD_END / (ZERO_RES_WIDTH * 1e-6)
    zero_length = math.ceil((rz - heads) / sheet * ZERO_RES_WIDTH * 2) / 2
    notes["rz"] = rz

    return Design(tail, mirror, null_pair, load, stage2_width, cap_side, zero_length, instances, notes)


def _least_tail(probe, instances, npn, corner):
    """Fewest tail fingers whose pair of instances a side meets the pair's line at corner."""
    for fingers in TAIL_FINGERS:
        flow = currents(replace(probe, tail=fingers, instances=instances), corner)
        if flow["collector"] <= 0:
            continue
        try:
            device = relations.pair_device_noise(flow["collector"], instances,
                                                 npn.noise_resistance(flow["collector"]), corner["temp"])
        except fit.RangeError:
            continue
        if math.sqrt(2 * instances * device) <= LINES["pair"]:
            return fingers
    raise ConfirmError(f"no tail of {TAIL_FINGERS.start} to {TAIL_FINGERS.stop - 1} fingers meets the pair's "
                       f"line of {LINES['pair'] * 1e9:.1f} nV with {instances} instances a side")


# Confirmation

PROBES = """setplot op1
{side_gm}
let ic_xq1a = @q.xdut.xq1a.qnpn13g2[ic]
let ic_xq2a = @q.xdut.xq2a.qnpn13g2[ic]
let id_xmp1 = abs(@n.xdut.xmp1.nsg13_hv_pmos[ids])
let id_xmp2 = abs(@n.xdut.xmp2.nsg13_hv_pmos[ids])
let id_xm6 = abs(@n.xdut.xm6.nsg13_hv_pmos[ids])
let gm_xm6 = @n.xdut.xm6.nsg13_hv_pmos[gm]
let gds_xm6 = @n.xdut.xm6.nsg13_hv_pmos[gds]
let gds_xm7 = @n.xdut.xm7.nsg13_hv_nmos[gds]
let id_xmn1 = @n.xdut.xmn1.nsg13_hv_nmos[ids]
let vsg_mirror = v(vdd) - v(xdut.d2)
print gm_side ic_xq1a ic_xq2a id_xmp1 id_xmp2 id_xm6 gm_xm6 gds_xm6 gds_xm7 id_xmn1 vsg_mirror
noise v(out) vin lin 1 1k 1k 1
print all
"""
PROBED = ("idd", "vn_raw", "gm_side", "ic_xq1a", "ic_xq2a", "id_xmp1", "id_xmp2", "id_xm6", "gm_xm6",
          "gds_xm6", "gds_xm7", "id_xmn1", "vsg_mirror")


def bench(sizes_table, root, instances, scale=1.0):
    """The noise bench with the tool's probes, at scale times the bias current."""
    text = netlist.fill(netlist.xschem_netlist(Path(root) / "xschem/tb_amp_noise.sch", subckt=False), CELL,
                        sizes_table, bench=True)
    text, count = re.subn(r"\bibias=5u\b", f"ibias={BIAS * scale * 1e6:g}u", text)
    if count != 1:
        raise ConfirmError("the noise bench does not set ibias=5u exactly once")
    if text.count(".endc") != 1:
        raise ConfirmError("the noise bench has no single .endc to put the probes before")
    side = " + ".join(f"@q.{device}.qnpn13g2[gm]" for device in pair_devices(instances)[:instances])
    return "* main_amp noise confirmation\n" + text.replace(".endc", PROBES.replace("{side_gm}", f"let gm_side = {side}")
                                                           + ".endc")


def simulate(deck, folder, corner):
    figures = spice.run(deck, folder, corner)
    missing = [name for name in PROBED if name not in figures]
    if missing:
        raise spice.SimulationError(f"{folder}: the run printed no {', '.join(missing)}")
    return figures, noise.parse((Path(folder) / "run.log").read_text())


def compare(what, predicted, simulated, tolerance=TOLERANCE):
    """None when predicted lies within tolerance of simulated, else a line with both numbers."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0 or predicted <= 0:
        raise ConfirmError(f"{what}: cannot compare predicted {predicted!r} with simulated {simulated!r}")
    error = predicted / simulated - 1
    if abs(error) > tolerance:
        return f"{what}: predicted {predicted:.4g}, simulated {simulated:.4g} ({error:+.1%}, tolerance {tolerance:.0%})"
    return None


def confirm(design, spec, tables, sizes_table, root, folder, scale=1.0):
    """Runs the bench at the typical and slow corners and compares; raises with every miss."""
    rows, misses, lambdas = [], [], {}
    deck = bench(sizes_table, root, design.instances, scale)
    for corner in (spec.typical, spec.slow):
        expected = predict(design, corner, tables, scale * kit.sheet_ratio(corner))
        figures, measured = simulate(deck, Path(folder) / f"{corner['name']}_{scale:g}", corner)
        flow = expected["currents"]
        pairs = [
            ("supply current (A)", flow["supply"], figures["idd"] * 1e-6),
            ("collector current of Q1A (A)", flow["collector"], figures["ic_xq1a"]),
            ("collector current of Q2A (A)", flow["collector"], figures["ic_xq2a"]),
            ("gm of one side (S)", expected["gm_side"], figures["gm_side"]),
            ("mirror current, MP1 (A)", flow["mirror"], figures["id_xmp1"]),
            ("mirror current, MP2 (A)", flow["mirror"], figures["id_xmp2"]),
            ("mirror Vsg (V)", expected["mirror"]["vgs"], figures["vsg_mirror"]),
            ("second-stage current, M6 (A)", flow["stage2"], figures["id_xm6"]),
            ("second-stage gm, M6 (S)", expected["stage2"]["gm"], figures["gm_xm6"]),
        ]
        for device in pair_devices(design.instances) + MIRROR + NULL:
            pairs.append((f"noise of {device} (V/rtHz)", math.sqrt(expected["noise"][device]), measured.group(device)))
        pairs.append(("raw noise, total (V/rtHz)", expected["total"], measured.total))
        for what, predicted, simulated in pairs:
            label = f"{corner['name']}, bias x{scale:g}, {what}"
            miss = compare(label, predicted, simulated)
            rows.append((corner["name"], scale, what, predicted, simulated))
            if miss:
                misses.append(miss)
        # channel-length modulation of the output stage, for Eq. 16
        lambdas[corner["name"], scale] = (figures["gds_xm7"] / figures["id_xm6"], figures["gds_xm6"] / figures["id_xm6"])
        if scale == 1.0 and corner is spec.slow and measured.total > spec.rows["noise_1k"]["max"] * 1e-9:
            misses.append(f"{corner['name']}, bias x{scale:g}: simulated raw noise {measured.total * 1e9:.2f} nV "
                          f"is over the noise row's {spec.rows['noise_1k']['max']:g} nV")
    if misses:
        raise ConfirmError("the design misses:\n  " + "\n  ".join(misses))
    return rows, lambdas
