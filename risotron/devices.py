"""Characterisation of the kit's hv MOS and npn13G2 by single-device ngspice runs at a corner."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import fit, noise, relations, spice

FREQUENCY = 1e3
MARK = re.compile(r"^@@ (\d+) (\d+)\s*$", re.M)
SCALAR = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)

# Characterisation device: W and fingers of the sweep; every table scales with W
SWEEP_W = {"pmos": 20.0, "nmos": 4.0}
SWEEP_NG = {"pmos": 2, "nmos": 1}
SWEEP_VGS = [round(0.5 + 0.05 * k, 2) for k in range(23)]

# The noise fits leave out short channels, where K reads about 7% high at 2 um, and weak inversion,
# where 2 Id/gm stops following the bias and a polynomial in it cannot hold.
FIT_MIN_LENGTH = 4.0
FIT_MIN_VOV = 0.15


@dataclass(frozen=True)
class MosPoint:
    l: float          # um
    w: float          # um
    vgs: float        # magnitude, V
    id: float         # magnitude, A
    gm: float         # S
    flicker: float    # drain current noise at FREQUENCY, A^2/Hz
    thermal: float    # white drain current noise, every generator but flicker, A^2/Hz

    @property
    def vov(self):
        """Effective overdrive 2 Id / gm, which reads as Vgs - Vt in strong inversion."""
        return 2 * self.id / self.gm

    @property
    def density(self):
        """Current per square, Id L / W, in A."""
        return self.id * self.l / self.w

    @property
    def coefficient(self):
        """K of relations.flicker_referred in V^2 m^2."""
        return self.flicker / self.gm ** 2 * self.w * 1e-6 * self.l * 1e-6 * FREQUENCY


class MosTable:
    """Operating points and noise of one hv MOS kind at one corner, from a sweep of Vgs at several L."""

    def __init__(self, kind, corner, points, celsius):
        self.kind, self.corner = kind, corner
        self.points = points
        self.lengths = sorted({point.l for point in points})
        self.celsius = celsius
        what = f"hv {kind} at {corner}"
        self._vgs, self._gm_id = {}, {}
        for length in self.lengths:
            row = [p for p in points if p.l == length]
            self._vgs[length] = fit.Curve([(p.density, p.vgs) for p in row], f"{what}, L = {length} um, Vgs")
            self._gm_id[length] = fit.Curve([(p.density, p.gm / p.id) for p in row], f"{what}, L = {length} um, gm/Id")
        fitted = [p for p in points if p.l >= FIT_MIN_LENGTH and p.vov >= FIT_MIN_VOV]
        self.coefficient = fit.Polynomial([(p.vov, p.coefficient) for p in fitted], 2, 0.05,
                                          f"flicker coefficient of hv {kind} at {corner}")
        kt4 = 4 * relations.BOLTZMANN * relations.kelvin(celsius)
        self.gamma = fit.Polynomial([(p.vov, p.thermal / (kt4 * p.gm)) for p in fitted], 2, 0.05,
                                    f"thermal gamma of hv {kind} at {corner}")

    def operating_point(self, w, l, current):
        """Vgs, gm and effective overdrive of a device of width w (um) and length l (um) at current (A)."""
        if l not in self._vgs:
            raise fit.RangeError(f"hv {self.kind} at {self.corner}: L = {l} um is not one of the characterised "
                                 f"lengths {self.lengths}")
        density = current * l / w
        vgs = self._vgs[l](density)
        gm = self._gm_id[l](density) * current
        return {"vgs": vgs, "gm": gm, "vov": 2 * current / gm}

    def input_noise(self, w, l, current, gm_input):
        """Flicker and thermal noise of the device at FREQUENCY, referred to an input of gm gm_input (V^2/Hz)."""
        point = self.operating_point(w, l, current)
        flicker = relations.flicker_referred(self.coefficient(point["vov"]), point["gm"], w * 1e-6, l * 1e-6,
                                             FREQUENCY, gm_input)
        thermal = relations.load_thermal(point["gm"], gm_input, self.celsius, self.gamma(point["vov"]))
        return {"flicker": flicker, "thermal": thermal, **point}


class NpnTable:
    """Input noise and gm of one npn13G2 (Nx = 1) at several collector currents, at one corner."""

    def __init__(self, corner, points, celsius):
        self.corner, self.celsius = corner, celsius
        pairs = [(ic, relations.noise_resistance(vin, ic, celsius)) for ic, vin, _, _ in points]
        self._resistance = fit.Curve(pairs, f"npn13G2 noise resistance at {corner}")
        self._vbe = fit.Curve([(ic, vbe) for ic, _, vbe, _ in points], f"npn13G2 Vbe at {corner}")
        ideal = [(ic, gm * relations.thermal_voltage(celsius) / ic) for ic, _, _, gm in points]
        self._gm_share = fit.Curve(ideal, f"npn13G2 gm against Ic/VT at {corner}")

    def noise_resistance(self, collector_current):
        return self._resistance(collector_current)

    def vbe(self, collector_current):
        return self._vbe(collector_current)

    def gm(self, collector_current):
        """The kit device's gm, a few percent under Ic/VT."""
        return self._gm_share(collector_current) * collector_current / relations.thermal_voltage(self.celsius)


def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise spice.SimulationError(f"{name} is not finite")
    return value


def _blocks(log, expected):
    """The log cut at its @@ i k markers; every expected marker must be there, once."""
    marks = list(MARK.finditer(log))
    found = {}
    for index, match in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(log)
        key = (int(match.group(1)), int(match.group(2)))
        if key in found:
            raise spice.SimulationError(f"marker {key} appears twice in the characterisation log")
        found[key] = log[match.end():end]
    missing = [key for key in expected if key not in found]
    if missing:
        raise spice.SimulationError(f"the characterisation log lacks {len(missing)} points, first {missing[0]}")
    return found


def _scalars(block, names):
    values = {match.group(1): match.group(2) for match in SCALAR.finditer(block)}
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"the characterisation log lacks {', '.join(missing)}")
    return {name: _number(values[name], name) for name in names}


def mos_deck(kind, lengths, vsb=0.0):
    """One deck with a device at each length, each swept in Vgs with an op and a 1 kHz noise run."""
    w, ng = SWEEP_W[kind], SWEEP_NG[kind]
    lines = [f"* hv {kind} characterisation"]
    if kind == "pmos":
        lines.append("VS s 0 3.3")
    else:
        lines.append(f"VS s 0 {vsb}")
    for i, length in enumerate(lengths):
        if kind == "pmos":
            lines += [f"VG{i} s g{i} dc 1", f"VD{i} s d{i} dc 1",
                      f"XM{i} m{i} g{i} s s sg13_hv_pmos w={w}u l={length}u ng={ng}"]
        else:
            lines += [f"VG{i} g{i} s dc 1", f"VD{i} d{i} s dc 1",
                      f"XM{i} m{i} g{i} s 0 sg13_hv_nmos w={w}u l={length}u ng={ng}"]
        lines += [f"VM{i} m{i} d{i} 0", f"H{i} out{i} 0 VM{i} 1"]
    lines.append(".control")
    for i in range(len(lengths)):
        device = f"n.xm{i}.nsg13_hv_{kind}"
        lines.append(f"alter vg{i} acmag=1")
        for k, vgs in enumerate(SWEEP_VGS):
            lines += [f"alter vg{i} dc={vgs}", f"alter vd{i} dc={vgs}", "op",
                      f"echo @@ {i} {k}",
                      f"let ids = abs(@{device}[ids])", f"let gm = @{device}[gm]", "print ids gm",
                      f"noise v(out{i}) vg{i} lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "print all", "destroy all"]
        lines.append(f"alter vg{i} acmag=0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_mos(kind, lengths, log):
    points = []
    expected = [(i, k) for i in range(len(lengths)) for k in range(len(SWEEP_VGS))]
    blocks = _blocks(log, expected)
    for (i, k), block in sorted(blocks.items()):
        values = _scalars(block, ("ids", "gm"))
        result = noise.parse(block)
        generators = result.generators.get(f"xm{i}", {})
        if "flicker" not in generators or "idid" not in generators:
            raise spice.SimulationError(f"hv {kind}, L = {lengths[i]} um: no flicker or idid generator in the log")

        # The white part is every generator but flicker. PSP's correlated gate-noise network (igig)
        # reaches the drain at low frequency with about half the channel's thermal noise in amplitude.
        white = sum(value ** 2 for name, value in generators.items() if name != "flicker")

        # the noise is referred to the gate, so the drain current noise is that times gm
        gm = values["gm"]
        points.append(MosPoint(lengths[i], SWEEP_W[kind], SWEEP_VGS[k], values["ids"], gm,
                               (generators["flicker"] * gm) ** 2, white * gm ** 2))
    return points


NPN_VCE = 0.8


def npn_deck(currents):
    """A device at each collector current, its base fed from a diode-connected twin held by 1 F."""
    lines = ["* npn13G2 characterisation"]
    for i, current in enumerate(currents):
        lines += [f"IR{i} 0 r{i} dc {current:g}", f"XR{i} r{i} r{i} 0 0 npn13G2 Nx=1", f"CR{i} r{i} 0 1",
                  f"VIN{i} b{i} r{i} dc 0 ac 0", f"XQ{i} c{i} b{i} 0 0 npn13G2 Nx=1",
                  f"VC{i} k{i} 0 dc {NPN_VCE}", f"VM{i} c{i} k{i} 0", f"H{i} out{i} 0 VM{i} 1"]
    lines += [".control", "alterparam npn13g2 selft=0", "reset"]
    for i in range(len(currents)):
        lines += [f"alter vin{i} acmag=1", "op", f"echo @@ {i} 0",
                  f"let ic = -i(vm{i})", f"let vbe = v(b{i})", f"let gm = @q.xq{i}.qnpn13g2[gm]", "print ic vbe gm",
                  f"noise v(out{i}) vin{i} lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "print all", "destroy all",
                  f"alter vin{i} acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_npn(currents, log):
    blocks = _blocks(log, [(i, 0) for i in range(len(currents))])
    points = []
    for (i, _), block in sorted(blocks.items()):
        values = _scalars(block, ("ic", "vbe", "gm"))
        points.append((values["ic"], noise.parse(block).total ** 2, values["vbe"], values["gm"]))
    return points


def characterise(spec, corner_names, folder, mos_lengths, npn_currents, nmos_vsb, jobs=2):
    """Tables of both hv MOS kinds and the npn13G2 at each named corner, one folder a run."""
    folder = Path(folder)
    work = []
    for name in corner_names:
        corner = spec.corners[name]
        work.append((("pmos", name), mos_deck("pmos", mos_lengths["pmos"]), corner))
        work.append((("nmos", name), mos_deck("nmos", mos_lengths["nmos"], nmos_vsb), corner))
        work.append((("npn", name), npn_deck(npn_currents), corner))

    def one(item):
        (kind, name), deck, corner = item
        spice.run(deck, folder / f"{kind}_{name}", corner)
        return (kind, name), (folder / f"{kind}_{name}" / "run.log").read_text()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = dict(pool.map(one, work))

    tables = {}
    for (kind, name), log in logs.items():
        celsius = spec.corners[name]["temp"]
        if kind == "npn":
            tables[kind, name] = NpnTable(name, parse_npn(npn_currents, log), celsius)
        else:
            tables[kind, name] = MosTable(kind, name, parse_mos(kind, mos_lengths[kind], log), celsius)
    return tables
