from pathlib import Path

import pytest

from skyspiral import cli, proof

CASES = Path(__file__).parent / "cases"


def test_size_prints_targets_verdicts_and_the_document(tmp_path, capsys):
    plot = tmp_path / "map.png"
    assert cli.main(["size", "--plot", str(plot)]) == 0
    out = capsys.readouterr().out
    for words in ("X_sep (10.3.23)             0.208939  0.208939        yes",
                  "continuous: yes",
                  "0.0398  0.1435  0.5175  0.03941  yes",
                  "chaotic (continuous, Li and Yorke, exponent above 0): yes",
                  "F1 step, into V2                   5.157 uA",
                  "gm6                                -9.55 uS   -8.45 uS                       -8.33 uA/V",
                  "shift current into Cx2             0.306 uA"):
        assert words in out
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
