"""Sizing of clock_gen: the delay capacitor from the clock testbench, with the delay relations checked against it."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, netlist, relations, sizes, spice

CELL = "clock_gen"

# Gates are fixed: the latches drive the chopper gates, the detectors have long channels so that the slow
# rising node does not pull a large crowbar current through them.
GATES = {
    "logic_n": (1.0, 0.45), "logic_p": (2.0, 0.45),
    "latch_n": (4.0, 0.45), "latch_p": (4.0, 0.45),
    "driver_n": (2.0, 0.45), "driver_p": (4.0, 0.45),
    "detector_n": (1.0, 4.0), "detector_p": (2.0, 4.0),
}

# The delay chains and the spike filter are made of the same rppd unit, so that dt/tau_c follows the sheet.
UNIT = (0.5, 48.0)
DELAY_UNITS = 16

CHOPPING = 120e3
PERIOD = 1 / CHOPPING
FILTER_CORNER = 300e3
RATIO = 0.8
# Layout wiring lowers the spike filter's corner by FILTER_WIRING and lengthens dt by DELAY_WIRING at tt
# (extracted against schematic, sign-off run on commit 870f871), so both are sized on the schematic to meet
# 300 kHz and 0.8 after extraction.
FILTER_WIRING = 0.070
DELAY_WIRING = 0.022
CAP_STEP = 0.1
SIZING_TOLERANCE = 0.02
TOLERANCE = 0.10

# Offset budget: the shares of the 50 uV row that the clock may take
DUTY_SHARE = 10e-6
SPIKE_SHARE = 5e-6
# 3 sigma of the auxiliary stage's input offset, the upper figure of finding 5 of the design review
AUX_OFFSET = 4e-3
# 3 sigma of the chopped negative-R ripple, OUT(a) - OUT(b), at ss_hot_low (review row 34), referred to the input
RIPPLE_INPUT = 3 * 0.47 / 100
# Clock-coupling mismatch of one chopper switch (finding 6), and the source resistance behind each input
COUPLING_MISMATCH = 0.01e-15
SOURCE_RESISTANCE = 175.0

DUTIES = (0.4, 0.5, 0.6)


class ClockError(Exception):
    pass


def groups(cap_side):
    table = {name: {"w": w, "l": l, "ng": 1} for name, (w, l) in GATES.items()}
    table["delay_res"] = {"w": UNIT[0], "l": UNIT[1]}
    table["delay_cap"] = {"w": cap_side, "l": cap_side}
    return table


def leg_resistance(r, rf):
    """The resistance behind one input of Mod1, through which a spike on that side flows: (R + rsrc) || RF."""
    return relations.parallel(r + SOURCE_RESISTANCE, rf)


def limits(vdd, r, rf, switch_charge):
    """The band of dt/tau_c and the duty bounds of m1 and m2 (fractions), with the figures they come from."""
    dt = relations.delay_target(relations.filter_time_constant(FILTER_CORNER), RATIO)
    residual = relations.eq5_residual(leg_resistance(r, rf), COUPLING_MISMATCH * vdd, CHOPPING)
    band = relations.delay_band(SPIKE_SHARE, residual)
    duty_m2 = relations.duty_bound(DUTY_SHARE, AUX_OFFSET, dt, PERIOD)
    # m1 also chops the negative-R cell's offset current, whose square wave a duty error leaves at DC
    duty_m1 = min(duty_m2, DUTY_SHARE / RIPPLE_INPUT)
    return {"dt": dt, "eq5": residual, "switch_charge": switch_charge, "band": band, "duty_m1": duty_m1,
            "duty_m2": duty_m2}


THRESHOLD_DECK = """* detector inverter of clock_gen and the inverter after it: where the pair switches
VDD vdd 0 {{vdd}}
VHALF half 0 {{vdd/2}}
VIN x 0 0
XMP y x vdd vdd sg13_hv_pmos w={pw}u l={pl}u ng=1
XMN y x 0 0 sg13_hv_nmos w={nw}u l={nl}u ng=1
XMPS s y vdd vdd sg13_hv_pmos w={sw}u l={sl}u ng=1
XMNS s y 0 0 sg13_hv_nmos w={tw}u l={tl}u ng=1
.control
dc VIN 0 3.6 0.2m
meas dc switching when v(s)=v(half) rise=1
let threshold = switching/v(vdd)[0]
print threshold
.endc
.end
"""


def threshold(corner, folder):
    """The input of the detector, as a fraction of the supply, at which the inverter after it switches."""
    (nw, nl), (pw, pl) = GATES["detector_n"], GATES["detector_p"]
    (tw, tl), (sw, sl) = GATES["logic_n"], GATES["logic_p"]
    found = spice.run(THRESHOLD_DECK.format(nw=nw, nl=nl, pw=pw, pl=pl, tw=tw, tl=tl, sw=sw, sl=sl), folder, corner)
    value = found.get("threshold")
    if value is None or not 0 < value < 1:
        raise ClockError(f"{folder}: the detector's switching point reads {value!r}")
    return value


def predicted_delay(corner, cap_side, unit, fraction):
    """dt of one delay cell: the chain's R and the MIM's area capacitance to the detector's switching point."""
    resistance = DELAY_UNITS * unit.resistance(UNIT[1])
    capacitance = kit.mim_area_capacitance(corner) * cap_side ** 2
    return relations.rc_delay(resistance, capacitance, fraction)


def bench_deck(sizes_table, root):
    text = netlist.xschem_netlist(Path(root) / "xschem/tb_clock.sch", subckt=False)
    deck = "* clock_gen confirmation\n" + netlist.fill(text, "tb_clock", sizes_table, bench=True)
    if ".param duty=0.5" not in deck:
        raise ClockError("the clock testbench sets no .param duty=0.5")
    return deck


def at_duty(deck, duty):
    return deck.replace(".param duty=0.5", f".param duty={duty:g}")


FIGURES = ("dt_ns", "dt_tau", "tau_ns", "duty_m1", "duty_m2", "idd", "rc_ns")


def run_bench(deck, folder, corner):
    found = spice.run(deck, folder, corner, timeout=900)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"{folder}: the clock bench printed no {', '.join(missing)}")
    return found


def schematic_ratio():
    """The dt/tau_c that the schematic must show for RATIO after extraction."""
    return RATIO * (1 + FILTER_WIRING) / (1 + DELAY_WIRING)


def size(base_table, root, folder, typical):
    """The delay capacitor's side that puts dt/tau_c on RATIO at the typical corner, by the clock testbench.

    base_table holds every other size; each step rescales the capacitance by the ratio still missing.
    """
    side = 33.0
    runs = []
    for step in range(4):
        table = dict(base_table, **sizes.rendered({CELL: groups(side)}))
        found = run_bench(bench_deck(table, root), Path(folder) / f"step{step}", typical)
        runs.append((side, found))
        target = schematic_ratio()
        error = found["dt_tau"] / target - 1
        if abs(error) <= SIZING_TOLERANCE:
            return side, runs
        side = round(side * math.sqrt(target / found["dt_tau"]) / CAP_STEP) * CAP_STEP
    raise ClockError(f"the delay capacitor did not converge: dt/tau_c {runs[-1][1]['dt_tau']:.3f} at side "
                     f"{runs[-1][0]:g} um")


def compare(label, predicted, simulated, tolerance):
    """None when predicted lies within tolerance (a share) of simulated, else a line with both numbers."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        raise ClockError(f"{label}: cannot compare {predicted!r} with {simulated!r}")
    if abs(predicted / simulated - 1) > tolerance:
        return f"{label}: predicted {predicted:.4g}, simulated {simulated:.4g} (tolerance {tolerance:.0%})"
    return None


EQ5_DECK = """* Mod1 with a planted clock-coupling mismatch: the rectified spike current against Eq. 5
VDD vdd 0 {{vdd}}
VREF ref 0 {{vdd/2}}
VCK ck 0 pulse(0 {{vdd}} 0 2n 2n {{0.5/120k-2n}} {{1/120k}})
BCKB ckb 0 V={{vdd}}-v(ck)
* Cin makes the spike's time constant R Cin much longer than a clock edge, as Eq. 5 assumes
RA a ref {leg}
RB b ref {leg}
CIA a ref 30p
CIB b ref 30p
CP p ref 100f
CN n ref 100f
CPL ck a {planted}
{chopper}
XMOD a b ck ckb p n 0 chopper
.control
tran 1n 83.333u 0 1n
let across = v(p) - v(n)
meas tran residual avg across from=16.6667u to=83.333u
print residual
.endc
.end
"""


def eq5_check(sizes_table, root, folder, corner, resistance, planted=100e-15):
    """Eq. 5 at one point: the chopper with a planted mismatch on one input, against the same deck without it.

    resistance is the one leg's; the chopper's clocks change state together, because phases that overlap
    short both inputs while the spike is injected and leave far less than Eq. 5.
    """
    chopper = netlist.fill(netlist.xschem_netlist(Path(root) / "xschem/chopper.sch"), "chopper", sizes_table)
    decks = {name: EQ5_DECK.format(leg=resistance, planted=f"{value:.6g}", chopper=chopper)
             for name, value in (("planted", planted), ("clean", 1e-21))}
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(decks, pool.map(lambda name: spice.run(decks[name], Path(folder) / name, corner),
                                         decks)))
    if any("residual" not in figures for figures in found.values()):
        raise spice.SimulationError(f"{folder}: the Eq. 5 deck printed no residual")
    simulated = found["planted"]["residual"] - found["clean"]["residual"]
    predicted = relations.eq5_residual(resistance, planted * corner["vdd"], CHOPPING)
    return predicted, simulated


def confirm(cap_side, sizes_table, root, folder, corners, units, r, rf, switch_charge, jobs=2):
    """Every relation of the clock against the testbench; returns the rows of the report.

    units holds the delay chain's rppd unit at the first corner, where the relations are compared.
    """
    folder = Path(folder)
    typical = corners[0]
    unit = units[typical["name"]]
    fraction = threshold(typical, folder / "threshold")
    runs = [(corner, duty) for corner in corners for duty in DUTIES]
    deck = bench_deck(sizes_table, root)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda item: run_bench(at_duty(deck, item[1]),
                                                     folder / f"{item[0]['name']}_{item[1]:g}", item[0]), runs))
    table = {(corner["name"], duty): figures for (corner, duty), figures in zip(runs, found)}
    bench = table[typical["name"], 0.5]
    resistance = leg_resistance(r, rf)
    eq5_predicted, eq5_simulated = eq5_check(sizes_table, root, folder / "eq5", typical, resistance)
    bound = limits(typical["vdd"], r, rf, switch_charge)

    rows = [("RC cell to half the supply, R C ln 2", predicted_delay(typical, cap_side, unit, 0.5),
             bench["rc_ns"] * 1e-9, TOLERANCE),
            ("dt/tau_c on the schematic for 0.8 after extraction", schematic_ratio(), bench["dt_tau"], TOLERANCE),
            ("Eq. 5 with 100 fF planted on one input of Mod1", eq5_predicted, eq5_simulated, TOLERANCE)]
    failures = [line for line in (compare(label, *rest) for label, *rest in rows) if line]
    for (name, duty), figures in table.items():
        low, high = bound["band"]
        if not low <= figures["dt_tau"] <= high:
            failures.append(f"{name}, CLK duty {duty:g}: dt/tau_c {figures['dt_tau']:.3f} is outside {low:g} "
                            f"to {high:g}")
        for phase in ("m1", "m2"):
            if abs(figures[f"duty_{phase}"]) > bound[f"duty_{phase}"] * 100:
                failures.append(f"{name}, CLK duty {duty:g}: {phase}'s duty error {figures[f'duty_{phase}']:.4f}% "
                                f"is past {bound[f'duty_{phase}'] * 100:.4f}%")
    if failures:
        raise ClockError("; ".join(failures))
    gates = bench["dt_ns"] * 1e-9 - predicted_delay(typical, cap_side, unit, fraction)
    return {"rows": rows, "table": table, "threshold": fraction, "limits": bound, "gates": gates,
            "eq6": relations.eq6_optimum_delay(relations.filter_time_constant(FILTER_CORNER))}
