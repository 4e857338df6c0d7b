"""Kit corner values and the characterisation log, on written inputs and the kit's files."""

import pytest

from risotron import devices, kit, spec, spice
from test_size import LIMITS


def test_corner_values_of_the_kit():
    table = spec.load(LIMITS)
    assert kit.mim_area_capacitance(table.typical) == pytest.approx(1.5e-15)
    assert kit.mim_area_capacitance(table.slow) == pytest.approx(1.65e-15)
    assert kit.rppd_sheet(table.fast) == pytest.approx(234.0)


@pytest.mark.parametrize("section, name, message", [("cap_nokit", "cap_carea", "no cap_carea in section cap_nokit"),
                                                     ("cap_typ", "cap_cmim_area", "no cap_cmim_area")])
def test_a_missing_corner_value_fails(section, name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.corner_parameter("cornerCAP.lib", section, name)


def test_a_missing_library_fails():
    with pytest.raises(kit.KitError, match="no "):
        kit.corner_parameter("cornerNOKIT.lib", "typ", "x")


def test_an_expression_that_is_not_a_number_fails(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = {base}*1.1\n.ENDL cap_typ\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not a plain number"):
        kit.corner_parameter("cornerCAP.lib", "cap_typ", "cap_carea")


POINT = """@@ 0 {k}
ids = 1.000000e-06
gm = 1.000000e-05
onoise_n.xm0.nsg13_hv_pmos = 5.000000e-12
onoise_n.xm0.nsg13_hv_pmos_flicker = 0.000000e+00
onoise_n.xm0.nsg13_hv_pmos_flicker = 4.000000e-12
onoise_n.xm0.nsg13_hv_pmos_idid = 2.400000e-12
onoise_n.xm0.nsg13_hv_pmos_igig = 1.800000e-12
onoise_spectrum = 5.000000e-12
inoise_spectrum = 5.000000e-07
"""


def sweep_log(skip=None, extra=""):
    return "".join(POINT.format(k=k) for k in range(len(devices.SWEEP_VGS)) if k != skip) + extra


def test_a_sweep_is_read_with_its_white_noise():
    points = devices.parse_mos("pmos", [10.0], sweep_log())
    assert len(points) == len(devices.SWEEP_VGS)
    point = points[0]
    # gate-referred generators times gm give the drain current noise; igig joins the white part
    assert point.flicker == pytest.approx((4e-7 * 1e-5) ** 2)
    assert point.thermal == pytest.approx((2.4e-7 ** 2 + 1.8e-7 ** 2) * 1e-10)
    assert point.vov == pytest.approx(0.2)


def test_a_missing_point_fails():
    with pytest.raises(spice.SimulationError, match="lacks 1 points"):
        devices.parse_mos("pmos", [10.0], sweep_log(skip=3))


def test_a_repeated_point_fails():
    with pytest.raises(spice.SimulationError, match="twice"):
        devices.parse_mos("pmos", [10.0], sweep_log(extra=POINT.format(k=0)))


def test_a_point_without_its_current_fails():
    with pytest.raises(spice.SimulationError, match="lacks ids"):
        devices.parse_mos("pmos", [10.0], sweep_log().replace("ids = 1.000000e-06\n", "", 1))


def test_a_point_without_flicker_fails():
    log = sweep_log().replace("onoise_n.xm0.nsg13_hv_pmos_flicker = 4.000000e-12\n", "", 1)
    log = log.replace("onoise_n.xm0.nsg13_hv_pmos_flicker = 0.000000e+00\n", "", 1)
    log = log.replace("onoise_n.xm0.nsg13_hv_pmos = 5.000000e-12", "onoise_n.xm0.nsg13_hv_pmos = 3.000000e-12", 1)
    log = log.replace("onoise_spectrum = 5.000000e-12", "onoise_spectrum = 3.000000e-12", 1)
    log = log.replace("inoise_spectrum = 5.000000e-07", "inoise_spectrum = 3.000000e-07", 1)
    with pytest.raises(spice.SimulationError, match="no flicker"):
        devices.parse_mos("pmos", [10.0], log)


@pytest.mark.parametrize("body", ["V1 a 0 1\nR1 a 0\n", "V1 a 0 1\nR1 a 0 1k\n.subckt s b\nR1 b 0 1\n.ends\n"
                                  ".subckt s b\nR1 b 0 2\n.ends\nX1 a s\n", "V1 a 0 1\nR1 a b 1k\n.control\nquit 1\n.endc\n"])
def test_a_failed_or_mangled_simulation_is_an_error(tmp_path, body):
    deck = "* broken\n" + body + ".control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(deck, tmp_path / "broken", spec.load(LIMITS).typical)
