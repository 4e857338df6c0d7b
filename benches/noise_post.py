#!/usr/bin/env python3
"""Noise testbench post script: moves the chopped devices' flicker noise to the chopping harmonics."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

USAGE = """\
The testbench runs .noise once for each static chopper state, a and b, and writes each spectrum plot
with all its generator vectors into its run folder, which is $SIGNOFF_DIR. Its control section holds:

    set filetype=ascii
    op
    let idd_ua = -i(vdd)*1e6
    let kelvin = v(kelvin)
    print idd_ua kelvin
    * choppers in state a
    noise v(out) vin dec 20 20 20k 1
    setplot previous
    write noise_a.raw
    * choppers in state b
    noise v(out) vin dec 20 20 20k 1
    setplot previous
    write noise_b.raw

The noise command leaves its integrated plot current, and the spectrum plot is the one before it,
hence setplot previous. The trailing 1 (pts_per_summary) puts every generator into the plot. idd_ua
(whole supply current in uA) and kelvin (absolute temperature) are read from $SIGNOFF_DIR/run.log.
The deck itself must not print vn_1k or nef.

For each state the script prints vn_1k (input-referred nV/sqrt(Hz) at 1 kHz) and nef (lead paper
Eq. 23 over 20 Hz to 20 kHz), both with the flicker noise of every chopped device moved to the odd
harmonics of 120 kHz. A device is chopped if its instance path passes through a --chopped instance,
or if one of its terminals is on a net named after that instance and an underscore (xnr_tail in an
extracted netlist). For a stage between two choppers that is no subcircuit, a device is chopped if one
of its terminals is on a --chopped-nets net INSTANCE.NET (xaux.da). In the schematic netlist that is a
device placed directly in INSTANCE with NET among its nodes, and in the extracted netlist a device on
INSTANCE_NET or on one of its pieces INSTANCE_NET__*. Every instance and net given must chop a device
with noise. Any file, line, device or generator it cannot account for stops it with exit 1.
"""

CHOPPING = 120e3
BAND = (20.0, 20e3)
SPOT = 1e3
STATES = ("a", "b")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Generator names of the kit's models: PSP (MOS), VBIC (npn13G2), r3_cmc (rppd) and ngspice's resistor
FLICKER = {"flicker", "1overfbe", "1overfbep", "1overf", "body 1/f noise"}
WHITE = {
    "idid", "ididedge", "igig", "igs", "igd", "ibs", "ibd",
    "rgate", "rbulk", "rwell", "rjuns", "rjund", "rsource", "rdrain",
    "ic", "ib", "ibep", "iccp", "rc", "rci", "rb", "rbi", "rbp", "re", "rs",
    "thermal", "body thermal noise",
    "end 1 resistance thermal noise", "end 2 resistance thermal noise",
    "end 1 parasitic shot noise", "end 2 parasitic shot noise",
}

# We sum the odd harmonics up to n = 999. The rest of the series is below N^-(1+gamma) / (2 (1 + gamma)),
# which is under 0.05 % of the sum for any gamma > 0 and far below the .noise accuracy.
HARMONICS = range(1, 1000, 2)

# generators must add up to their device and to onoise_spectrum within this share of the power
CLOSURE = 1e-6

NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "m": 4, "j": 3, "k": 0}
IGNORED = {".param", ".model", ".global", ".option", ".options", ".func", ".temp", ".end"}
FIGURE_LINE = r"^\s*{}\s*=\s*(\S+)\s*$"


class PostError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple | None       # None where the terminal count depends on the model (q, n, e, ...)
    reference: str | None     # subcircuit of an x line


@dataclass(frozen=True)
class Device:
    path: tuple               # instance names below the testbench's dut
    nodes: tuple | None


@dataclass(frozen=True)
class Net:
    instance: str
    name: str

    @property
    def label(self):
        return f"{self.instance}.{self.name}"

    @property
    def flat(self):
        return f"{self.instance}_{self.name}"


@dataclass
class Generator:
    device: str
    kind: str
    power: list               # output-referred, V^2/Hz


@dataclass
class State:
    vn_1k: float
    vn_rms: float
    static_1k: float
    static_rms: float
    removed_1k: float
    added_1k: float
    chopped: int


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PostError(f"{where}: {text} is not finite")
    return value


# Raw file

def read_raw(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    if b"\nBinary:\n" in data:
        raise PostError(f"{path} is binary: the deck must set filetype=ascii before write")
    header, found, body = data.decode("ascii", errors="replace").partition("\nValues:\n")
    if not found:
        raise PostError(f"{path} has no Values section")
    head, found, variables = header.partition("\nVariables:\n")
    if not found:
        raise PostError(f"{path} has no Variables section")

    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line)
    fields = {key.strip(): value.strip() for key, value in fields.items()}
    plot = fields.get("Plotname", "")
    if plot != "Noise Spectral Density Curves":
        raise PostError(f"{path} holds the plot {plot!r}, not the noise spectrum (setplot previous before write)")
    if fields.get("Flags") != "real":
        raise PostError(f"{path} is not a real plot")
    count = int(number(fields.get("No. Variables", "?"), f"{path} No. Variables"))
    points = int(number(fields.get("No. Points", "?"), f"{path} No. Points"))

    names = []
    for index, line in enumerate(variables.splitlines()):
        parts = line.split("\t")
        if len(parts) < 4 or parts[1] != str(index):
            raise PostError(f"{path}: cannot read the variable line {line!r}")
        names.append(parts[2].lower())
    if len(names) != count or count < 4:
        raise PostError(f"{path} lists {len(names)} variables and announces {count}")
    if points < 2:
        raise PostError(f"{path} holds {points} points")

    # every point is its index followed by one number per variable
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise PostError(f"{path} holds {len(tokens)} values, {points} points of {count} variables need "
                        f"{points * (count + 1)}")
    columns = [[] for _ in names]
    position = 0
    for point in range(points):
        if tokens[position] != str(point):
            raise PostError(f"{path}: point {point} starts with {tokens[position]!r}")
        position += 1
        for column, name in zip(columns, names):
            value = number(tokens[position], f"{path} point {point} {name}")
            if value < 0:
                raise PostError(f"{path} point {point} {name}: negative density {value}")
            column.append(value)
            position += 1
    return names, columns


def spectrum(path):
    """Frequencies, the gain from the input to OUT, and each generator's output power by device element."""
    names, columns = read_raw(path)
    if names[0] != "frequency":
        raise PostError(f"{path}: the first variable is {names[0]}, not frequency")
    frequencies = columns[0]
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise PostError(f"{path}: the frequencies do not rise")
    for edge, wanted in zip((frequencies[0], frequencies[-1]), BAND):
        if abs(edge / wanted - 1) > 1e-6:
            raise PostError(f"{path} sweeps {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz, "
                            f"not {BAND[0]:g} Hz to {BAND[1]:g} Hz")

    totals = {}
    for name in ("onoise_spectrum", "inoise_spectrum"):
        found = [column for other, column in zip(names, columns) if other == name]
        if len(found) != 1:
            raise PostError(f"{path} holds {len(found)} vectors {name}")
        totals[name] = found[0]
    if any(value <= 0 for value in totals["onoise_spectrum"] + totals["inoise_spectrum"]):
        raise PostError(f"{path}: the total noise is zero at some frequency")
    gain = [output / referred for output, referred in
            zip(totals["onoise_spectrum"], totals["inoise_spectrum"])]

    vectors = [(name, column) for name, column in zip(names[1:], columns[1:]) if name not in totals]
    for name, _ in vectors:
        if not name.startswith("onoise_"):
            raise PostError(f"{path}: unexpected vector {name}")
    generators, elements = split(vectors, path)
    close(generators, elements, totals["onoise_spectrum"], frequencies, path)
    return frequencies, gain, generators


def split(vectors, path):
    """Tells device totals (onoise_n.xdut.xm1.nsg13_hv_nmos) from their generators (..._flicker).

    A generator's name is its device's name, an underscore and its own name. PSP writes two generators
    named flicker (edge and channel), so vectors are kept as a list and never looked up by name.
    """
    present = {name for name, _ in vectors}
    generators, elements = [], {}
    for name, column in vectors:
        owner = next((name[:cut] for cut in range(len(name) - 1, 6, -1)
                      if name[cut] == "_" and name[:cut] in present), None)
        if owner is None:
            if name in elements:
                raise PostError(f"{path} holds the device total {name} twice")
            elements[name] = column
        else:
            kind = name[len(owner) + 1:]
            generators.append(Generator(owner[len("onoise_"):], kind, [value * value for value in column]))

    owners = {"onoise_" + generator.device for generator in generators}
    nested = sorted(owners - set(elements))
    if nested:
        raise PostError(f"{path}: {nested[0]} is both a generator and a device")
    bare = sorted(set(elements) - owners)
    if bare:
        raise PostError(f"{path}: device {bare[0]} has no generators")
    return generators, elements


def close(generators, elements, output, frequencies, path):
    """Generators must add up to their device's density, and devices to onoise_spectrum."""
    sums = {name: [0.0] * len(frequencies) for name in elements}
    for generator in generators:
        row = sums["onoise_" + generator.device]
        for index, power in enumerate(generator.power):
            row[index] += power

    whole = [0.0] * len(frequencies)
    for name, column in elements.items():
        for index, (found, density) in enumerate(zip(sums[name], column)):
            if abs(found - density * density) > CLOSURE * density * density + 1e-300:
                raise PostError(f"{path}: the generators of {name} add to {math.sqrt(found):.6e}, its total is "
                                f"{density:.6e} at {frequencies[index]:g} Hz (a generator missed or repeated)")
            whole[index] += density * density
    for index, (found, density) in enumerate(zip(whole, output)):
        if abs(found - density * density) > CLOSURE * density * density:
            raise PostError(f"{path}: the devices add to {math.sqrt(found):.6e}, onoise_spectrum is {density:.6e} "
                            f"at {frequencies[index]:g} Hz (a device missed or repeated)")


# Netlist

def logical_lines(path, stack=()):
    path = Path(path)
    if path.resolve() in stack:
        raise PostError(f"{path} includes itself")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read the netlist {path}: {error}") from None

    joined = []
    for row, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s[$;].*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise PostError(f"{path}:{row}: continuation line with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((f"{path}:{row}", line))

    for where, line in joined:
        keyword = line.split()[0].lower()
        if keyword in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not target:
                raise PostError(f"{where}: .include without a file")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            yield from logical_lines(target, stack + (path.resolve(),))
        elif keyword == ".lib":
            raise PostError(f"{where}: .lib is not followed, the cells must stand in .subckt definitions")
        else:
            yield where, line.lower()


def words(line, where):
    line = re.sub(r"\s*=\s*", "=", line)
    found, word, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char.isspace() and depth == 0:
            if word:
                found.append(word)
            word = ""
            continue
        word += char
    if quote or depth:
        raise PostError(f"{where}: unbalanced quote or brace")
    return found + [word] if word else found


def element(tokens, where):
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if name.startswith("x"):
        if len(positional) < 2:
            raise PostError(f"{where}: instance {name} needs nodes and a subcircuit")
        return Element(name, tuple(positional[:-1]), positional[-1])
    count = NODES.get(name[0])
    if count is None:
        return Element(name, None, None)
    if len(positional) < count:
        raise PostError(f"{where}: {name} has fewer than {count} nodes")
    return Element(name, tuple(positional[:count]), None)


def read_netlist(path):
    cells, cell = {}, None
    for where, line in logical_lines(path):
        tokens = words(line, where)
        keyword = tokens[0]
        if keyword == ".subckt":
            if cell is not None:
                raise PostError(f"{where}: .subckt inside .subckt {cell}")
            if len(tokens) < 2:
                raise PostError(f"{where}: .subckt without a name")
            if tokens[1] in cells:
                raise PostError(f"{where}: .subckt {tokens[1]} is defined twice")
            cell = tokens[1]
            cells[cell] = {}
        elif keyword == ".ends":
            if cell is None:
                raise PostError(f"{where}: .ends without .subckt")
            cell = None
        elif keyword.startswith("."):
            if keyword not in IGNORED:
                raise PostError(f"{where}: cannot read {keyword}")
        elif cell is None:
            raise PostError(f"{where}: {keyword} stands outside every .subckt")
        else:
            item = element(tokens, where)
            if item.name in cells[cell]:
                raise PostError(f"{where}: {item.name} appears twice in .subckt {cell}")
            cells[cell][item.name] = item
    if cell is not None:
        raise PostError(f"{path}: .subckt {cell} has no .ends")
    if not cells:
        raise PostError(f"{path} holds no .subckt")
    return cells


def top_cell(cells, name=None):
    if name:
        if name.lower() not in cells:
            raise PostError(f"the netlist has no .subckt {name}")
        return name.lower()
    used = {item.reference for items in cells.values() for item in items.values()}
    tops = [cell for cell in cells if cell not in used]
    if len(tops) != 1:
        raise PostError(f"the netlist has {len(tops)} top cells ({' '.join(tops)}): name the dut's with --cell")
    return tops[0]


def locate(device, cells, top, dut):
    """The netlist device behind a generator's element, n.xdut.xnr.xm3.nsg13_hv_nmos -> (xnr, xm3).

    The walk descends through the netlist's own subcircuits and stops at the first instance of a kit
    device (a subcircuit the netlist does not define) or at a primitive element.
    """
    tokens = device.split(".")
    if len(tokens) < 3 or tokens[1] != dut:
        raise PostError(f"generator {device} is not inside {dut}")
    items, path = cells[top], []
    for depth, token in enumerate(tokens[2:], 3):
        item = items.get(token)
        if item is None:
            raise PostError(f"{'.'.join([dut, *path, token])} (generator {device}) is not in the netlist")
        path.append(token)
        if item.reference in cells:
            items = cells[item.reference]
            continue
        if bool(tokens[depth:]) != bool(item.reference):
            raise PostError(f"generator {device} does not end at the device {'.'.join([dut, *path])}")
        return Device(tuple(path), item.nodes)
    raise PostError(f"generator {device} ends at the subcircuit instance {'.'.join([dut, *path])}")


def chopped_nets(texts):
    nets = []
    for text in texts:
        instance, dot, name = text.lower().partition(".")
        if not (dot and re.fullmatch(r"[^\s./=]+", instance) and re.fullmatch(r"[^\s./=]+", name)):
            raise PostError(f"--chopped-nets {text!r} is not a net INSTANCE.NET")
        if Net(instance, name) not in nets:
            nets.append(Net(instance, name))
    return nets


def on_net(device, net):
    if device.path[:-1] == (net.instance,) and net.name in device.nodes:
        return True

    # an extracted net's other pieces are NET__*, so xaux_ti is no piece of xaux_t
    return any(node == net.flat or node.startswith(net.flat + "__") for node in device.nodes)


def choppers(device, chopped, dut, nets=()):
    """The first --chopped instance that chops the device, then every --chopped-nets net that does."""
    found = [name for name in chopped if name in device.path][:1]
    if not (chopped or nets):
        return found
    if device.nodes is None:
        if found:
            return found
        raise PostError(f"cannot classify {'.'.join([dut, *device.path])}: its terminals are not known")
    if not found:
        found = [name for name in chopped if any(node.startswith(name + "_") for node in device.nodes)][:1]
    return found + [net for net in nets if on_net(device, net)]


def chopped_by(device, chopped, dut):
    found = choppers(device, chopped, dut)
    return found[0] if found else None


# Noise

def harmonic_weight(gamma):
    return sum(8 / (math.pi ** 2 * n ** (2 + gamma)) for n in HARMONICS)


def chopping_factor(frequencies, power, name):
    """Factor on a chopped flicker generator's power C(f) at f: (f/fch)^gamma sum 8/(pi^2 n^(2+gamma)).

    The chopper multiplies the device's noise by a +-1 square wave, whose odd harmonic n carries
    8/(pi^2 n^2) of the power with both sidebands. The flicker that lands at f << fch is therefore
    S(n fch) = S(f) (f / (n fch))^gamma, and it leaves through H at f once it is demodulated. We take
    gamma from the two lowest frequencies, where H is flat.
    """
    if power[0] == 0 and power[1] == 0:
        if any(power):
            raise PostError(f"flicker of {name} is zero at the two lowest frequencies only")
        return [0.0] * len(power)
    if power[0] == 0 or power[1] == 0:
        raise PostError(f"flicker of {name} is zero at one of the two lowest frequencies")
    gamma = math.log(power[0] / power[1]) / math.log(frequencies[1] / frequencies[0])
    if not 0 < gamma < 3:
        raise PostError(f"flicker power of {name} goes as f^{-gamma:.3f} at the lowest frequencies, "
                        "which is no flicker slope")
    weight = harmonic_weight(gamma)
    return [(frequency / CHOPPING) ** gamma * weight for frequency in frequencies]


def band_power(frequencies, power):
    """Integral over the sweep, taken as a power law in each interval."""
    total = 0.0
    for low, high, first, second in zip(frequencies, frequencies[1:], power, power[1:]):
        if first <= 0 or second <= 0:
            total += 0.5 * (first + second) * (high - low)
            continue
        slope = math.log(second / first) / math.log(high / low)
        if abs(slope + 1) < 1e-9:
            total += first * low * math.log(high / low)
        else:
            total += (second * high - first * low) / (slope + 1)
    return total


def spot_power(frequencies, power, frequency):
    index = max(position for position, value in enumerate(frequencies[:-1]) if value <= frequency)
    low, high = frequencies[index], frequencies[index + 1]
    first, second = power[index], power[index + 1]
    if first <= 0 or second <= 0:
        return first + (second - first) * (frequency - low) / (high - low)
    return first * (second / first) ** (math.log(frequency / low) / math.log(high / low))


def evaluate(path, cells, top, dut, chopped, nets=()):
    frequencies, gain, generators = spectrum(path)
    devices = {}
    static_1k = static_band = moved_1k = moved_band = removed = added = 0.0

    for generator in generators:
        if generator.device not in devices:
            devices[generator.device] = choppers(locate(generator.device, cells, top, dut), chopped, dut, nets)
        found = devices[generator.device]

        # Each frequency is referred to the input by its own gain. ngspice's inoise_total refers each
        # interval by the gain at its upper end, which reads high where the gain falls inside the band.
        referred = [power / (ratio * ratio) for power, ratio in zip(generator.power, gain)]
        spot, band = spot_power(frequencies, referred, SPOT), band_power(frequencies, referred)
        static_1k += spot
        static_band += band

        if found and generator.kind not in WHITE:
            if generator.kind not in FLICKER:
                raise PostError(f"cannot tell whether {generator.kind!r} of chopped {generator.device} is flicker")
            factor = chopping_factor(frequencies, generator.power, f"{generator.device}_{generator.kind}")
            referred = [power * scale for power, scale in zip(referred, factor)]
            removed += spot
            spot, band = spot_power(frequencies, referred, SPOT), band_power(frequencies, referred)
            added += spot
        moved_1k += spot
        moved_band += band

    used = {item for found in devices.values() for item in found}
    for instance in chopped:
        if instance not in used:
            raise PostError(f"{path.name}: no device with noise is chopped through {instance}")
    for net in nets:
        if net not in used:
            raise PostError(f"{path.name}: no device with noise is on the chopped net {net.label}")
    return State(math.sqrt(moved_1k), math.sqrt(moved_band), math.sqrt(static_1k), math.sqrt(static_band),
                 math.sqrt(removed), math.sqrt(added), sum(1 for found in devices.values() if found))


def log_figure(text, name, path):
    values = {number(match, f"{path} {name}") for match in re.findall(FIGURE_LINE.format(name), text, re.M)}
    if len(values) != 1:
        raise PostError(f"{path} prints {name} with {len(values)} different values" if values
                        else f"{path} prints no {name}")
    value = values.pop()
    if value <= 0:
        raise PostError(f"{path}: {name} = {value} must be positive")
    return value


def noise_efficiency(vn_rms, idd_ua, kelvin):
    thermal = BOLTZMANN * kelvin
    return vn_rms * math.sqrt(2 * idd_ua * 1e-6 / (math.pi * thermal / CHARGE * 4 * thermal * (BAND[1] - BAND[0])))


def run(folder, netlist, dut, chopped, cell=None, nets=()):
    nets = chopped_nets(nets)
    folder = Path(folder)
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"cannot read {log}: {error.strerror}") from None
    idd_ua, kelvin = log_figure(text, "idd_ua", log), log_figure(text, "kelvin", log)

    paths = [folder / f"noise_{state}.raw" for state in STATES]
    for path in paths:
        if not path.is_file():
            raise PostError(f"{path} is missing")
    cells = read_netlist(netlist)
    top = top_cell(cells, cell)

    lines = []
    for state, path in zip(STATES, paths):
        result = evaluate(path, cells, top, dut.lower(), [name.lower() for name in chopped], nets)
        lines += [
            f"noise_post: state {state}, {result.chopped} chopped devices",
            f"vn_1k = {result.vn_1k * 1e9:.6g}",
            f"nef = {noise_efficiency(result.vn_rms, idd_ua, kelvin):.6g}",
            f"static_vn_1k = {result.static_1k * 1e9:.6g}",
            f"static_vn_rms_uv = {result.static_rms * 1e6:.6g}",
            f"moved_vn_rms_uv = {result.vn_rms * 1e6:.6g}",
            f"chopped_flicker_removed_1k = {result.removed_1k * 1e9:.6g}",
            f"chopped_flicker_added_1k = {result.added_1k * 1e9:.6g}",
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_post.py", epilog=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     description="Chopped noise of the preamp from its static .noise runs.")
    parser.add_argument("--dut", required=True, help="the testbench's instance of the preamp (xdut)")
    parser.add_argument("--chopped", nargs="+", action="extend", help="instances behind the choppers (xnr)")
    parser.add_argument("--chopped-nets", nargs="+", action="extend", metavar="INSTANCE.NET",
                        help="nets between the choppers of a stage that is no subcircuit (xaux.da)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="file with the .subckt definitions, default $SIGNOFF_NETLIST")
    parser.add_argument("--cell", help="the dut's .subckt, where the netlist has more than one top cell")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise PostError("SIGNOFF_DIR is not set and --dir is not given")
        if not args.netlist:
            raise PostError("SIGNOFF_NETLIST is not set and --netlist is not given")
        lines = run(args.dir, args.netlist, args.dut, args.chopped or [], args.cell, args.chopped_nets or [])
    except PostError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
