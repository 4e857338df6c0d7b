"""Sizing of aux_amp: the pair's length from Eq. 22, its thermal noise by Eq. 2, the spike filter's capacitor and
the integrator's CFa from the offset loop's crossover."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import clock, kit, main_amp, netlist, noise, relations, sizes, spice

CELL = "aux_amp"

# (w, l, fingers) of the devices that the loop does not size. The pair runs at 1.5 uA a side from a 1 uA
# bias line, and its width keeps it inside the overdrive range that the kit's gamma was fitted on.
FIXED = {
    "bias_diode": (4.0, 8.0, 1), "tail": (12.0, 8.0, 3), "source": (6.0, 8.0, 1), "load": (1.0, 20.0, 1),
    "int_tail": (0.3, 50.0, 1), "int_pair": (0.3, 20.0, 1), "int_mirror": (2.0, 4.0, 1),
}
PAIR_WIDTH = 20.0
PAIR_FINGERS = 2
BIAS = 1e-6
SIDE_CURRENT = 1.5e-6
FILTER_UNITS = 20

# L1 of Eq. 22: the first run, and the sweep that confirms it (steps of sqrt 2)
FIRST_LENGTH = 2.0
LENGTHS = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.2, 16.0)
TOLERANCE = 0.10
CORNER_TOLERANCE = 0.02

# Offset loop: recovery within this share of the row, from the nulling pair's full range to 0.2 mV
RECOVERY_SHARE = 0.7
RECOVERY_TOLERANCE = 0.2e-3
# The integrator's slew back from its limit, at its tail current into CFa, is budgeted at this
RETURN_TIME = 0.5e-3
MIM_SIDE_LIMIT = 75.0
CAP_STEP = 0.1
FIRST_FILTER_SIDE = 12.0
FIRST_INTEGRATOR_SIDE = 60.0
# Passives at the corners: rppd sheet and MIM area capacitance each within 10% of typical, and 5% for the
# switches' and mirrors' capacitance on FP and FN
PASSIVE_SPREAD = 0.10
PARASITIC_SPREAD = 0.05
CHECK_FREQUENCY = 1e3
CHOPPING = 120e3


class AuxError(Exception):
    pass


def groups(pair_length, filter_side, integrator_side):
    table = {name: {"w": w, "l": l, "ng": fingers} for name, (w, l, fingers) in FIXED.items()}
    table["pair"] = {"w": PAIR_WIDTH, "l": pair_length, "ng": PAIR_FINGERS}
    table["filter_res"] = {"w": clock.UNIT[0], "l": clock.UNIT[1]}
    table["filter_cap"] = {"w": filter_side, "l": filter_side}
    table["int_cap"] = {"w": integrator_side, "l": integrator_side}
    return {name: table[name] for name in ("bias_diode", "tail", "pair", "load", "source", "filter_res",
                                           "filter_cap", "int_tail", "int_pair", "int_mirror", "int_cap")}


def filter_band():
    """The band of the spike filter's -3 dB frequency over the corners (kHz)."""
    low = clock.FILTER_CORNER / ((1 + PASSIVE_SPREAD) ** 2 * (1 + PARASITIC_SPREAD))
    high = clock.FILTER_CORNER / ((1 - PASSIVE_SPREAD) ** 2 * (1 - PARASITIC_SPREAD))
    return low / 1e3, high / 1e3


STAGE_DECK = """* aux_amp's transconductance stage alone: Mod1 closed, ideal noiseless loads for the filter
VDD vdd 0 {{vdd}}
VREF ref 0 {{vdd/2}}
VIP gp ref dc 0 ac 1
VIN gn ref 0
.param rsh_typ={sheet}
BIB iba 0 I={bias}*(temper+273.15)/300.15*{{rsh_typ/rsh_rppd}}
XMPB iba iba vdd vdd sg13_hv_pmos w={bias_diode[0]}u l={bias_diode[1]}u ng={bias_diode[2]}
XMT t iba vdd vdd sg13_hv_pmos w={tail[0]}u l={tail[1]}u ng={tail[2]}
XM1A da gp t t sg13_hv_pmos w={pair_width}u l={length}u ng={pair_fingers}
XM1B db gn t t sg13_hv_pmos w={pair_width}u l={length}u ng={pair_fingers}
XM3A da da 0 0 sg13_hv_nmos w={load[0]}u l={load[1]}u ng={load[2]}
XM3B db db 0 0 sg13_hv_nmos w={load[0]}u l={load[1]}u ng={load[2]}
XM5A fp da 0 0 sg13_hv_nmos w={load[0]}u l={load[1]}u ng={load[2]}
XM5B fn db 0 0 sg13_hv_nmos w={load[0]}u l={load[1]}u ng={load[2]}
XM7A fp iba vdd vdd sg13_hv_pmos w={source[0]}u l={source[1]}u ng={source[2]}
XM7B fn iba vdd vdd sg13_hv_pmos w={source[0]}u l={source[1]}u ng={source[2]}
RLA fp ref 500k noisy=0
RLB fn ref 500k noisy=0
.control
op
print @n.xm1a.nsg13_hv_pmos[gm] @n.xm1a.nsg13_hv_pmos[ids] @n.xm3a.nsg13_hv_nmos[gm] @n.xm7a.nsg13_hv_pmos[gm]
noise v(fp,fn) VIP lin 1 {frequency} {frequency} 1
print all
.endc
.end
"""

POINT = re.compile(r"^@n\.(\w+)\.nsg13_hv_[np]mos\[(gm|ids)\]\s*=\s*(\S+)\s*$", re.M)


def stage(length, corner, folder, frequency):
    """Operating point and per-device noise of the stage with the pair at length L1 (um)."""
    deck = STAGE_DECK.format(bias=BIAS, sheet=kit.rppd_sheet({}), length=length, pair_width=PAIR_WIDTH, pair_fingers=PAIR_FINGERS,
                             frequency=frequency, **{name: FIXED[name] for name in
                                                     ("bias_diode", "tail", "load", "source")})
    spice.run(deck, folder, corner)
    log = (Path(folder) / "run.log").read_text()
    point = {}
    for device, quantity, value in POINT.findall(log):
        point.setdefault(device, {})[quantity] = abs(float(value))
    for device in ("xm1a", "xm3a", "xm7a"):
        if "gm" not in point.get(device, {}):
            raise spice.SimulationError(f"{folder}: no gm of {device} in the log")
    try:
        spectrum = noise.parse(log)
    except noise.NoiseError as error:
        raise spice.SimulationError(f"{folder}: {error}") from error
    return point, spectrum


def eq22_terms(spectrum):
    """The two flicker terms of Eq. 22 as simulated: the pair's and its diode loads' (V^2/Hz, input-referred)."""
    def flicker(device):
        try:
            return spectrum.generators[device]["flicker"] ** 2
        except KeyError:
            raise AuxError(f"no flicker noise of {device} in the stage's noise run") from None
    return flicker("xm1a") + flicker("xm1b"), flicker("xm3a") + flicker("xm3b")


def eq22_length(pair_term, load_term, length):
    """Eq. 22's optimum L1 with K_F1 and (K_F3 mu_n)/(mu_p) read off one run at L1 = length.

    Eq. 22 puts the pair's term at A/L1 and the load's at B L1; one run gives A and B, and the least sum
    lies at L1 = L3 / sqrt(c), c = B L3^2 / A.
    """
    load_length = FIXED["load"][1]
    ratio = load_term * load_length ** 2 / (pair_term * length ** 2)
    return relations.eq22_optimum_l1(1.0, ratio, 1.0, 1.0, load_length)


def nearest(values, target):
    return min(range(len(values)), key=lambda k: (abs(math.log(values[k] / target)), k))


def check_sweep(predicted, sums, lengths=LENGTHS):
    """None when the least flicker of the sweep lies within one step of predicted, else a line with both."""
    if len(sums) != len(lengths) or any(not math.isfinite(value) or value <= 0 for value in sums):
        raise AuxError("the L1 sweep is incomplete or holds a value that is not a noise power")
    least = min(range(len(sums)), key=lambda k: (sums[k], k))
    if abs(least - nearest(lengths, predicted)) > 1:
        return (f"Eq. 22: predicted L1 {predicted:.2f} um, least flicker of the .noise sweep at "
                f"{lengths[least]:g} um, more than one step apart")
    return None


def eq2_check(point, spectrum, tables, corner, tolerance=TOLERANCE):
    """Eq. 2 with the pair's fitted gamma against the stage's .noise at 120 kHz; (predicted, simulated, line)."""
    gm1 = point["xm1a"]["gm"]
    vov = 2 * point["xm1a"]["ids"] / gm1
    gamma = tables["pmos", corner["name"]].gamma(vov)
    predicted = math.sqrt(relations.eq2_thermal(gm1, point["xm3a"]["gm"], point["xm7a"]["gm"], corner["temp"],
                                                gamma))
    simulated = spectrum.total
    line = None
    if abs(predicted / simulated - 1) > tolerance:
        line = (f"Eq. 2 at {corner['name']}: predicted {predicted * 1e9:.2f} nV, .noise {simulated * 1e9:.2f} nV "
                f"(tolerance {tolerance:.0%})")
    return predicted, simulated, line


def bench_deck(sizes_table, root):
    text = netlist.xschem_netlist(Path(root) / "xschem/tb_aux.sch", subckt=False)
    return "* aux_amp confirmation\n" + netlist.fill(text, "tb_aux", sizes_table, bench=True)


FIGURES = ("gain_120k", "gain_flat", "f3db_khz", "fug_hz", "vn_120k")


def run_bench(deck, folder, corner):
    found = spice.run(deck, folder, corner)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"{folder}: the aux bench printed no {', '.join(missing)}")
    return found


def loop_plan(design, corner, tables, recovery_limit):
    """The offset loop's crossover from the recovery row, and the nulling input's gain (finding N5)."""
    predicted = main_amp.predict(design, corner, tables)
    null_gain = predicted["null"]["gm"] / predicted["gm_side"]
    start = predicted["currents"]["null"] / predicted["gm_side"]
    tau = relations.recovery_tau(recovery_limit * RECOVERY_SHARE, start, RECOVERY_TOLERANCE, RETURN_TIME)
    longest = relations.recovery_tau(recovery_limit, start, RECOVERY_TOLERANCE, RETURN_TIME)
    return {"null_gain": null_gain, "start": start, "tau": tau, "tau_max": longest,
            "crossover": 1 / (2 * math.pi * tau)}


def size(base_table, root, folder, spec_table, tables, design, recovery_limit, jobs=2):
    """Pair length, filter capacitor and CFa; every relation is checked before its result is used.

    The filter is sized on the schematic for 300 kHz after extraction, the wiring's share above it.
    """
    folder = Path(folder)
    slow, typical = spec_table.slow, spec_table.typical

    # Eq. 22 at the slow corner, then the sweep that must agree with it
    _, first = stage(FIRST_LENGTH, slow, folder / "eq22" / "first", CHECK_FREQUENCY)
    pair_term, load_term = eq22_terms(first)
    predicted_length = eq22_length(pair_term, load_term, FIRST_LENGTH)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweep = list(pool.map(lambda length: stage(length, slow, folder / "eq22" / f"l{length:g}",
                                                   CHECK_FREQUENCY)[1], LENGTHS))
    sums = [sum(eq22_terms(spectrum)) for spectrum in sweep]
    line = check_sweep(predicted_length, sums)
    if line:
        raise AuxError(line)
    pair_length = round(predicted_length, 1)

    # Eq. 2 at 120 kHz, typical and slow
    eq2 = {}
    for corner in (typical, slow):
        point, spectrum = stage(pair_length, corner, folder / "eq2" / corner["name"], CHOPPING)
        predicted, simulated, line = eq2_check(point, spectrum, tables, corner)
        if line:
            raise AuxError(line)
        eq2[corner["name"]] = (predicted, simulated, point)

    # spike filter on 300 kHz at the typical corner, then CFa for the crossover
    filter_side, integrator_side = FIRST_FILTER_SIDE, FIRST_INTEGRATOR_SIDE
    steps = []
    for step in range(5):
        table = dict(base_table, **sizes.rendered({CELL: groups(pair_length, filter_side, integrator_side)}))
        found = run_bench(bench_deck(table, root), folder / "filter" / f"step{step}", typical)
        steps.append((filter_side, found))
        error = found["f3db_khz"] * 1e3 / (clock.FILTER_CORNER * (1 + clock.FILTER_WIRING)) - 1
        if abs(error) <= CORNER_TOLERANCE:
            break
        # the MIMs hold most of the node's capacitance; rescale them by what is still missing
        filter_side = round(filter_side * math.sqrt(1 + error) / CAP_STEP) * CAP_STEP
    else:
        raise AuxError(f"the spike filter did not reach {clock.FILTER_CORNER / 1e3:g} kHz: "
                       f"{steps[-1][1]['f3db_khz']:.1f} kHz at side {steps[-1][0]:g} um")

    plan = loop_plan(design, typical, tables, recovery_limit)
    demodulation = relations.demodulation_gain(relations.delay_target(
        relations.filter_time_constant(clock.FILTER_CORNER), clock.RATIO), clock.PERIOD)
    unity = plan["crossover"] / (found["gain_120k"] * demodulation * plan["null_gain"])
    # CFa scales the integrator's unity-gain frequency inversely at a fixed transconductance
    integrator_side = round(integrator_side * math.sqrt(found["fug_hz"] / unity) / CAP_STEP) * CAP_STEP
    if integrator_side > MIM_SIDE_LIMIT:
        raise AuxError(f"CFa needs two MIMs of {integrator_side:g} um, past the {MIM_SIDE_LIMIT:g} um of rule MIM.g")
    capacitance = 2 * kit.mim_area_capacitance(typical) * integrator_side ** 2
    plan.update(unity=unity, demodulation=demodulation, gain=found["gain_120k"], capacitance=capacitance)
    return {"pair_length": pair_length, "predicted_length": predicted_length, "sweep": list(zip(LENGTHS, sums)),
            "eq2": eq2, "filter_side": filter_side, "integrator_side": integrator_side, "filter_steps": steps,
            "plan": plan}


def confirm(sizes_table, root, folder, corners, sized, jobs=2):
    """The aux bench at the given corners with the final sizes; stops when a corner misses its band."""
    deck = bench_deck(sizes_table, root)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda corner: run_bench(deck, Path(folder) / corner["name"], corner), corners))
    table = {corner["name"]: figures for corner, figures in zip(corners, found)}
    low, high = filter_band()
    plan = sized["plan"]
    failures = []
    for name, figures in table.items():
        if not low <= figures["f3db_khz"] <= high:
            failures.append(f"{name}: the filter's corner {figures['f3db_khz']:.1f} kHz is outside {low:.0f} to "
                            f"{high:.0f} kHz")
        if figures["gain_120k"] < gain_floor(plan):
            failures.append(f"{name}: the stage's gain at 120 kHz {figures['gain_120k']:.2f} is under "
                            f"{gain_floor(plan):.2f}")
    if failures:
        raise AuxError("; ".join(failures))
    return table


def gain_floor(plan):
    """The least stage gain at 120 kHz that keeps the loop's time constant within the recovery row."""
    return plan["gain"] * plan["tau"] / plan["tau_max"]


def supply(corner):
    """aux_amp's supply current at a corner (A): the bias line and its mirrors, PTAT and following the sheet."""
    diode = FIXED["bias_diode"][0] / FIXED["bias_diode"][1]
    ratio = {name: w / l / diode for name, (w, l, _) in FIXED.items()}
    total = 1 + ratio["tail"] + 2 * ratio["source"] + ratio["int_tail"]
    return total * BIAS * relations.kelvin(corner["temp"]) / main_amp.PTAT_REFERENCE * kit.sheet_ratio(corner)


def noise_line(vn_120k, crossover, frequency=CHECK_FREQUENCY):
    """The stage's white noise reaching 1 kHz through the offset loop, crossover over frequency (V/rtHz)."""
    return vn_120k * crossover / frequency
