import subprocess

import pytest

from skyspiral import ngspice
from skyspiral.ngspice import NgspiceError


def completed(code, stdout="", stderr=""):
    return subprocess.CompletedProcess([], code, stdout=stdout, stderr=stderr)


def test_a_clean_run_returns_its_output(tmp_path):
    output = ngspice.run("* sum\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n", tmp_path)
    assert "v(a) = 1" in output
    assert (tmp_path / "run.sp").is_file()


def test_a_real_error_fails_in_one_line(tmp_path):
    with pytest.raises(NgspiceError, match="unknown subckt") as raised:
        ngspice.run("* bad\nv1 a 0 1\nxbad a b nokit_cell\n.control\nop\n.endc\n.end\n", tmp_path, "bad.sp")
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("result, says", [
    (completed(0, stdout="Error: no such vector x\n"), "Error: no such vector x"),
    (completed(0, stderr="error: cannot open file\n"), "error: cannot open file"),
    (completed(1), "exit status 1"),
])
def test_a_printed_error_or_an_exit_status_fails(monkeypatch, tmp_path, result, says):
    monkeypatch.setattr(ngspice.subprocess, "run", lambda *args, **kwargs: result)
    with pytest.raises(NgspiceError, match=says):
        ngspice.run("* deck\n.end\n", tmp_path)


def test_a_run_that_does_not_finish_fails(monkeypatch, tmp_path):
    def hang(*args, **kwargs):
        raise subprocess.TimeoutExpired("ngspice", kwargs["timeout"])
    monkeypatch.setattr(ngspice.subprocess, "run", hang)
    with pytest.raises(NgspiceError, match="did not finish"):
        ngspice.run("* deck\n.end\n", tmp_path)
