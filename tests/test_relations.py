"""Each relation against a hand calculation at one point."""

import math

import pytest

from risotron import relations as rel

K = 1.380649e-23
Q = 1.602176634e-19
T27 = 300.15
VT27 = K * T27 / Q          # 25.865 mV


def test_eq10_by_hand():
    # 2 pi x 10 MHz x 0.2 V x (4 x 2 pF + 3 x 5 pF) = 6.2832e7 x 0.2 x 23e-12
    assert rel.eq10_current(10e6, 0.2, 2e-12, 5e-12) == pytest.approx(2.8903e-4, rel=1e-4)


def test_eq16_by_hand():
    # 10 MHz x pi x 0.04 V2 x 0.25 /V x 10 pF
    assert rel.eq16_current(10e6, 0.2, 0.1, 0.15, 5e-12) == pytest.approx(3.1416e-6, rel=1e-4)


def test_output_stage_is_one_of_two_branches_of_eq10():
    # Eq. 10's output term, 2 pi GBW Vov 3 CL, is two branches each with its pole at 3 GBW
    term = 2 * math.pi * 10e6 * 0.2 * 3 * 5e-12
    assert 2 * rel.output_stage_current(10e6, 0.2, 5e-12, 3) == pytest.approx(term)
    # one branch of current pi 3 GBW Vov CL has gm = 2 I / Vov and so its pole gm / (2 pi CL) at 3 GBW
    current = rel.output_stage_current(10e6, 0.2, 5e-12, 3)
    assert 2 * current / 0.2 / (2 * math.pi * 5e-12) == pytest.approx(30e6)


def test_compensation_and_zero_by_hand():
    assert rel.unity_gain_frequency(0.75e-3, 15e-12) == pytest.approx(7.9577e6, rel=1e-4)
    assert rel.compensation_capacitor(0.75e-3, 7.9577e6) == pytest.approx(15e-12, rel=1e-4)
    # zero 1/(CS (RZ - 1/gm2)) on the pole gm2/CL: RZ = (1 + 10/15) / 0.4 mS
    assert rel.nulling_resistor(0.4e-3, 15e-12, 10e-12) == pytest.approx(4166.7, rel=1e-4)


def test_droop_by_hand():
    gbw = rel.gbw_for_droop(20e3, 101, 0.25)
    # a one-pole loop at GBW / 101 loses 10 log(1 + (f / fc)^2) at f
    assert 10 * math.log10(1 + (20e3 * 101 / gbw) ** 2) == pytest.approx(0.25)
    assert gbw == pytest.approx(8.298e6, rel=1e-3)


def test_eq2_by_hand():
    # 16 kT / (3 x 1 mS) x (1 + 2 x 0.2 + 0.1) at 27 C
    assert rel.eq2_thermal(1e-3, 0.2e-3, 0.1e-3, 27) == pytest.approx(16 * K * T27 / 3e-3 * 1.5, rel=1e-9)
    assert rel.eq2_thermal(1e-3, 0.2e-3, 0.1e-3, 27) == pytest.approx(3.3152e-17, rel=1e-4)


def test_eq2_is_the_sum_of_its_devices():
    # two inputs, four mirror devices M3 to M6 and two M7, M8, each 4kT (2/3) gm / gm1^2
    total = (2 * rel.load_thermal(1e-3, 1e-3, 27) + 4 * rel.load_thermal(0.2e-3, 1e-3, 27)
             + 2 * rel.load_thermal(0.1e-3, 1e-3, 27))
    assert total == pytest.approx(rel.eq2_thermal(1e-3, 0.2e-3, 0.1e-3, 27))


def test_flicker_by_hand():
    # K = 5e-22 V2 m2, gm 0.1 mS, 100 um by 10 um, 1 kHz, input gm 1 mS
    value = rel.flicker_referred(5e-22, 0.1e-3, 100e-6, 10e-6, 1e3, 1e-3)
    assert value == pytest.approx(5e-22 * 1e-8 / (1e-9 * 1e3 * 1e-6))
    assert value == pytest.approx(5e-18)


def test_eq22_optimum_by_hand():
    # with K_F3 mu_n / (K_F1 mu_p) = 4 the optimum L1 is L3 / 2
    assert rel.eq22_optimum_l1(1.0, 2.0, 400, 200, 10e-6) == pytest.approx(5e-6)
    best = rel.eq22_flicker(1.0, 2.0, 400, 200, 1.0, 1e-6, 5e-6, 10e-6, 1e3)
    for l1 in (4.5e-6, 5.5e-6):
        assert rel.eq22_flicker(1.0, 2.0, 400, 200, 1.0, 1e-6, l1, 10e-6, 1e3) > best
    # 2 x 1 / (1 x 1e-6 x 1e3) x (1 / 5e-6 + 4 x 5e-6 / 1e-10)
    assert best == pytest.approx(2e3 * (2e5 + 2e5))


def test_a_lone_npn_is_the_textbook_device():
    ic = 10e-6
    gm = ic / VT27
    assert rel.pair_device_noise(ic, 1, 0, 27) == pytest.approx(2 * K * T27 / gm)
    assert rel.pair_device_noise(ic, 1, 200, 27) == pytest.approx(2 * K * T27 / gm + 4 * K * T27 * 200)


def test_two_devices_a_side_quarter_each():
    # each of two parallel devices reaches the input through twice its own gm
    assert rel.pair_device_noise(10e-6, 2, 200, 27) == pytest.approx(rel.pair_device_noise(10e-6, 1, 200, 27) / 4)


def test_noise_resistance_inverts_the_device():
    lone = rel.pair_device_noise(10e-6, 1, 250, 85)
    assert rel.noise_resistance(lone, 10e-6, 85) == pytest.approx(250)


def test_nef_by_hand():
    # 1 uV rms, 10 uA, 10 kHz at 27 C: sqrt(2e-5 / (pi x 25.865 mV x 4kT x 1e4))
    expected = 1e-6 * math.sqrt(2e-5 / (math.pi * VT27 * 4 * K * T27 * 1e4))
    assert rel.nef(1e-6, 10e-6, 10e3, 27) == pytest.approx(expected)
    assert rel.nef(1e-6, 10e-6, 10e3, 27) == pytest.approx(1.2186, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: rel.eq10_current(0, 0.2, 1e-12, 1e-12),
    lambda: rel.eq16_current(1e6, 0.2, -0.1, 0.1, 1e-12),
    lambda: rel.eq2_thermal(1e-3, float("nan"), 1e-4, 27),
    lambda: rel.pair_device_noise(-1e-6, 2, 100, 27),
    lambda: rel.pair_device_noise(1e-6, 2, -1, 27),
    lambda: rel.nef(1e-6, 0, 1e4, 27),
])
def test_bad_inputs_are_refused(call):
    with pytest.raises(ValueError):
        call()


# negative-R cell

def test_negative_resistance_by_hand():
    # RS 200 Ohm and gm 1 mS: 200 + 2000
    assert rel.negative_resistance(200, 1e-3) == pytest.approx(2200)


def test_matching_by_hand():
    # (2200 - 2 x 50) / (2 x (675 || 50k)) = 2100 / (2 x 666.009)
    assert rel.matching(2200, 50, 500, 175, 50e3) == pytest.approx(1.57655, rel=1e-5)
    # without a source and switches: 2200 / (2 x 495.05)
    assert rel.matching(2200, 0, 500, 0, 50e3) == pytest.approx(2.2220, rel=1e-4)


def test_matching_refuses_negative_parts():
    with pytest.raises(ValueError):
        rel.matching(2200, -1, 500, 0, 50e3)
    with pytest.raises(ValueError):
        rel.matching(2200, 0, 500, -175, 50e3)


def test_attenuation_and_eq8_by_hand():
    assert rel.attenuation(2) == pytest.approx(0.25)
    assert rel.attenuation(1.25) == pytest.approx(0.04)
    # (1 + 1/100)^2 x 0.25, no CF
    assert rel.eq8_transfer(500, 50e3, 2) == pytest.approx(0.255025)
    # with CF: 2 pi 1 kHz x 495.05 Ohm x 100 nF = 0.31105, squared 0.096751
    assert rel.eq8_transfer(500, 50e3, 2, 1e3, 100e-9) == pytest.approx(0.255025 * 1.096751, rel=1e-5)


def test_attenuation_refuses_alpha_at_or_below_one():
    with pytest.raises(ValueError):
        rel.attenuation(1.0)
    with pytest.raises(ValueError):
        rel.attenuation(0.93)


def test_cell_noise_by_hand():
    # 4kT (200 + 900 + 2 x 50) at 27 C = 1.98918e-17, x (1.01)^2 / 2^2
    assert rel.cell_noise(500, 50e3, 200, 900, 50, 2, 27) == pytest.approx(5.0729e-18, rel=1e-4)


def test_collector_noise_by_hand():
    assert rel.collector_noise(500, 1e-25) == pytest.approx(5e-20)


def test_eq9_by_hand():
    # 8kT 500 (1 + 1/100) = 1.67416e-17, plus 0.25 x 49e-18 and 5e-18
    assert rel.eq9_input_noise(500, 50e3, 27, 49e-18, 2, 5e-18) == pytest.approx(3.39916e-17, rel=1e-4)
