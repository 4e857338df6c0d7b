"""The closed preamplifier: hand figures for its benches, and their comparison with the schematic's runs.

Noise is R and RF (8kT R (1 + R/RF)), the raw main path attenuated by the negative-R cell (lead paper
Eq. 8 and 9) and the cell's own white noise. Supply is the sum of the branch currents. Gain is RF/R behind
one pole at the loop's crossover, gm1 / (2 pi CS) over the noise gain (1 + RF/R) (alpha - 1)/alpha, and
the margin is that pole's 90 degrees less the lag of the next pole, which the design puts at GBW.
"""

import importlib.util
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import feedback, kit, main_amp, neg_r, netlist, relations, spice

ROOT = Path(__file__).resolve().parents[1]

CELL = "preamp"
BENCHES = ("ac", "noise", "supply", "loop", "split")
# MBA mirrors aux_amp's 1 uA bias off main_amp's IBP diode (two 2 um by 4 um fingers at 5 uA)
AUX_BIAS = {"aux_bias": {"w": 0.8, "l": 4.0, "ng": 1}}
# aux_amp's stage between Mod1 and Mod2, whose flicker noise the chopping moves to 120 kHz. The offset loop
# is drawn open at VYN for now (doc/preamp.md), so aux_amp's noise does not reach OUT.
OFFSET_LOOP_CLOSED = False
CHOPPED_NETS = ("xaux.gp", "xaux.gn", "xaux.t", "xaux.da", "xaux.db", "xaux.fp", "xaux.fn")
BAND = (20.0, 20e3)
TOLERANCE = {"noise": 0.10, "supply": 0.10, "gain": 0.03, "crossover": 0.25, "nef": 0.01}
MARGIN_TOLERANCE = 5.0
SPLIT_TOLERANCE = 1.0
FIGURES = {
    "ac": ("gain_db",),
    "noise": ("idd_ua", "kelvin"),
    "supply": ("idd",),
    "loop": ("pm_closed", "ugf_closed"),
    "split": ("pm_split",),
}


class PreampError(Exception):
    pass


# Supply: the whole block at the worst corner, at 3.3 V with the bench's sources following the sheet. The
# cell takes what main_amp and the plan's lines for aux_amp and clock_gen leave.
SUPPLY_TARGET = 190e-6
AUX_LINE = 8e-6
CLOCK_LINE = 4e-6


def supply_scale(corner):
    """How a PTAT bias line set at 27 C and typical rppd is scaled at a corner."""
    return relations.kelvin(corner["temp"]) / main_amp.PTAT_REFERENCE * kit.sheet_ratio(corner)


def cell_share(design, corners):
    """The negative-R cell's current at 27 C (A) and the budget behind it, at the corner where PTAT lines peak."""
    worst = max(corners.values(), key=supply_scale)
    main = main_amp.currents(design, worst, kit.sheet_ratio(worst))["supply"]
    left = SUPPLY_TARGET - main - AUX_LINE - CLOCK_LINE
    if left <= 0:
        raise PreampError(f"main_amp takes {main * 1e6:.1f} uA at {worst['name']}, which leaves the cell nothing "
                          f"of {SUPPLY_TARGET * 1e6:.0f} uA")
    return {"corner": worst["name"], "main_amp": main, "aux_amp": AUX_LINE, "clock_gen": CLOCK_LINE,
            "cell_worst": left, "cell": left / supply_scale(worst)}


def comp_capacitance(design, corner):
    """CS (F): two square MIMs at the corner's area capacitance, with their edges."""
    side = design.cap_side
    return 2 * (kit.mim_area_capacitance(corner) * side ** 2 + 4 * main_amp.MIM_EDGE * side)


def predict(design, unit_length, units, corner, tables, cell=None, loop=None):
    """Hand figures of the closed preamplifier at a corner (SI units, gains as ratios).

    cell is the negative-R design with its characterisation at this corner, or None for the preamplifier
    without it. The cell lowers the noise gain by (alpha - 1)/alpha, which raises the loop's crossover.
    loop holds the offset loop's static noise line (raw, V/rtHz) and the supply of aux_amp and clock_gen
    at this corner, or is None without them. The bench's bias follows the corner's rppd sheet.
    """
    gain = feedback.PARALLEL * feedback.SERIES
    sheet = kit.sheet_ratio(corner)
    amplifier = dict(main_amp.predict(design, corner, tables, sheet))
    if loop is not None:
        amplifier["main"] = amplifier["total"]
        amplifier["total"] = math.hypot(amplifier["total"], loop["line"])
    resistors = feedback.noise_density(units[corner["name"]].resistance(unit_length), gain, corner["temp"])
    gbw = amplifier["gm_side"] / (2 * math.pi * comp_capacitance(design, corner))
    noise_gain = 1 + gain
    figures = {"resistors": math.sqrt(resistors), "amplifier": amplifier["total"],
               "supply": amplifier["currents"]["supply"]}
    if cell is None:
        figures["noise"] = math.sqrt(resistors + amplifier["total"] ** 2)
    else:
        cell_design, characterised = cell
        parts = neg_r.noise(cell_design, unit_length, characterised, amplifier["total"] ** 2)
        noise_gain *= (parts["alpha"] - 1) / parts["alpha"]
        figures.update(noise=math.sqrt(parts["total"]), alpha=parts["alpha"], cell=math.sqrt(parts["cell"]),
                       sources=math.sqrt(parts["sources"]), attenuated=math.sqrt(parts["amplifier"]))
        figures["supply"] += neg_r.ptat(cell_design.supply, corner["temp"]) * sheet
    if loop is not None:
        figures["supply"] += loop["supply"]
    crossover = gbw / noise_gain
    figures.update(
        gain_high=gain / math.sqrt(1 + (BAND[1] / crossover) ** 2),
        gain_low=gain / math.sqrt(1 + (BAND[0] / crossover) ** 2),
        crossover=crossover,
        margin=90 - math.degrees(math.atan(crossover / design.notes["gbw"])),
    )
    return figures


def wiring_estimate(sizes_path):
    """The npn wiring of main_amp and neg_r from layout/cells/npn_wiring.py, for the sizes at sizes_path."""
    found = importlib.util.spec_from_file_location("npn_wiring", ROOT / "layout/cells/npn_wiring.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    try:
        return module.estimate(str(sizes_path))
    except module.WiringError as error:
        raise PreampError(str(error)) from error


def wiring_noise(estimate, hand, celsius):
    """Input noise (V^2/Hz) of the npn wiring that the extraction leaves out: (main path, cell).

    Each side of main_amp's pair has two devices on one base track, so half the track counts, and the
    emitter bus between the sides is two tracks in parallel. In neg_r each cross-coupling net and each
    emitter lead sits in the cell's loop, like RS.
    """
    kt4 = 4 * relations.BOLTZMANN * relations.kelvin(celsius)
    main = (estimate["main_amp Q1A"]["B"].ohm() + estimate["main_amp Q2A"]["B"].ohm()
            + estimate["main_amp Q1A"]["E"].ohm()) / 2
    loop = (estimate["neg_r Q1"]["C"].ohm() + estimate["neg_r Q1"]["B"].ohm()
            + estimate["neg_r Q1"]["E"].ohm() + estimate["neg_r Q2"]["E"].ohm())
    gain = feedback.PARALLEL * feedback.SERIES
    referred = (1 + 1 / gain) ** 2
    attenuated = kt4 * main * referred * (hand["attenuated"] / hand["amplifier"]) ** 2
    return attenuated, kt4 * loop * referred / hand["alpha"] ** 2, main, loop


def groups():
    return dict(AUX_BIAS)


def decks(sizes_table, root):
    """The testbenches, netlisted with the sizes about to be written."""
    found = {}
    for name in BENCHES:
        text = netlist.xschem_netlist(Path(root) / f"xschem/tb_{name}.sch", subckt=False)
        found[name] = f"* preamp {name} confirmation\n" + netlist.fill(text, f"tb_{name}", sizes_table, bench=True)
    # the loop bench solves the preamp only when it is given a source resistance
    found["loop"], count = re.subn(r"^\.param rsrc=-1 ", ".param rsrc=0 ", found["loop"], flags=re.M)
    if count != 1:
        raise PreampError("the loop bench does not set rsrc=-1 exactly once")
    return found


def printed(text, name):
    """Every value printed under name in a log, in order."""
    matches = (spice.FIGURE.match(line) for line in text.splitlines())
    return [float(match.group(2)) for match in matches if match and match.group(1) == name]


def post_noise(folder):
    """vn_1k and nef of both chopper states from the noise post script, run as sign-off runs it."""
    folder = Path(folder)
    deck = (folder / "run.sp").read_text()
    cells, inside = [], False
    for line in deck.splitlines():
        inside = inside or line.lower().startswith(".subckt")
        if inside:
            cells.append(line)
        if line.lower().startswith(".ends"):
            inside = False
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py"), "--dut", "xdut", "--chopped", "xnr",
                          *(("--chopped-nets", *CHOPPED_NETS) if OFFSET_LOOP_CLOSED else ())],
                         capture_output=True, text=True, timeout=300, cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(folder / "cells.spice")))
    (folder / "post.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise spice.SimulationError(f"{folder}: the noise post script failed: {run.stderr.strip()[-300:]}")
    found = {name: printed(run.stdout, name) for name in ("vn_1k", "nef", "moved_vn_rms_uv")}
    for name, values in found.items():
        if len(values) != 2:
            raise spice.SimulationError(f"{folder}: the noise post script printed {name} {len(values)} times, not twice")
    return found


def simulate(deck, name, folder, corner):
    log_figures = spice.run(deck, folder, corner)
    missing = [figure for figure in FIGURES[name] if figure not in log_figures]
    if missing:
        raise spice.SimulationError(f"{folder}: the {name} bench printed no {', '.join(missing)}")
    log = (Path(folder) / "run.log").read_text()
    if name == "ac":
        # the band's least and greatest, with CLK high and then low
        values = printed(log, "gain_db")
        if len(values) != 4:
            raise spice.SimulationError(f"{folder}: the ac bench printed gain_db {len(values)} times, not four")
        log_figures["gain_low_db"], log_figures["gain_high_db"] = max(values), min(values)
    if name == "loop":
        values = printed(log, "pm_closed")
        if len(values) != 2:
            raise spice.SimulationError(f"{folder}: the loop bench printed pm_closed {len(values)} times, not twice")
        log_figures["pm_closed"] = min(values)
    if name == "noise":
        post = post_noise(folder)
        log_figures["vn_1k"], log_figures["nef"] = max(post["vn_1k"]), max(post["nef"])
        log_figures["vn_rms_uv"] = max(post["moved_vn_rms_uv"])
    return log_figures


def compare_degrees(label, predicted, simulated, tolerance):
    """None when two margins (deg) lie within tolerance degrees, else a line with both numbers."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise PreampError(f"{label}: cannot compare {predicted!r} with {simulated!r}")
    if abs(predicted - simulated) > tolerance:
        return f"{label}: predicted {predicted:.2f}, simulated {simulated:.2f} (tolerance {tolerance:g} deg)"
    return None


def post_module():
    """benches/noise_post.py, whose raw-file reader the transfer check shares."""
    found = importlib.util.spec_from_file_location("noise_post", ROOT / "benches/noise_post.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def noise_parts(path, frequency=1e3):
    """Input-referred noise power (V^2/Hz) at frequency of each instance in the preamp, white and flicker apart."""
    post = post_module()
    try:
        frequencies, gain, generators = post.spectrum(path)
    except post.PostError as error:
        raise spice.SimulationError(str(error)) from error
    gain_power = post.spot_power(frequencies, [value * value for value in gain], frequency)
    parts = {}
    for generator in generators:
        words = generator.device.split(".")
        instance = words[2] if len(words) > 3 and words[1] == "xdut" else "."
        key = (instance, "flicker" if generator.kind in post.FLICKER else "white")
        parts[key] = parts.get(key, 0.0) + post.spot_power(frequencies, generator.power, frequency) / gain_power
    return parts


def without_cell(deck):
    """The deck with the negative-R cell and its chopper taken out of the preamp, and their nodesets."""
    lines, inside, removed = [], False, 0
    for line in deck.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", CELL]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] and words[0] in ("xnr", "xchn"):
            removed += 1
            continue
        elif words[:1] == [".nodeset"] and any(node in line.lower() for node in ("xdut.xnr.", "xdut.ra)", "xdut.rb)")):
            continue
        lines.append(line)
    if removed != 2:
        raise PreampError("the noise deck's preamp holds no xnr and xchn to take out")
    return "\n".join(lines) + "\n"


def transfer(with_cell, without, hand):
    """Eq. 8's attenuation and the cell's white noise against the generators of two noise runs."""
    def total(parts, instances, kinds=("white", "flicker")):
        return sum(value for (instance, kind), value in parts.items() if instance in instances and kind in kinds)

    amplifier_with, amplifier_without = total(with_cell, ("xamp",)), total(without, ("xamp",))
    if amplifier_without <= 0:
        raise PreampError("the run without the cell holds no main_amp noise")
    return {
        "attenuation": amplifier_with / amplifier_without,
        "cell": math.sqrt(total(with_cell, ("xnr", "xchn"), ("white",))),
        "without": math.sqrt(sum(without.values())),
    }


def confirm(design, unit_length, units, spec, tables, sizes_table, root, folder, cell, loop, jobs=2):
    """Runs the benches at the typical and slow corners and compares; raises with every miss.

    cell is the negative-R design and its characterisation by corner. The noise bench runs once more
    without the cell, so that Eq. 8 and the cell's own noise are checked on the generators themselves.
    """
    cell_design, characterised = cell
    texts = decks(sizes_table, root)
    texts["noise_without"] = without_cell(texts["noise"])
    corners = (spec.typical, spec.slow)
    runs = [(corner, name) for corner in corners for name in (*BENCHES, "noise_without")]

    def execute(run):
        corner, name = run
        where = Path(folder) / f"{corner['name']}_{name}"
        if name == "noise_without":
            spice.run(texts[name], where, corner)
            return {"parts_without": noise_parts(where / "noise_a.raw")}
        found = simulate(texts[name], name, where, corner)
        if name == "noise":
            found["parts_with"] = noise_parts(where / "noise_a.raw")
        return found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(execute, runs))
    measured = {}
    for (corner, name), figures in zip(runs, results):
        measured.setdefault(corner["name"], {}).update(figures)

    rows, misses = [], []
    for corner in corners:
        name = corner["name"]
        hand = predict(design, unit_length, units, corner, tables, (cell_design, characterised[name]), loop[name])
        alone = predict(design, unit_length, units, corner, tables, loop=loop[name])
        got = measured[name]
        parts = transfer(got["parts_with"], got["parts_without"], hand)
        bandwidth = BAND[1] - BAND[0]
        nef = relations.nef(got["vn_rms_uv"] * 1e-6, got["idd_ua"] * 1e-6, bandwidth, corner["temp"])
        pairs = [
            ("noise at 1 kHz (nV/rtHz)", hand["noise"] * 1e9, got["vn_1k"], TOLERANCE["noise"]),
            ("noise at 1 kHz without the negative-R cell (nV/rtHz)", alone["noise"] * 1e9, parts["without"] * 1e9,
             TOLERANCE["noise"]),
            ("main path attenuation, Eq. 8 ((alpha - 1)/alpha)^2", hand["attenuated"] ** 2 / hand["amplifier"] ** 2,
             parts["attenuation"], TOLERANCE["noise"]),
            ("negative-R cell and switches, white (nV/rtHz)", math.hypot(hand["cell"], hand["sources"]) * 1e9,
             parts["cell"] * 1e9, TOLERANCE["noise"]),
            ("supply current (uA)", hand["supply"] * 1e6, got["idd"], TOLERANCE["supply"]),
            ("gain at 20 kHz", hand["gain_high"], 10 ** (got["gain_high_db"] / 20), TOLERANCE["gain"]),
            ("gain at 20 Hz", hand["gain_low"], 10 ** (got["gain_low_db"] / 20), TOLERANCE["gain"]),
            ("loop crossover (kHz)", hand["crossover"] / 1e3, got["ugf_closed"] / 1e3, TOLERANCE["crossover"]),
            ("NEF, Eq. 23 on the post script's noise and the current", nef, got["nef"], TOLERANCE["nef"]),
        ]
        for what, predicted, simulated, tolerance in pairs:
            rows.append((name, what, predicted, simulated, f"{tolerance:.0%}"))
            miss = main_amp.compare(f"{name}, {what}", predicted, simulated, tolerance)
            if miss:
                misses.append(miss)
        for what, predicted, simulated, tolerance in (
                ("loop margin, one pole and the next at GBW (deg)", hand["margin"], got["pm_closed"], MARGIN_TOLERANCE),
                ("loop margin, Tian probe on the split cells (deg)", got["pm_split"], got["pm_closed"],
                 SPLIT_TOLERANCE)):
            rows.append((name, what, predicted, simulated, f"{tolerance:g} deg"))
            miss = compare_degrees(f"{name}, {what}", predicted, simulated, tolerance)
            if miss:
                misses.append(miss)
    if misses:
        raise PreampError("the closed preamplifier misses:\n  " + "\n  ".join(misses))
    return rows, measured


def report(design, unit_length, units, spec, tables, rows, command, cell, cell_rows, wiring, loop, share):
    cell_design, characterised = cell
    gain = feedback.PARALLEL * feedback.SERIES
    lines = [f"<!-- Generated by {command}; the figures come from its own ngspice runs. -->", "",
             "# preamp budget", "",
             f"The feedback array has R of {feedback.PARALLEL} rppd units in parallel and RF of {feedback.SERIES} "
             f"in series, each {feedback.WIDTH:g} um by {unit_length:g} um. The unit is the longest on a "
             f"{feedback.LENGTH_STEP:g} um grid that keeps R and RF of both sides within "
             f"{feedback.LINE * 1e9:.1f} nV at {spec.slow['name']}.", "",
             "| Corner | Unit | R | R and RF, input-referred | Raw main path | Main path after the cell | "
             "Cell and switches | Collector sources | Closed preamplifier |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in (spec.typical, spec.slow):
        hand = predict(design, unit_length, units, corner, tables, (cell_design, characterised[corner["name"]]),
                       loop[corner["name"]])
        unit = units[corner["name"]].resistance(unit_length)
        lines.append(f"| {corner['name']} | {unit:.1f} Ohm | {unit / feedback.PARALLEL:.1f} Ohm | "
                     f"{hand['resistors'] * 1e9:.2f} nV | {hand['amplifier'] * 1e9:.2f} nV | "
                     f"{hand['attenuated'] * 1e9:.2f} nV | {hand['cell'] * 1e9:.2f} nV | {hand['sources'] * 1e9:.2f} nV | "
                     f"{hand['noise'] * 1e9:.2f} nV |")
    lines += ["", "Magic extracts no resistance in the wires to an npn13G2, so the layout's own estimate of that "
              "wiring (layout/cells/npn_wiring.py, squares and cuts at the kit's sheet and via targets) is added "
              "here by hand:", "",
              "| Corner | main_amp pair wiring | Its noise after the cell | neg_r wiring | Closed preamplifier with the wiring |",
              "|---|---|---|---|---|"]
    for corner in (spec.typical, spec.slow):
        hand = predict(design, unit_length, units, corner, tables, (cell_design, characterised[corner["name"]]),
                       loop[corner["name"]])
        main, cell_wiring, main_ohm, cell_ohm = wiring_noise(wiring, hand, corner["temp"])
        lines.append(f"| {corner['name']} | {main_ohm:.1f} Ohm | {math.sqrt(main) * 1e9:.2f} nV | {cell_ohm:.1f} Ohm, "
                     f"{math.sqrt(cell_wiring) * 1e9:.2f} nV | "
                     f"{math.sqrt(hand['noise'] ** 2 + main + cell_wiring) * 1e9:.2f} nV |")
    lines += ["", f"RF/R is {gain} by construction. The unit resistance comes from an operating point of two "
              "unit lengths at each corner. Every figure is at rsrc = 0, and the cell counts white noise only, "
              "because its chopper moves its flicker noise to 120 kHz.", "",
              "## Negative-R cell", "",
              f"The cell runs {cell_design.side_current * 1e6:.2f} uA a side at 27 C ({cell_design.fingers} "
              f"fingers in the tail and in each collector source), PTAT, and {cell_design.supply * 1e6:.1f} uA in "
              f"all with its PMOS bias leg. Each emitter resistor is rppd {neg_r.DEGENERATION_WIDTH:g} um by "
              f"{cell_design.degeneration_length:g} um, and each chopper switch {cell_design.switch_fingers} "
              f"fingers of {neg_r.SWITCH_FINGER[0]:g} um by {neg_r.SWITCH_FINGER[1]:g} um. These give the least "
              f"noise at {spec.slow['name']} within the cell's current share of {share['cell'] * 1e6:.1f} uA at 27 C "
              f"while alpha stays at {neg_r.ALPHA_LIMIT + neg_r.ALPHA_MARGIN:.2f} or more at every corner with "
              f"rsrc = {neg_r.SOURCE_RESISTANCE:g} Ohm and the bias current {neg_r.BIAS_TOLERANCE:.0%} high.", "",
              "| Corner | RS | 2/gm of the pair | 2 Ron | abs(RN) - 2 Ron | alpha, rsrc 0 | alpha, rsrc 175 | "
              "alpha, rsrc 175 and bias high | Switch charge |", "|---|---|---|---|---|---|---|---|---|"]
    for name, corner in characterised.items():
        plain = neg_r.figures(cell_design, unit_length, corner)
        source = neg_r.figures(cell_design, unit_length, corner, neg_r.SOURCE_RESISTANCE)
        high = neg_r.figures(cell_design, unit_length, corner, neg_r.SOURCE_RESISTANCE, 1 + neg_r.BIAS_TOLERANCE)
        lines.append(f"| {name} | {plain['rs']:.0f} Ohm | {plain['pair']:.0f} Ohm | {2 * plain['ron']:.0f} Ohm | "
                     f"{plain['rn_eff']:.0f} Ohm | {plain['alpha']:.3f} | {source['alpha']:.3f} | {high['alpha']:.3f} | "
                     f"{neg_r.switch_charge(cell_design, corner) * 1e15:.0f} fC |")
    lines += ["", "The switch charge is one closed switch's channel charge, Cgg (VDD/2 - Vth) from its operating "
              "point, which each clock edge moves (for the Eq. 5 residual of the auxiliary path).", "",
              "abs(RN) - 2 Ron of the relation against an AC run of neg_r through its chopper, with 1 kOhm from "
              "each side to REF:", "", "| Corner | Relation | Predicted | AC run |", "|---|---|---|---|"]
    for corner, what, predicted, simulated in cell_rows:
        lines.append(f"| {corner} | {what} | {predicted:.1f} | {simulated:.1f} |")
    lines += ["", "## Hand figures against the schematic's benches", "",
              "The testbenches are xschem/tb_ac.sch, tb_noise.sch (with benches/noise_post.py), tb_supply.sch, "
              "tb_loop.sch and tb_split.sch, run at the corner's own supply with rsrc = 0. The noise testbench "
              "runs once more without the cell, and the transfer rows sum the generators of main_amp and of the "
              "cell at 1 kHz in both runs.", "",
              "| Corner | Figure | Hand or second run | Bench | Tolerance |", "|---|---|---|---|---|"]
    for corner, what, predicted, simulated, tolerance in rows:
        lines.append(f"| {corner} | {what} | {predicted:.4g} | {simulated:.4g} | {tolerance} |")
    worst = share["corner"]
    lines += ["", "## Supply shares", "",
              f"The block must draw at most {SUPPLY_TARGET * 1e6:.0f} uA at its worst corner ({worst}, 3.3 V, where "
              "the PTAT lines peak and the bench's sources follow best-case rppd). main_amp's share is predicted "
              "from its branch currents, aux_amp and clock_gen take the plan's lines, and the negative-R cell gets "
              "the rest, which risotron size turns into the cell's tail fingers at 27 C.", "",
              "| Part | Share at " + worst + " |", "|---|---|",
              f"| main_amp with the bench's two bias sources | {share['main_amp'] * 1e6:.1f} uA |",
              f"| aux_amp, plan's line | {share['aux_amp'] * 1e6:.1f} uA |",
              f"| clock_gen, plan's line | {share['clock_gen'] * 1e6:.1f} uA |",
              f"| negative-R cell, what is left | {share['cell_worst'] * 1e6:.1f} uA, {share['cell'] * 1e6:.1f} uA at "
              f"27 C |",
              f"| negative-R cell as sized, {cell_design.fingers} fingers | "
              f"{cell_design.supply * share['cell_worst'] / share['cell'] * 1e6:.1f} uA |", "",
              "Predicted against the supply testbench at the corners that risotron size runs:", "",
              "| Corner | main_amp | Cell | aux_amp and clock_gen | Total, hand | Supply testbench |",
              "|---|---|---|---|---|---|"]
    measured = {corner: simulated for corner, what, _, simulated, _ in rows if what == "supply current (uA)"}
    for corner in (spec.typical, spec.slow):
        sheet = kit.sheet_ratio(corner)
        main = main_amp.currents(design, corner, sheet)["supply"]
        cell_current = neg_r.ptat(cell_design.supply, corner["temp"]) * sheet
        extra = loop[corner["name"]]["supply"]
        lines.append(f"| {corner['name']} | {main * 1e6:.1f} uA | {cell_current * 1e6:.1f} uA | {extra * 1e6:.1f} uA | "
                     f"{(main + cell_current + extra) * 1e6:.1f} uA | {measured.get(corner['name'], float('nan')):.1f} uA |")
    return "\n".join(lines) + "\n"
