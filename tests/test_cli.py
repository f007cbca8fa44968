import math
from pathlib import Path

import pytest

from skyspiral import cli, proof
from skyspiral.chain import design_point

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def test_size_prints_targets_verdicts_and_the_document(tmp_path, capsys):
    plot = tmp_path / "map.png"
    assert cli.main(["size", "--plot", str(plot)]) == 0
    out = capsys.readouterr().out
    for words in ("X_sep (10.3.23)             0.208939  0.208939        yes",
                  "continuous: yes",
                  "0.0398  0.1435  0.5175  0.03941  yes",
                  "chaotic (continuous, Li and Yorke, exponent above 0): yes",
                  "-8.45 uS                       -8.33 uA/V"):
        assert words in out

    # the sized figures follow the design point of design/sizes.toml, eq. (10.5.36)
    point = design_point(ROOT / "design" / "sizes.toml")
    g = 2 * math.pi * point.f0 * point.capacitance
    for label, value, unit in (("F1 step, into V2", 1.35 * g * point.unit, 1e-6),
                               ("gm6", -0.4 * g, 1e-6),
                               ("shift current into Cx2", 2 * 0.2 * 0.2 * g * point.unit, 1e-6)):
        line = next(line for line in out.splitlines() if line.strip().startswith(label + " "))
        printed = line.split()[len(label.split())]
        # to the last digit printed
        digits = len(printed.split(".")[1]) if "." in printed else 0
        assert float(printed) == pytest.approx(value / unit, abs=0.51 * 10 ** -digits)
    assert plot.stat().st_size > 10_000


@pytest.mark.parametrize("case", ["systems/sigma_flipped.toml", "systems/garbled.toml", "systems/missing.toml"])
def test_size_with_a_bad_system_writes_nothing(case, tmp_path, capsys):
    plot = tmp_path / "map.png"
    assert cli.main(["size", "--system", str(CASES / case), "--plot", str(plot)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and Path(case).name in captured.err
    assert not plot.exists()


def test_size_with_a_bad_design_point_writes_nothing(tmp_path, capsys):
    plot = tmp_path / "map.png"
    assert cli.main(["size", "--sizes", str(CASES / "sizes" / "no_shift.toml"), "--plot", str(plot)]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "lacks shift" in captured.err
    assert not plot.exists()


def test_size_fails_when_a_step_fails(tmp_path, capsys, monkeypatch, paper_proof):
    broken = proof.Proof(**{**vars(paper_proof), "failures": ["li_yorke: no a up to 1.5"]})
    monkeypatch.setattr(proof, "prove", lambda system, progress=None: broken)
    assert cli.main(["size", "--plot", str(tmp_path / "map.png")]) == 1
    out = capsys.readouterr().out
    assert "exponent above 0): no" in out and "failed step li_yorke: no a up to 1.5" in out
