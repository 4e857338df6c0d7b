"""The loop bench's figures at tt against a hand estimate from the operating point."""

import math
from pathlib import Path

import pytest

from risotron import miller, sizes, spice

ROOT = Path(__file__).resolve().parents[1]

PROBES = """{side}
let gm_m6 = @n.xdut.xm6.nsg13_hv_pmos[gm]
let cgg_m6 = @n.xdut.xm6.nsg13_hv_pmos[cgg]
let gm_mp2 = @n.xdut.xmp2.nsg13_hv_pmos[gm]
let cgg_mp1 = @n.xdut.xmp1.nsg13_hv_pmos[cgg]
let cgg_mp2 = @n.xdut.xmp2.nsg13_hv_pmos[cgg]
print gm_side gm_m6 cgg_m6 gm_mp2 cgg_mp1 cgg_mp2
"""


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    deck = (ROOT / "build/benches/loop.sp").read_text()
    instances = sizes.load(ROOT / "design/sizes.toml")["main_amp"]["pair"]["n"]
    side = " + ".join(f"@q.xdut.xq1{letter}.qnpn13g2[gm]" for letter in "abcdefghijklmnop"[:instances])
    deck = deck.replace("print pm\n", "print pm\n" + PROBES.replace("{side}", f"let gm_side = {side}"))
    corner = spice.corners(ROOT / "signoff/preamp.limits.toml")["tt"]
    return spice.run(deck, tmp_path_factory.mktemp("loop"), corner)


@pytest.fixture(scope="module")
def estimate(bench):
    table = sizes.load(ROOT / "design/sizes.toml")

    def um(group, key):
        return sizes.number(table, "main_amp", group, key)

    # two MIMs at 1.5 fF/um2, and rppd at 260 Ohm per square
    cs = 2 * 1.5e-15 * um("comp_cap", "w") * um("comp_cap", "l")
    rz = 260 * um("zero_res", "l") / um("zero_res", "w")
    # first-stage output node: M6's gate plus about as much again of drain and wiring
    c1 = 2 * bench["cgg_m6"]
    cl = 10e-12
    # the bench's RL (100 kOhm) and RFB (50.5 kOhm) from OUT to REF
    gl = 1 / 100e3 + 1 / 50.5e3

    # mirror pole: the diode's gm over both gates at D2
    mirror = bench["gm_mp2"] / (2 * math.pi * (bench["cgg_mp1"] + bench["cgg_mp2"]))

    return miller.loop(bench["gm_side"], bench["gm_m6"], cs, cl, c1, rz, mirror, gl)


def test_hand_unity_frequency_matches_the_bench(bench, estimate):
    assert estimate[0] == pytest.approx(bench["ugf"], rel=0.3)


def test_hand_margin_matches_the_bench(bench, estimate):
    assert estimate[1] == pytest.approx(bench["pm"], abs=12)


def test_hand_margin_within_five_degrees(bench, estimate):
    assert estimate[1] == pytest.approx(bench["pm"], abs=5)


def test_estimate_sees_a_quarter_capacitor():
    full = miller.loop(0.75e-3, 0.38e-3, 15e-12, 10e-12, 0.15e-12, 4.2e3)
    quarter = miller.loop(0.75e-3, 0.38e-3, 15e-12 / 4, 10e-12, 0.15e-12, 4.2e3)
    # the crossing moves up, though less than four times, because the output pole now shapes it
    assert quarter[0] > 1.5 * full[0]
    assert quarter[1] < full[1] - 20


def test_mirror_halves_the_unity_gain_frequency():
    # a mirror pole a decade under gm1/CS leaves only one side's current at the crossover
    plain = miller.loop(0.75e-3, 0.4e-3, 15e-12, 10e-12, 0.15e-12, 4.2e3)
    slow = miller.loop(0.75e-3, 0.4e-3, 15e-12, 10e-12, 0.15e-12, 4.2e3, mirror=0.8e6)
    assert slow[0] == pytest.approx(plain[0] / 2, rel=0.15)
    assert slow[1] < plain[1]


def test_zero_sign_follows_the_resistor():
    lead = miller.loop(0.75e-3, 0.4e-3, 15e-12, 10e-12, 0.15e-12, 5e3)
    lag = miller.loop(0.75e-3, 0.4e-3, 15e-12, 10e-12, 0.15e-12, 1e3)
    assert lead[1] > lag[1]


def test_bad_element_is_refused():
    with pytest.raises(ValueError):
        miller.loop(0.75e-3, 0.4e-3, 0, 10e-12, 0.15e-12, 5e3)
    with pytest.raises(ValueError):
        miller.loop(0.75e-3, 0.4e-3, 15e-12, 10e-12, 0.15e-12, 5e3, gl=-1e-6)


def test_load_equal_to_gm2_halves_the_mid_band_gain():
    # a second stage of gain 1 leaves the Miller integrator half its gain, by hand
    args = (0.75e-3, 0.4e-3, 15e-12, 10e-12, 0.15e-12, 4.2e3)
    ideal = miller.transfer(1e4, *args)
    loaded = miller.transfer(1e4, *args, gl=0.4e-3)
    assert abs(loaded) == pytest.approx(abs(ideal) / 2, rel=1e-9)
