"""The per-device noise parser on written logs."""

import pytest

from noise_logs import (GARBLED, MISSING_DEVICE, NO_DEVICES, NO_TOTAL, REPEATED, SUBCIRCUIT, TWO_DEVICES,
                        TWO_DEVICES_SWAPPED)
from risotron import noise


@pytest.mark.parametrize("log", [TWO_DEVICES, TWO_DEVICES_SWAPPED])
def test_devices_are_referred_to_the_input(log):
    result = noise.parse(log)
    assert result.total == pytest.approx(5e-9)
    assert result.devices["xdut.xmp1"] == pytest.approx(4e-9)
    assert result.devices["xdut.xq1a"] == pytest.approx(3e-9)
    # the PSP model's zero copy of _flicker is dropped
    assert result.generators["xdut.xmp1"]["flicker"] == pytest.approx(3.2e-9)
    assert result.group("xdut.xmp1", "xdut.xq1a") == pytest.approx(5e-9)


def test_elements_of_one_instance_add_in_power():
    assert noise.parse(SUBCIRCUIT).devices["xq0"] == pytest.approx(5e-9)


def test_an_absent_device_is_an_error():
    with pytest.raises(noise.NoiseError, match="xdut.xmn1"):
        noise.parse(TWO_DEVICES).group("xdut.xmn1")


@pytest.mark.parametrize("log, message", [
    (NO_TOTAL, "no inoise_spectrum"),
    (GARBLED, "not a number"),
    (REPEATED, "printed 2 times"),
    (MISSING_DEVICE, "adds to 4.000 nV"),
    (NO_DEVICES, "no per-device noise"),
    ("", "no onoise_spectrum"),
])
def test_broken_logs_fail(log, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.parse(log)
