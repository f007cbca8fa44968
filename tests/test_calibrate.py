import os
import subprocess
import sys

import pytest

from conftest import ROOT, plant, tree_copy
from skyspiral import calibrate
from skyspiral.calibrate import TrimError

CASES = ROOT / "tests" / "cases" / "calibrate"
TARGET = 0.3


def widths(table):
    """A measure that reads a width from table by code and records the codes asked for."""
    asked = []

    def measure(code):
        asked.append(code)
        return table(code)
    return measure, asked


def falling(code):
    """Width against code as the G4 trim gives it: more code, more gm4, narrower."""
    return 0.36 - 0.008 * code


def test_the_trials_run_msb_first():
    measure, asked = widths(falling)
    search = calibrate.successive_approximation(measure, TARGET)
    # 0.36 - 0.008 c > 0.3 up to c = 7
    assert search.code == 7
    assert asked == [8, 4, 6, 7]
    assert [code for code, _ in search.trials] == asked


def test_a_width_just_above_the_target_at_every_trial_gives_code_15():
    measure, asked = widths(lambda code: TARGET + 1e-9)
    assert calibrate.successive_approximation(measure, TARGET).code == 15
    assert asked == [8, 12, 14, 15]


def test_a_width_just_below_the_target_at_every_trial_gives_code_0():
    measure, asked = widths(lambda code: TARGET - 1e-9)
    assert calibrate.successive_approximation(measure, TARGET).code == 0
    assert asked == [8, 4, 2, 1]


def test_a_width_on_the_target_drops_the_bit():
    measure, _ = widths(lambda code: TARGET)
    assert calibrate.successive_approximation(measure, TARGET).code == 0


@pytest.mark.parametrize("table, code", [
    (lambda trial: falling(trial) + 0.12, 15),
    (lambda trial: falling(trial) - 0.06, 0),
    # code 15 lands just above the target, and code 1 just below it
    (lambda trial: 0.36 - 0.004 * trial + 1e-6, 15),
    (lambda trial: 0.308 - 0.008 * trial - 1e-6, 0),
])
def test_searches_that_end_on_each_end_code(table, code):
    measure, _ = widths(table)
    assert calibrate.successive_approximation(measure, TARGET).code == code


def test_a_mid_range_search():
    # 0.36 - 0.006 c > 0.3 up to c = 9
    measure, asked = widths(lambda code: 0.36 - 0.006 * code)
    assert calibrate.successive_approximation(measure, TARGET).code == 9
    assert asked == [8, 12, 10, 9]


def test_the_target_is_the_centre_of_the_locked_width_row():
    assert calibrate.g4_target() == pytest.approx(0.3)


@pytest.mark.parametrize("config, says", [
    ("no_width_row.toml", "0 .* rows named hyst_width"),
    ("width_row_without_max.toml", "no key max"),
    ("width_row_reversed.toml", "not below max"),
])
def test_a_width_row_that_gives_no_target_fails(config, says):
    with pytest.raises(TrimError, match=says):
        calibrate.g4_target(CASES / config, ROOT)


@pytest.mark.parametrize("code, text", [(8, "g4trim = 1000\n"), (1, "g4trim = 0001\n"), (0, "g4trim = 0000\n"),
                                        (15, "g4trim = 1111\n"), (6, "g4trim = 0110\n")])
def test_the_trim_file_holds_the_register_msb_first(tmp_path, code, text):
    path = tmp_path / calibrate.G4_FILE
    calibrate.write_trim(path, code)
    assert path.read_text() == text
    assert calibrate.read_trim(path) == code


@pytest.mark.parametrize("case", ["three_bits.txt", "five_bits.txt", "a_two.txt", "text.txt", "two_lines.txt",
                                  "empty.txt", "other_key.txt", "no_spaces.txt", "binary.txt"])
def test_a_garbled_trim_file_fails(case):
    with pytest.raises(TrimError):
        calibrate.read_trim(CASES / case)


def test_a_missing_trim_file_fails(tmp_path):
    with pytest.raises(TrimError, match="no trim file"):
        calibrate.read_trim(tmp_path / calibrate.G4_FILE)


@pytest.mark.parametrize("code", [16, -1, 8.0, "8"])
def test_a_code_that_no_register_holds_is_not_written(tmp_path, code):
    with pytest.raises(TrimError):
        calibrate.write_trim(tmp_path / calibrate.G4_FILE, code)
    assert not (tmp_path / calibrate.G4_FILE).exists()


def test_the_reversed_bits_fault_reverses_the_written_register_alone(tmp_path):
    tree = tree_copy(tmp_path / "tree", ("skyspiral", "signoff", "design", "benches"))
    plant(ROOT / "tests" / "faults" / "trim_bits_reversed.patch", tree)
    script = ("from skyspiral import calibrate; calibrate.write_trim('g4trim.txt', 8); "
              "print(open('g4trim.txt').read().strip(), calibrate.read_trim('g4trim.txt'), "
              "calibrate.successive_approximation(lambda code: 0.36 - 0.008 * code, 0.3).code)")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(tree)),
                            capture_output=True, text=True, check=True)
    # the search still finds 7, and the register written at 8 reads back as 1
    assert result.stdout.split() == ["g4trim", "=", "0001", "1", "7"]
