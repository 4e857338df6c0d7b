"""Per-device noise from an ngspice log of `noise ... lin 1 f f 1` followed by `print all`."""

import math
import re
from dataclasses import dataclass

LINE = re.compile(r"^(onoise_\S+|inoise_spectrum|onoise_spectrum)\s*=\s*(\S+)\s*$")

# device totals must add up to the printed output noise within this share of its power
CLOSURE = 0.01


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Noise:
    total: float          # input-referred, V/sqrt(Hz)
    devices: dict         # instance path (xdut.xmp1) -> input-referred V/sqrt(Hz)
    generators: dict      # instance path -> {generator: input-referred V/sqrt(Hz)}

    def group(self, *instances):
        """Root-sum-square of some devices; every one must be present."""
        missing = [name for name in instances if name not in self.devices]
        if missing:
            raise NoiseError(f"no noise of {', '.join(missing)} in the log")
        return math.sqrt(sum(self.devices[name] ** 2 for name in instances))


def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{name}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise NoiseError(f"{name}: {value} is not a noise density")
    return value


def _instance(device):
    """n.xdut.xmp1.nsg13_hv_pmos -> xdut.xmp1: drop the model's prefix letter and its card name."""
    parts = device.split(".")
    if len(parts) < 3:
        return device
    return ".".join(parts[1:-1])


def parse(log):
    raw = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match:
            name = match.group(1)
            raw.setdefault(name, []).append(_number(match.group(2), name))
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in raw:
            raise NoiseError(f"no {name} in the log: the noise run is missing or was not printed")

    # The PSP model prints its _flicker vector twice, once as zero. Any other repeat is an error.
    values = {}
    for name, found in raw.items():
        distinct = set(found)
        nonzero = distinct - {0.0}
        if len(distinct) == 1:
            values[name] = found[0]
        elif len(nonzero) == 1 and name.endswith("_flicker"):
            values[name] = nonzero.pop()
        else:
            raise NoiseError(f"{name} is printed {len(found)} times with different values")

    output, input_total = values.pop("onoise_spectrum"), values.pop("inoise_spectrum")
    if output <= 0 or input_total <= 0:
        raise NoiseError("the total noise is zero")
    gain = output / input_total

    names = {name[len("onoise_"):]: value for name, value in values.items()}
    totals, generators = {}, {}
    # An instance of a kit subcircuit can hold several elements (the npn13G2 has a substrate resistor
    # beside its transistor), so their powers add.
    for name, value in names.items():
        head, _, generator = name.rpartition("_")
        if head in names:
            found = generators.setdefault(_instance(head), {})
            found[generator] = math.hypot(found.get(generator, 0.0), value / gain)
        else:
            totals[_instance(name)] = math.hypot(totals.get(_instance(name), 0.0), value / gain)
    if not totals:
        raise NoiseError("no per-device noise in the log: run noise with pts_per_summary")

    power = sum(value ** 2 for value in totals.values())
    if abs(power / input_total ** 2 - 1) > CLOSURE:
        raise NoiseError(f"the devices' noise adds to {math.sqrt(power) * 1e9:.3f} nV, "
                         f"the printed total is {input_total * 1e9:.3f} nV")
    return Noise(input_total, totals, generators)
