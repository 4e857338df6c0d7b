"""The closed preamplifier: hand figures for its benches, and their comparison with the schematic's runs.

Noise is R and RF (8kT R (1 + R/RF)) with the raw main path added in power, supply the sum of the
branch currents, gain RF/R behind one pole at the loop's crossover gm1 / (2 pi CS (1 + RF/R)), and the
margin that pole's 90 degrees less the lag of the next pole, which the design puts at GBW.
"""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import feedback, kit, main_amp, neg_r, netlist, relations, spice

ROOT = Path(__file__).resolve().parents[1]

CELL = "preamp"
BENCHES = ("ac", "noise", "supply", "loop", "split")
# The inverter that gives CLKB until the clock generator is placed
INVERTER = {"inverter_p": {"w": 4.0, "l": 0.45, "ng": 1}, "inverter_n": {"w": 2.0, "l": 0.45, "ng": 1}}
BAND = (20.0, 20e3)
TOLERANCE = {"noise": 0.10, "supply": 0.10, "gain": 0.03, "crossover": 0.25, "nef": 0.01}
MARGIN_TOLERANCE = 5.0
SPLIT_TOLERANCE = 1.0
FIGURES = {
    "ac": ("gain_db",),
    "noise": ("idd_ua", "kelvin"),
    "supply": ("idd",),
    "loop": ("pm", "pm_closed", "ugf_closed"),
    "split": ("pm_split",),
}


class PreampError(Exception):
    pass


def comp_capacitance(design, corner):
    """CS (F): two square MIMs at the corner's area capacitance, with their edges."""
    side = design.cap_side
    return 2 * (kit.mim_area_capacitance(corner) * side ** 2 + 4 * main_amp.MIM_EDGE * side)


def predict(design, unit_length, units, corner, tables, cell=None):
    """Hand figures of the closed preamplifier at a corner (SI units, gains as ratios).

    cell is the negative-R design with its characterisation at this corner, or None for the preamplifier
    without it. The cell lowers the noise gain by (alpha - 1)/alpha, which raises the loop's crossover.
    """
    gain = feedback.PARALLEL * feedback.SERIES
    amplifier = main_amp.predict(design, corner, tables)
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
        figures["supply"] += neg_r.ptat(cell_design.supply, corner["temp"])
    crossover = gbw / noise_gain
    figures.update(
        gain_high=gain / math.sqrt(1 + (BAND[1] / crossover) ** 2),
        gain_low=gain / math.sqrt(1 + (BAND[0] / crossover) ** 2),
        crossover=crossover,
        margin=90 - math.degrees(math.atan(crossover / design.notes["gbw"])),
    )
    return figures


def groups():
    return dict(INVERTER)


def decks(sizes_table, root):
    """The testbenches, netlisted with the sizes about to be written."""
    found = {}
    for name in BENCHES:
        text = netlist.xschem_netlist(Path(root) / f"xschem/tb_{name}.sch", subckt=False)
        found[name] = f"* preamp {name} confirmation\n" + netlist.fill(text, f"tb_{name}", sizes_table, bench=True)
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
    run = subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py"), "--dut", "xdut", "--chopped", "xnr"],
                         capture_output=True, text=True, timeout=300, cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(folder / "cells.spice")))
    (folder / "post.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise spice.SimulationError(f"{folder}: the noise post script failed: {run.stderr.strip()[-300:]}")
    found = {name: printed(run.stdout, name) for name in ("vn_1k", "nef")}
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
    return log_figures


def compare_degrees(label, predicted, simulated, tolerance):
    """None when two margins (deg) lie within tolerance degrees, else a line with both numbers."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise PreampError(f"{label}: cannot compare {predicted!r} with {simulated!r}")
    if abs(predicted - simulated) > tolerance:
        return f"{label}: predicted {predicted:.2f}, simulated {simulated:.2f} (tolerance {tolerance:g} deg)"
    return None


def confirm(design, unit_length, units, spec, tables, sizes_table, root, folder, jobs=2):
    """Runs the benches at the typical and slow corners and compares; raises with every miss."""
    texts = decks(sizes_table, root)
    corners = (spec.typical, spec.slow)
    runs = [(corner, name) for corner in corners for name in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda run: simulate(texts[run[1]], run[1], Path(folder) / f"{run[0]['name']}_{run[1]}",
                                                     run[0]), runs))
    measured = {}
    for (corner, name), figures in zip(runs, results):
        measured.setdefault(corner["name"], {}).update(figures)

    rows, misses = [], []
    for corner in corners:
        name = corner["name"]
        hand = predict(design, unit_length, units, corner, tables)
        got = measured[name]
        bandwidth = BAND[1] - BAND[0]
        nef = relations.nef(got["vn_rms_uv"] * 1e-6, got["idd_ua"] * 1e-6, bandwidth, corner["temp"])
        pairs = [
            ("noise at 1 kHz (nV/rtHz)", hand["noise"] * 1e9, got["vn_1k"], TOLERANCE["noise"]),
            ("supply current (uA)", hand["supply"] * 1e6, got["idd"], TOLERANCE["supply"]),
            ("gain at 20 kHz", hand["gain_high"], 10 ** (got["gain_high_db"] / 20), TOLERANCE["gain"]),
            ("gain at 20 Hz", hand["gain_low"], 10 ** (got["gain_low_db"] / 20), TOLERANCE["gain"]),
            ("loop crossover (kHz)", hand["crossover"] / 1e3, got["ugf_closed"] / 1e3, TOLERANCE["crossover"]),
            ("NEF, Eq. 23 on the bench's noise and current", nef, got["nef"], TOLERANCE["nef"]),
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


def report(design, unit_length, units, spec, tables, rows, command):
    gain = feedback.PARALLEL * feedback.SERIES
    lines = [f"<!-- Generated by {command}; the figures come from its own ngspice runs. -->", "",
             "# preamp budget", "",
             f"The feedback array has R of {feedback.PARALLEL} rppd units in parallel and RF of {feedback.SERIES} "
             f"in series, each {feedback.WIDTH:g} um by {unit_length:g} um. The unit is the longest on a "
             f"{feedback.LENGTH_STEP:g} um grid that keeps R and RF of both sides within "
             f"{feedback.LINE * 1e9:.1f} nV at {spec.slow['name']}.", "",
             "| Corner | Unit | R | R and RF, input-referred | Raw main path, predicted | Closed preamplifier, "
             "predicted |", "|---|---|---|---|---|---|"]
    for corner in (spec.typical, spec.slow):
        hand = predict(design, unit_length, units, corner, tables)
        unit = units[corner["name"]].resistance(unit_length)
        lines.append(f"| {corner['name']} | {unit:.1f} Ohm | {unit / feedback.PARALLEL:.1f} Ohm | "
                     f"{hand['resistors'] * 1e9:.2f} nV | {hand['amplifier'] * 1e9:.2f} nV | "
                     f"{hand['noise'] * 1e9:.2f} nV |")
    lines += ["", f"RF/R is {gain} by construction. The unit resistance comes from an operating point of two "
              "unit lengths at each corner.", "",
              "## Hand figures against the schematic's benches", "",
              "The testbenches are xschem/tb_ac.sch, tb_noise.sch, tb_supply.sch, tb_loop.sch and tb_split.sch, "
              "run at the corner's own supply with rsrc = 0.", "",
              "| Corner | Figure | Hand or second run | Bench | Tolerance |", "|---|---|---|---|---|"]
    for corner, what, predicted, simulated, tolerance in rows:
        lines.append(f"| {corner} | {what} | {predicted:.4g} | {simulated:.4g} | {tolerance} |")
    return "\n".join(lines) + "\n"
