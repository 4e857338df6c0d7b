# Inputs of the noise post script's tests: raw files built from generator tables, gain 100 throughout

import math
import shutil
from pathlib import Path

FOLDER = Path(__file__).parent / "noise_post"
HAND = FOLDER / "hand"
REAL = FOLDER / "real"
FREQUENCIES = [20.0, 100.0, 1e3, 1e4, 2e4]
GAIN = 100.0
PLAIN = "n.xdut.xm1.nsg13_hv_nmos"
CHOPPED = "n.xdut.xnr.xm3.nsg13_hv_nmos"


def flicker(nv_1k, gamma=1.0):
    """Output density (V/sqrt(Hz)) of a generator that is nv_1k nV at 1 kHz referred to the input."""
    return [nv_1k * 1e-9 * GAIN * (1e3 / frequency) ** (gamma / 2) for frequency in FREQUENCIES]


def white(nv):
    return [nv * 1e-9 * GAIN] * len(FREQUENCIES)


def device(name, *generators):
    """A device's vectors as ngspice writes them: its total, then each generator (kind, densities)."""
    total = [math.sqrt(sum(densities[index] ** 2 for _, densities in generators))
             for index in range(len(FREQUENCIES))]
    return [(f"onoise_{name}", total)] + [(f"onoise_{name}_{kind}", densities) for kind, densities in generators]


def hand_devices(white_1k=4.0):
    """The hand-worked case: plain xm1 and chopped xnr.xm3, each with PSP's zero edge flicker."""
    plain = device(PLAIN, ("flicker", [0.0] * 5), ("flicker", flicker(2.0)), ("idid", white(white_1k)))
    chopped = device(CHOPPED, ("flicker", [0.0] * 5), ("flicker", flicker(3.0)), ("idid", white(1.0)))
    return [plain, chopped]


def raw_text(devices, totals=None):
    vectors = [vector for vectors in devices for vector in vectors]
    if totals is None:
        totals = [math.sqrt(sum(vectors[0][1][index] ** 2 for vectors in devices))
                  for index in range(len(FREQUENCIES))]
    names = ["frequency", "inoise_spectrum"] + [name for name, _ in vectors] + ["onoise_spectrum"]
    columns = [FREQUENCIES, [total / GAIN for total in totals]] + [column for _, column in vectors] + [totals]
    lines = ["Title: noise post case", "Date: none", "Command: ngspice-45",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCIES)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCIES)):
        lines += [f" {point}\t{columns[0][point]:.15e}"] + [f"\t{column[point]:.15e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


def case_folder(folder, devices_a=None, devices_b=None, totals=None):
    """A run folder holding the hand case's log and netlist, with raw files from other tables."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.log", "preamp.spice"):
        shutil.copy(HAND / name, folder / name)
    for state, devices in (("a", devices_a), ("b", devices_b)):
        if devices is None:
            shutil.copy(HAND / f"noise_{state}.raw", folder / f"noise_{state}.raw")
        else:
            (folder / f"noise_{state}.raw").write_text(raw_text(devices, totals))
    return folder
