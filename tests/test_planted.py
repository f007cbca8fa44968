import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, plant, tree_copy

PLANTED = ROOT / "tests" / "cases" / "planted"

# each deliberate bug and the tests that must fail on it
MUST_FAIL = {
    "lyapunov_log10": ["tests/test_lyapunov.py::test_logistic_map_gives_ln2"],
    "chain_sigma_sign": ["tests/test_chain.py::test_design_point_hand_calculation",
                         "tests/test_chain.py::test_document_ratios_from_its_own_numbers"],
    "chain_a2_sign": ["tests/test_chain.py::test_design_point_hand_calculation",
                      "tests/test_chain.py::test_document_ratios_from_its_own_numbers"],
    "returnmap_no_switch_down": ["tests/test_returnmap.py::test_xl_offsets_give_the_same_map"],
}


def test_every_patch_is_listed():
    assert sorted(path.stem for path in PLANTED.glob("*.patch")) == sorted(MUST_FAIL)


@pytest.mark.parametrize("name", sorted(MUST_FAIL))
def test_planted_bug_is_caught(name, tmp_path):
    patch = PLANTED / f"{name}.patch"
    assert patch.read_text().startswith("deliberate test bug")
    tree = tree_copy(tmp_path, ("skyspiral", "tests", "design"), ("pyproject.toml",))
    plant(patch, tree)
    environment = dict(os.environ, PYTHONPATH=str(tree))

    # the copy's package, not the installed one, must be the one under test
    where = subprocess.run([sys.executable, "-c", "import skyspiral; print(skyspiral.__file__)"],
                           cwd=tree, env=environment, capture_output=True, text=True, check=True)
    assert Path(where.stdout.strip()).is_relative_to(tree)

    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider",
                             *MUST_FAIL[name]], cwd=tree, env=environment, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    for node in MUST_FAIL[name]:
        assert f"FAILED {node}" in result.stdout, result.stdout
