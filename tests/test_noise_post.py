"""The noise testbench's post script on hand-worked raw files, both netlist namings and a small ngspice run."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

import noise_post_cases as cases
from conftest import ROOT
from risotron import spice

LOADER = importlib.util.spec_from_file_location("noise_post", ROOT / "benches" / "noise_post.py")
noise_post = importlib.util.module_from_spec(LOADER)
sys.modules["noise_post"] = noise_post
LOADER.loader.exec_module(noise_post)


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def post(capsys, folder, *chopped, netlist=None, nets=()):
    arguments = ["--dut", "xdut", "--dir", str(folder), "--netlist", str(netlist or folder / "preamp.spice")]
    if chopped:
        arguments += ["--chopped", *chopped]
    if nets:
        arguments += ["--chopped-nets", *nets]
    code = noise_post.main(arguments)
    printed = capsys.readouterr()
    assert code == 0, printed.err
    return figures(printed.out)


def replace(name, old, new):
    def change(folder):
        path = folder / name
        assert old in path.read_text()
        path.write_text(path.read_text().replace(old, new, 1))
    return change


def test_hand_case():
    """Plain xm1 and chopped xnr.xm3 at gain 100, swept at 20, 100, 1k, 10k and 20k Hz, 100 uA, 300.15 K.

    Referred to the input, xm1 has 2 nV/rtHz of 1/f flicker at 1 kHz and 4 nV white (3 nV in state b),
    and xm3 has 3 nV of 1/f flicker and 1 nV white. Chopped, xm3's flicker power at f becomes
    9 nV^2 (1k/f) (f/120k) K = 0.075 K, flat, with K = sum 8/(pi^2 n^3) = 7 zeta(3)/pi^2 = 0.852557,
    which is 0.0639418 nV^2.

    State a at 1 kHz: sqrt(4 + 16 + 1 + 0.0639418) = 4.58955 nV, and sqrt(30) = 5.47723 nV unmoved.
    State a over the band: white 17 x 19980 = 339660, xm1's flicker 4000 ln 1000 = 27631.0 and xm3's
    moved flicker 0.0639418 x 19980 = 1277.56 add to 368568.6 nV^2, or 607.098 nV (655.333 nV unmoved,
    with 9000 ln 1000 = 62169.8 for xm3). nef = 607.098 nV sqrt(2 x 100 uA / (pi U_T 4kT 19980 Hz))
    = 607.098e-9 x 2.726126e6 = 1.65503.
    State b: sqrt(4 + 9 + 1 + 0.0639418) = 3.75019 nV, band 228708.6 nV^2 or 478.235 nV, nef 1.30373.
    """
    environment = dict(os.environ, SIGNOFF_DIR=str(cases.HAND), SIGNOFF_NETLIST=str(cases.HAND / "preamp.spice"))
    result = subprocess.run([sys.executable, "benches/noise_post.py", "--dut", "xdut", "--chopped", "xnr"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["vn_1k"] == pytest.approx([4.58955, 3.75019], rel=1e-5)
    assert found["nef"] == pytest.approx([1.65503, 1.30373], rel=1e-5)
    assert found["static_vn_1k"] == pytest.approx([5.47723, 4.79583], rel=1e-5)
    assert found["static_vn_rms_uv"] == pytest.approx([0.655333, 0.538146], rel=1e-5)
    assert found["moved_vn_rms_uv"] == pytest.approx([0.607098, 0.478235], rel=1e-5)


@pytest.mark.parametrize("order", ["xm1 first", "xnr.xm3 first"])
@pytest.mark.parametrize("instance, vn_1k", [("xnr", 4.58955), ("xm1", 5.10181)])
def test_unequal_devices_in_both_orders(tmp_path, capsys, order, instance, vn_1k):
    """Chopping xm3 (3 nV of flicker at 1 kHz) leaves 4.58955 nV in state a. Chopping xm1 (2 nV) in its
    place leaves sqrt(4 x 0.0071046 + 16 + 9 + 1) = 5.10181 nV, whichever device the file lists first."""
    devices = cases.hand_devices()
    if order == "xnr.xm3 first":
        devices.reverse()
    folder = cases.case_folder(tmp_path, devices, devices)
    assert post(capsys, folder, instance)["vn_1k"] == pytest.approx([vn_1k] * 2, rel=1e-5)


def psp_devices(flickers):
    plain = cases.device(cases.PLAIN, ("idid", cases.white(1.0)))
    chopped = cases.device(cases.CHOPPED, ("flicker", cases.flicker(6.0, 1.5)), ("flicker", cases.flicker(3.0)))
    return [plain, chopped[:1] + flickers(chopped[1:])]


def test_both_psp_flicker_generators_are_moved(tmp_path, capsys):
    """PSP names its edge and its channel flicker alike, _flicker. Here chopped xm3 has 6 nV of edge
    flicker falling as f^-1.5 and 3 nV of channel flicker falling as 1/f at 1 kHz, and xm1 is 1 nV white.
    Moved: 36 (1/120)^1.5 K(1.5) + 9 (1/120) K(1), with K(1.5) = (8/pi^2) (1 - 2^-3.5) zeta(3.5) = 0.832571,
    is 0.0228009 + 0.0639418 nV^2, so vn_1k = sqrt(1.0867427) = 1.042465 nV. Missing the edge flicker
    would give 1.031475 nV."""
    devices = psp_devices(lambda flickers: flickers)
    folder = cases.case_folder(tmp_path, devices, devices)
    assert post(capsys, folder, "xnr")["vn_1k"] == pytest.approx([1.042465] * 2, rel=1e-5)


@pytest.mark.parametrize("flickers", [lambda flickers: flickers[1:], lambda flickers: flickers + flickers[1:]],
                         ids=["edge flicker missed", "channel flicker repeated"])
def test_flicker_counted_once_each(tmp_path, capsys, flickers):
    devices = psp_devices(flickers)
    folder = cases.case_folder(tmp_path, devices, devices)
    assert noise_post.main(["--dut", "xdut", "--dir", str(folder), "--netlist", str(folder / "preamp.spice"),
                            "--chopped", "xnr"]) == 1
    assert "missed or repeated" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, reason=(
    "gamma is read from the generator's output density at the two lowest frequencies, which assumes a "
    "flat H there; behind a capacitor H rises with f, the slope reads -1 and the script stops"))
def test_flicker_behind_a_capacitor(tmp_path, capsys):
    """Chopped xnr.xr1 (rppd) sees H^2 = (f/1k)^2, so its 1/f flicker (3 nV at 1 kHz) leaves OUT rising
    as f. With gamma = 1 it would keep 0.0639418 nV^2 at 1 kHz beside xm1's 4 nV and its own 1 nV of
    thermal noise: sqrt(16 + 1 + 0.0639418) = 4.130852 nV."""
    rising = [1e-9 * cases.GAIN * frequency / 1e3 for frequency in cases.FREQUENCIES]
    devices = [cases.device(cases.PLAIN, ("idid", cases.white(4.0))),
               cases.device("n.xdut.xnr.xr1.nr1", ("body 1/f noise", cases.flicker(3.0, -1.0)),
                            ("body thermal noise", rising))]
    folder = cases.case_folder(tmp_path, devices, devices)
    replace("preamp.spice", "m=1\n.ends", "m=1\nXR1 E1 E2 VSS rppd w=1u l=3.6u\n.ends")(folder)
    assert post(capsys, folder, "xnr")["vn_1k"] == pytest.approx([4.130852] * 2, rel=1e-5)


def without_generator(folder):
    devices = cases.hand_devices()
    devices[0] = devices[0][:-1]
    (folder / "noise_a.raw").write_text(cases.raw_text(devices))


def extra_instance(folder):
    replace("preamp.spice", "xnr TAIL INN VSS nr\n", "xnr TAIL INN VSS nr\nxaux TAIL INN caps\n")(folder)
    with open(folder / "preamp.spice", "a") as netlist:
        netlist.write(".subckt caps a b\nc1 a b 1p\n.ends\n")


XNR = ["xnr"]
BROKEN = {
    "missing generator": (without_generator, "missed or repeated", XNR),
    "garbled number": (replace("noise_a.raw", "4.000000000000000e-07", "4.0O0000000000000e-07"), "not a number", XNR),
    "missing file": (lambda folder: (folder / "noise_b.raw").unlink(), "noise_b.raw is missing", XNR),
    "nan": (replace("noise_b.raw", "3.000000000000000e-07", "nan"), "not finite", XNR),
    "negative density": (replace("noise_a.raw", "\t1.000000000000000e-07", "\t-1.000000000000000e-07"),
                         "negative density", XNR),
    "no idd_ua": (replace("run.log", "idd_ua = 1.000000e+02\n", ""), "prints no idd_ua", XNR),
    "no kelvin": (replace("run.log", "kelvin = 3.001500e+02\n", ""), "prints no kelvin", XNR),
    "device not in netlist": (replace("preamp.spice", "XM1 OUT INP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1\n", ""),
                              "xdut.xm1 (generator n.xdut.xm1.nsg13_hv_nmos) is not in the netlist", XNR),
    "empty chopped set": (extra_instance, "no device with noise is chopped through xaux", ["xnr", "xaux"]),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_inputs_fail(tmp_path, capsys, case):
    change, reason, chopped = BROKEN[case]
    folder = cases.case_folder(tmp_path)
    change(folder)
    code = noise_post.main(["--dut", "xdut", "--dir", str(folder), "--netlist", str(folder / "preamp.spice"),
                            "--chopped", *chopped])
    printed = capsys.readouterr()
    assert code == 1 and printed.out == ""
    assert len(printed.err.strip().splitlines()) == 1 and reason in printed.err


FLAT_CHOPPED = ["n.xdut.x0.nsg13_hv_nmos", "n.xdut.x2.nr1", "r.xdut.rw4", "n.xdut.x5.nsg13_hv_nmos"]
FLAT_PLAIN = ["n.xdut.x1.nsg13_hv_pmos", "q.xdut.xq1a.qnpn13g2", "r.xdut.xq1a.rsub", "n.xdut.x3.nsg13_hv_nmos",
              "r.xdut.rw5"]
TREE_CHOPPED = ["n.xdut.xnr.xm3.nsg13_hv_nmos", "q.xdut.xnr.xq1.qnpn13g2", "r.xdut.xnr.xq1.rt", "n.xdut.xnr.xr1.nr1"]
TREE_PLAIN = ["q.xdut.xamp.xq1a.qnpn13g2", "n.xdut.xamp.xmt.nsg13_hv_nmos", "n.xdut.xfb.xrp1.nr1"]


@pytest.mark.parametrize("netlist, chopped, plain", [
    ("flat.spice", FLAT_CHOPPED, FLAT_PLAIN),
    ("hierarchical.spice", TREE_CHOPPED, TREE_PLAIN),
])
def test_chopped_devices_are_found(netlist, chopped, plain):
    cells = noise_post.read_netlist(cases.FOLDER / netlist)
    top = noise_post.top_cell(cells)

    def instance(generator):
        return noise_post.chopped_by(noise_post.locate(generator, cells, top, "xdut"), ["xnr"], "xdut")

    assert [instance(generator) for generator in chopped] == ["xnr"] * len(chopped)
    assert [instance(generator) for generator in plain] == [None] * len(plain)


AUX_NETS = ["xaux.gp", "xaux.gn", "xaux.t", "xaux.da", "xaux.db", "xaux.fp", "xaux.fn"]
AUX_FLAT_CHOPPED = ["n.xdut.x1.nsg13_hv_pmos", "n.xdut.x2.nsg13_hv_pmos", "n.xdut.x5.nsg13_hv_nmos",
                    "n.xdut.x6.nr1", "r.xdut.rw7"]
AUX_FLAT_PLAIN = ["n.xdut.x0.nsg13_hv_nmos", "n.xdut.x3.nsg13_hv_pmos", "n.xdut.x4.nsg13_hv_pmos", "r.xdut.rw8"]
AUX_TREE_CHOPPED = ["n.xdut.xaux.xmt.nsg13_hv_pmos", "n.xdut.xaux.xm1a.nsg13_hv_pmos",
                    "n.xdut.xaux.xm1b.nsg13_hv_pmos", "n.xdut.xaux.xm3a.nsg13_hv_nmos",
                    "n.xdut.xaux.xm7a.nsg13_hv_pmos", "n.xdut.xaux.xrla1.nr1"]
AUX_TREE_PLAIN = ["n.xdut.xm1.nsg13_hv_nmos", "n.xdut.xaux.xmti.nsg13_hv_pmos", "n.xdut.xaux.xmia.nsg13_hv_pmos",
                  "n.xdut.xaux.xmma.nsg13_hv_nmos", "n.xdut.xaux.xmod1.xm1.nsg13_hv_nmos",
                  "n.xdut.xaux.xmod2.xm1.nsg13_hv_nmos"]


@pytest.mark.parametrize("netlist, chopped, plain", [
    ("aux_flat.spice", AUX_FLAT_CHOPPED, AUX_FLAT_PLAIN),
    ("aux_hierarchical.spice", AUX_TREE_CHOPPED, AUX_TREE_PLAIN),
])
def test_devices_on_chopped_nets_are_found(netlist, chopped, plain):
    """The transconductance stage's nets chop its devices, the integrator's (di, in, ti) do not. ti is
    no piece of t, and Mod2's switches count only in the flat netlist, where they sit on xaux_fp."""
    cells = noise_post.read_netlist(cases.FOLDER / netlist)
    top = noise_post.top_cell(cells)
    nets = noise_post.chopped_nets(AUX_NETS)

    def found(generator):
        return bool(noise_post.choppers(noise_post.locate(generator, cells, top, "xdut"), [], "xdut", nets))

    assert [found(generator) for generator in chopped] == [True] * len(chopped)
    assert [found(generator) for generator in plain] == [False] * len(plain)


AUX_DEVICES = {
    "aux_flat.spice": ("n.xdut.x1.nsg13_hv_pmos", "n.xdut.x3.nsg13_hv_pmos"),
    "aux_hierarchical.spice": ("n.xdut.xaux.xm1a.nsg13_hv_pmos", "n.xdut.xaux.xmia.nsg13_hv_pmos"),
}


def aux_folder(tmp_path, netlist):
    pair, integrator = AUX_DEVICES[netlist]
    devices = [cases.device(pair, ("flicker", cases.flicker(5.0)), ("idid", cases.white(2.0))),
               cases.device(integrator, ("flicker", cases.flicker(2.0)), ("idid", cases.white(3.0)))]
    folder = cases.case_folder(tmp_path, devices, devices)
    shutil.copy(cases.FOLDER / netlist, folder / "preamp.spice")
    return folder


@pytest.mark.parametrize("netlist", AUX_DEVICES)
def test_chopped_nets_hand_case(tmp_path, capsys, netlist):
    """aux_amp's pair device M1A has 5 nV of 1/f flicker and 2 nV white at 1 kHz, the integrator's MIA
    (on di, in and ti) 2 nV of flicker and 3 nV white. Extracted, M1A reaches da only through the piece
    xaux_da__2. Chopped by xaux.da, M1A keeps 25 (1/120) K(1) = 0.177616 nV^2 of its flicker, so
    vn_1k = sqrt(4 + 9 + 4 + 0.177616) = 4.14459 nV against sqrt(42) = 6.48074 nV unmoved. Moving MIA's
    flicker as well would give 3.63401 nV."""
    found = post(capsys, aux_folder(tmp_path, netlist), nets=["XAUX.DA"])
    assert found["vn_1k"] == pytest.approx([4.14459] * 2, rel=1e-5)
    assert found["static_vn_1k"] == pytest.approx([6.48074] * 2, rel=1e-5)


@pytest.mark.parametrize("nets, reason", [
    (["xaux.da", "xaux.db"], "no device with noise is on the chopped net xaux.db"),
    (["xaux.da", "xaux.d"], "no device with noise is on the chopped net xaux.d"),
    (["xaux.da", "xmain.da"], "no device with noise is on the chopped net xmain.da"),
    (["xaux_da"], "'xaux_da' is not a net INSTANCE.NET"),
    (["xaux.xmod2.a"], "'xaux.xmod2.a' is not a net INSTANCE.NET"),
    (["xaux."], "'xaux.' is not a net INSTANCE.NET"),
    ([".da"], "'.da' is not a net INSTANCE.NET"),
    (["xaux/da"], "'xaux/da' is not a net INSTANCE.NET"),
])
@pytest.mark.parametrize("netlist", AUX_DEVICES)
def test_broken_chopped_nets_fail(tmp_path, capsys, netlist, nets, reason):
    """On the hand case's raw files. xaux.db holds M1B, of which they hold no noise, xaux.d is no piece
    of xaux.da, and xmain is no instance of the netlist."""
    folder = aux_folder(tmp_path, netlist)
    code = noise_post.main(["--dut", "xdut", "--dir", str(folder), "--netlist", str(folder / "preamp.spice"),
                            "--chopped-nets", *nets])
    printed = capsys.readouterr()
    assert code == 1 and printed.out == ""
    assert len(printed.err.strip().splitlines()) == 1 and reason in printed.err


@pytest.mark.parametrize("netlist, generator, reason", [
    ("flat.spice", "q.xdut.q7", "cannot classify xdut.q7"),
    ("hierarchical.spice", "n.xdut.xamp.xm99.nsg13_hv_nmos", "xdut.xamp.xm99 (generator"),
    ("hierarchical.spice", "rl", "not inside xdut"),
])
def test_unknown_devices_fail(netlist, generator, reason):
    cells = noise_post.read_netlist(cases.FOLDER / netlist)
    with pytest.raises(noise_post.PostError, match=re.escape(reason)):
        noise_post.chopped_by(noise_post.locate(generator, cells, "preamp", "xdut"), ["xnr"], "xdut")


@pytest.mark.parametrize("text, reason", [
    (".subckt preamp a b\nxm1 a b a a sg13_hv_nmos\n", "has no .ends"),
    (".lib models.lib mos_tt\n", ".lib is not followed"),
    ("xm1 a b a a sg13_hv_nmos\n", "outside every .subckt"),
    ("+ w=1u\n.subckt preamp a\n.ends\n", "continuation line"),
    (".subckt preamp a\nr1 a {b\n.ends\n", "unbalanced"),
])
def test_unreadable_netlists_fail(tmp_path, text, reason):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(noise_post.PostError, match=reason):
        noise_post.read_netlist(tmp_path / "cells.spice")


@pytest.mark.parametrize("load", [
    "100p",
    pytest.param("10n", marks=pytest.mark.xfail(strict=True, reason=(
        "ngspice refers each interval of inoise_total to the gain at its upper end, which reads 3% high "
        "with the output pole at 700 Hz; the script refers every frequency to its own gain"))),
])
def test_small_ngspice_run(tmp_path, capsys, load):
    """An npn pair whose nmos tail is split in two, one half in xnr, loaded with CL. Unmoved, the band
    total must agree with ngspice's own inoise_total within 1%. Moved, xnr.xm1's channel flicker (PSP,
    1/f) keeps (1/120) K(1) = 0.0071046 of its power at 1 kHz."""
    shutil.copy(cases.REAL / "cells.spice", tmp_path)
    deck = (cases.REAL / "bench.sp").read_text().replace("CL out ref 100p", f"CL out ref {load}")
    printed = spice.run(deck, tmp_path, {"process": "tt", "temp": 27, "vdd": 3.3})
    netlist = tmp_path / "cells.spice"
    plain = post(capsys, tmp_path, netlist=netlist)
    chopped = post(capsys, tmp_path, "xnr", netlist=netlist)

    assert plain["moved_vn_rms_uv"] == pytest.approx([printed["band_uv"]] * 2, rel=0.01)
    assert chopped["static_vn_rms_uv"] == pytest.approx([printed["band_uv"]] * 2, rel=0.01)
    assert chopped["vn_1k"][0] < 0.95 * plain["vn_1k"][0]
    kept = (chopped["chopped_flicker_added_1k"][0] / chopped["chopped_flicker_removed_1k"][0]) ** 2
    assert kept == pytest.approx(0.0071046, rel=1e-3)
