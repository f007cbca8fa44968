import subprocess

import pytest

from conftest import ROOT, plant
from conftest import tree_copy as copy_parts

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def tree_copy(destination):
    return copy_parts(destination, ("layout", "design", "cells", "signoff", "skyspiral", "benches"),
                      ("Makefile",))


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_patch_is_marked_and_applies(patch, tmp_path):
    assert patch.read_text().startswith("deliberate test bug")
    tree = tree_copy(tmp_path)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tree,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_faults_are_listed_in_the_configuration():
    configuration = (ROOT / "signoff" / "chaos_core.toml").read_text()
    for patch in FAULTS:
        assert f'patch = "tests/faults/{patch.name}"' in configuration


# signoff's own fault check does not register this one (see signoff/pending), so the
# planted copy is run through signoff's drc here
def test_ring_contact_spacing_fails_drc(tmp_path):
    tree = tree_copy(tmp_path)
    plant(ROOT / "tests" / "faults" / "ring_contact_spacing.patch", tree)
    subprocess.run(["make", "-s", "layout"], cwd=tree, check=True, capture_output=True)
    result = subprocess.run(["signoff", "run", "signoff/chaos_core.toml", "--only", "drc"],
                            cwd=tree, capture_output=True, text=True, timeout=600)
    assert "fail ota_lin/Cnt.b" in result.stdout, result.stdout
    assert "pass ota_lin: no violation" not in result.stdout
