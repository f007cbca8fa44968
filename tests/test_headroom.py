import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import tree_copy
from skyspiral import headroom
from skyspiral.sizes import load
from skyspiral.bench import sweep, window
from skyspiral.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "ota_lin.spice"
DOCUMENT = ROOT / "doc" / "ota_lin_headroom.rst"
HOT = ("tt, 1.08 V, 125 C", "tt", "res_typ", 1.08, 125)


@pytest.fixture
def folder(tmp_path):
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    return tmp_path


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(text, where):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(headroom, "run_ngspice", refuse)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        headroom.main(["--netlist", str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.rst")])


# the kit, checked before any run

def test_without_pdk_root_the_output_stays(tmp_path, monkeypatch, no_ngspice):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    output = tmp_path / "ota_lin_headroom.rst"
    output.write_text("earlier tables\n")
    with pytest.raises(SystemExit) as raised:
        headroom.main(["--netlist", str(NETLIST), "-o", str(output)])
    assert "PDK_ROOT" in str(raised.value.code)
    assert output.read_text() == "earlier tables\n"
    assert [path.name for path in tmp_path.iterdir()] == [output.name]


def test_without_spiceinit_nothing_runs(tmp_path, monkeypatch, no_ngspice):
    (tmp_path / "nokit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    output = tmp_path / "ota_lin_headroom.rst"
    with pytest.raises(SystemExit, match=r"\.spiceinit: no such file"):
        headroom.main(["--netlist", str(NETLIST), "-o", str(output)])
    assert not output.exists()


def test_make_headroom_without_pdk_root_keeps_the_document(tmp_path):
    tree = tree_copy(tmp_path, ("skyspiral", "benches", "cells", "design", "signoff"), ("Makefile",))
    (tree / "doc").mkdir()
    shutil.copy(DOCUMENT, tree / "doc")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    environment["PYTHONPATH"] = str(tree)
    result = subprocess.run(["make", "-s", "headroom", f"PYTHON={sys.executable}"], cwd=tree,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert (tree / "doc" / DOCUMENT.name).read_text() == DOCUMENT.read_text()
    assert [path.name for path in (tree / "doc").iterdir()] == [DOCUMENT.name]


# ngspice output

def test_garbled_ngspice_output_fails(monkeypatch, folder):
    monkeypatch.setattr(headroom, "run_ngspice", lambda text, where: "node s1 0.3\ndev XM1A 0.2\n")
    with pytest.raises(headroom.HeadroomError):
        headroom.operating_point(NETLIST, HOT, -0.11, 0.0, folder)


def test_output_without_vr_fails(monkeypatch, folder):
    devices = "".join(f"dev {name} 0.3 0.15\n" for name, _, _ in headroom.DEVICES)
    monkeypatch.setattr(headroom, "run_ngspice",
                        lambda text, where: "node s1 0.3\nnode s2 0.3\nnode d1 0.7\nnode s3 0.5\n" + devices)
    with pytest.raises(headroom.HeadroomError, match="4 nodes"):
        headroom.operating_point(NETLIST, HOT, -0.11, 0.0, folder)


def sweep_text(vd, iout, header=" v-sweep vd iout\n"):
    rows = "".join(f" {v:.10e} {v:.10e} {i:.10e}\n" for v, i in zip(vd, iout))
    return header + rows


def garbled_sweeps():
    settings = sweep()
    vd = np.round(np.arange(-settings.span, settings.span + settings.step / 2, settings.step), 9)
    iout = 24e-6 * vd
    good = sweep_text(vd, iout)
    lines = good.splitlines(keepends=True)
    return {
        "stopped early": (sweep_text(vd[vd <= 0.1], iout[vd <= 0.1]), "runs from"),
        "gap around zero": (sweep_text(vd[abs(vd) >= 0.1], iout[abs(vd) >= 0.1]), "a step of"),
        "cut mid-line": ("".join(lines[:300]) + lines[300][:20], "not terminated"),
        "ngspice message": ("".join(lines[:200]) + "Error: no such vector iout\n" + "".join(lines[201:]),
                            "columns"),
        "other vectors": (good.replace(" v-sweep vd iout", " v-sweep vd idd", 1), "header"),
        "empty": ("", "empty"),
    }


@pytest.mark.parametrize("case", sorted(garbled_sweeps()))
def test_garbled_sweep_file_fails(case, monkeypatch, tmp_path):
    text, message = garbled_sweeps()[case]

    def fake_run(deck, where):
        (where / "sweep.txt").write_text(text)
        return ""

    monkeypatch.setattr(headroom, "run_ngspice", fake_run)
    with pytest.raises(MeasureError, match=message):
        headroom.gm_range(NETLIST, HOT, tmp_path)


def test_garbled_output_sweep_fails(monkeypatch, tmp_path):
    def fake_run(deck, where):
        (where / "output.txt").write_text(" v-sweep iout\n 5.0e-01 1.0e-09\n 5.1e-01 1.1e-09\n")
        return ""

    monkeypatch.setattr(headroom, "run_ngspice", fake_run)
    with pytest.raises(MeasureError, match="runs from"):
        headroom.output_conductance(NETLIST, HOT, -0.1, tmp_path)


# ngspice runs

def test_device_voltages_agree_with_nodes(folder):
    nodes, devices = headroom.operating_point(NETLIST, HOT, -window(), 0.0, folder)
    assert devices["XM1A"][0] == pytest.approx(nodes["d1"] - nodes["s1"], abs=1e-3)
    assert devices["XT1A"][0] == pytest.approx(nodes["s1"], abs=1e-3)
    assert devices["XM3A"][0] == pytest.approx(1.08 - nodes["d1"], abs=1e-3)
    assert devices["XM4A"][0] == pytest.approx(1.08 - nodes["vr"], abs=1e-3)
    assert devices["XM2A"][0] == pytest.approx(nodes["vr"] - nodes["s2"], abs=1e-3)


def test_offsets_are_taken_from_vr(folder):
    # OUT 100 mV below VR adds exactly 100 mV to the mirror output's VSD
    _, centre = headroom.operating_point(NETLIST, HOT, 0.0, 0.0, folder)
    nodes, low = headroom.operating_point(NETLIST, HOT, 0.0, -0.1, folder)
    assert 0.3 < nodes["vr"] < 0.9
    assert abs(low["XM4A"][0]) == pytest.approx(abs(centre["XM4A"][0]) + 0.1, abs=1e-6)


def test_output_conductance_agrees_with_ac(folder):
    vout = -0.1
    conductance = headroom.output_conductance(NETLIST, HOT, vout, folder)

    # second simulation: small-signal admittance at 1 kHz
    analysis = (f"alter vout dc={vout}\nalter vout ac=1\nac lin 1 1k 1k\n"
                "let admittance = real(i(vout))\nwrdata ac.txt admittance")
    headroom.run_ngspice(headroom.deck(NETLIST, "tt", "res_typ", 1.08, 125, analysis), folder)
    admittance = -np.loadtxt(folder / "ac.txt")[1]

    assert conductance > 0
    assert conductance == pytest.approx(admittance, rel=0.03)


def test_gm_range_on_the_sweep(folder):
    found = headroom.gm_range(NETLIST, HOT, folder)
    # within a quarter of the sizer's target, which it meets at tt, 27 C
    target = 1e-6 * load(ROOT, "ota_lin_target")["gm_us"]
    assert 0.75 * target < found.gm_centre < 1.25 * target
    assert found.range > window()
