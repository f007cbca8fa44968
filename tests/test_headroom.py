import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from skyspiral import headroom

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "ota_lin.spice"
HOT = ("tt, 1.08 V, 125 C", "tt", "res_typ", 1.08, 125)


@pytest.fixture
def folder(tmp_path):
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    return tmp_path


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        headroom.main(["--netlist", str(tmp_path / "none.spice")])


def test_garbled_ngspice_output_fails(monkeypatch, folder):
    monkeypatch.setattr(headroom, "run_ngspice", lambda text, where: "node s1 0.3\ndev XM1A 0.2\n")
    with pytest.raises(headroom.HeadroomError):
        headroom.operating_point(NETLIST, HOT, 0.49, folder)


def test_device_voltages_agree_with_nodes(folder):
    nodes, devices = headroom.operating_point(NETLIST, HOT, headroom.VR - headroom.SPAN, folder)
    assert devices["XM1A"][0] == pytest.approx(nodes["d1"] - nodes["s1"], abs=1e-3)
    assert devices["XT1A"][0] == pytest.approx(nodes["s1"], abs=1e-3)
    assert devices["XM3A"][0] == pytest.approx(1.08 - nodes["d1"], abs=1e-3)
    assert devices["XM4A"][0] == pytest.approx(1.08 - headroom.VR, abs=1e-3)


def test_output_conductance_agrees_with_ac(folder):
    conductance = headroom.output_conductance(NETLIST, HOT, headroom.VR - 0.1, folder)

    # second simulation: small-signal admittance at 1 kHz
    analysis = ("alter vout dc=0.5\nalter vout ac=1\nac lin 1 1k 1k\n"
                "let admittance = real(i(vout))\nwrdata ac.txt admittance")
    headroom.run_ngspice(headroom.deck(NETLIST, "tt", "res_typ", 1.08, 125, analysis), folder)
    admittance = -np.loadtxt(folder / "ac.txt")[1]

    assert conductance > 0
    assert conductance == pytest.approx(admittance, rel=0.03)
