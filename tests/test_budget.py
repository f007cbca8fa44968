import math
import subprocess
import sys
from pathlib import Path

import pytest

from skyspiral import budget, loop, sizer, spec
from skyspiral.chain import design_point
from skyspiral.budget import BudgetError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def typical():
    row = spec.corners()["tt"]
    return budget.corner_budget(budget.NETLIST, row, -0.2)


def test_gm6_puts_the_loop_at_the_target(typical):
    assert typical.centred.sigma == pytest.approx(-0.2, abs=1e-4)
    # G6 adds growth, so the bare loop grows less
    assert typical.bare.sigma > typical.centred.sigma
    assert 0 < typical.gm6 < typical.gm


def test_gm6_by_hand_without_phase(typical):
    # second calculation: with real admittances and equal capacitors, sigma_eff = (gm6 + 2 go) / (2 g)
    # less the bare loop's own growth; the AC loop's gm6 lies within a quarter of it
    g = typical.gm
    hand = 2 * g * (typical.bare.sigma - typical.centred.sigma)
    assert typical.gm6 == pytest.approx(hand, rel=0.25)


def test_other_corners_follow_g1(typical):
    row = spec.corners()["ss_hot"]
    other = budget.corner_budget(budget.NETLIST, row, -0.2, reference=typical)
    assert other.gm6 / other.gm == pytest.approx(typical.gm6 / typical.gm, rel=1e-9)


def test_no_typical_corner_fails():
    with pytest.raises(BudgetError, match="no corner tt"):
        budget.run(config=CASES / "spec" / "corners_cold_first.toml", target=-0.2)


def test_target_outside_the_loop_fails(typical):
    # a target the bare loop already passes cannot be reached by adding G6
    with pytest.raises(loop.LoopError, match="already at or below"):
        budget.corner_budget(budget.NETLIST, spec.corners()["tt"], typical.bare.sigma / 2)


def test_centring_scale_in_both_directions(monkeypatch):
    # a loop whose sigma_eff falls with the scale: the scale found puts the mean of the ends at the target
    class Held:
        def at(self, frequency):
            return None

    class Run:
        lin = Held()
        g6 = {0: Held(), 8: Held(), 15: Held()}

    def fake(run, scale, cx, frequency):
        class Spiral:
            def __init__(self, sigma):
                self.sigma = sigma
        return {0: Spiral(-0.1 * scale), 8: Spiral(-0.15 * scale), 15: Spiral(-0.2 * scale)}

    monkeypatch.setattr(budget, "g6_spirals", fake)
    monkeypatch.setattr(budget, "scaled", lambda admittances, scale: admittances)
    monkeypatch.setattr(loop, "drawn", lambda *arguments: (1e-12, 1e-12))
    for target, expected in ((-0.15, 1.0), (-0.24, 1.6), (-0.09, 0.6)):
        scale, _ = budget.centring_scale(Run, target, 2e-12, 1.9e6, 8)
        assert scale == pytest.approx(expected, rel=1e-6)
    with pytest.raises(BudgetError, match="no scale of ota_g6"):
        budget.centring_scale(Run, -0.9, 2e-12, 1.9e6, 8)


def test_share_scales_the_sized_middle():
    table = budget.read_table(budget.ROOT / budget.SIZES, "ota_g6_target")
    gm1 = budget.read_table(budget.ROOT / budget.SIZES, "ota_lin_target")["gm_us"]
    assert budget.g6_share(1.1) == pytest.approx(1.1 * table["gm_middle_us"] / gm1)


def test_command_fails_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "skyspiral.budget", "--netlist", str(tmp_path / "none.spice"),
                             "-o", str(tmp_path / "b.rst"), "--toml", str(tmp_path / "b.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "b.rst").exists()

def test_supply_by_hand_at_tt():
    cell = sizer.size_ota_lin(sizer.choices(), design_point(ROOT / sizer.CHOICES))
    point = design_point(ROOT / sizer.CHOICES)
    predictions = sizer.predict(cell, spec.read()["corner"])
    branches = {branch.name: branch for branch in budget.supply(cell, predictions, point, budget.g6_currents())}
    g = 2 * math.pi * point.f0 * point.capacitance
    assert branches["G1 and G2"].currents["tt"] == pytest.approx(4 * 0.15 * g)
    # F1 + F2 = (1 + 1.35) g U, eq. (10.5.36)
    assert branches["F1 and F2 steps"].currents["tt"] == pytest.approx(2.35 * g * point.unit)
    # a v_over_r branch falls where rppd is high, a constant_gm branch rises where the tails do
    shift = branches["shift currents"].currents
    assert (shift["ss_hot"] < shift["tt"]) == (predictions[1].resistance > predictions[0].resistance)
    assert branches["bias core and start-up"].currents["ss_hot"] > branches["bias core and start-up"].currents["tt"]
    # ota_g6 at code 8: 14 units of the tail and one in its VBN diode
    unit = 1e-6 * budget.read_table(budget.ROOT / budget.SIZES, "ota_g6")["unit_current_ua"]
    assert branches["G6 at code 8 with its VBN diode"].currents["tt"] == pytest.approx(15 * unit, rel=1e-4)

