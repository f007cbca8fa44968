import os
from pathlib import Path

import pytest

from conftest import ROOT
from skyspiral import hystbench
from skyspiral.session import FAILURES, Session, SessionError, prepare

FIXTURES = ROOT / "tests" / "fixtures" / "signoff"
RC = "* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1n\n.end\n"
# the G4 device on IN and its drain current
PROBES = ("@n.xdut.xg4aa.nsg13_lv_nmos[vth]", "@n.xdut.xg4aa.nsg13_lv_nmos[ids]")


def deck(tmp_path, text, name="deck.sp"):
    prepare(tmp_path)
    (tmp_path / name).write_text(text)
    return name


def test_a_block_returns_its_output_and_values(tmp_path):
    with Session(deck(tmp_path, RC), tmp_path) as session:
        assert "v(a) = 1" in session.send("op", "print v(a)")
        assert session.values("v(a)", "v(b)") == {"v(a)": 1.0, "v(b)": 1.0}
    assert "print v(a)" in (tmp_path / "session.log").read_text()


@pytest.mark.parametrize("commands, says", [
    (("print v(nokit)",), "not available"),
    (("nokit_command",), "no such command"),
    (("tran 1n -1u",), "TSTOP is invalid"),
])
def test_a_failing_command_raises(tmp_path, commands, says):
    with Session(deck(tmp_path, RC), tmp_path) as session:
        with pytest.raises(SessionError, match=says):
            session.send(*commands)


# lines as ngspice 45 prints them
@pytest.mark.parametrize("line, fails", [
    ('doAnalyses: TRAN:  Timestep too small; time = 5e-18, timestep = 1.25e-28: trouble with node "vbn"', True),
    ("tran simulation(s) aborted", True),
    ("Error: measure  f2  find(AT) : out of interval", True),
    ("Warning from checkvalid: vector zz is not available or has zero length.", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("Reducing trtol to 1 for xspice 'A' devices", False),
    ("i(vf2) = -3.27819e-06", False),
])
def test_failure_lines(line, fails):
    assert bool(FAILURES.search(line)) == fails


def test_a_vector_where_a_value_is_asked_for_raises(tmp_path):
    with Session(deck(tmp_path, RC), tmp_path) as session:
        session.send("tran 1n 10n")
        with pytest.raises(SessionError, match="no value for v"):
            session.values("v(b)")


def test_a_deck_that_does_not_load_raises(tmp_path):
    with pytest.raises(SessionError, match="nokit_cell"):
        Session(deck(tmp_path, "* bad\nv1 a 0 1\nxbad a b nokit_cell\n.end\n"), tmp_path)


def test_a_command_that_hangs_is_cut_off(tmp_path):
    with Session(deck(tmp_path, RC), tmp_path, timeout_s=1) as session:
        with pytest.raises(SessionError, match="did not answer"):
            session.send("shell sleep 5")


def test_an_ngspice_that_ends_raises(tmp_path):
    with Session(deck(tmp_path, RC), tmp_path) as session:
        with pytest.raises(SessionError, match="ended"):
            session.send("quit")
        with pytest.raises(SessionError, match="ended"):
            session.send("op")


def header(tmp_path, name, seed=None):
    """A header that signoff wrote, with its kit path made this machine's and, if given, another seed."""
    text = (FIXTURES / name).read_text().replace("/opt/pdk", os.environ["PDK_ROOT"])
    if seed is not None:
        text = text.replace(".option seed=1", f".option seed={seed}")
    path = tmp_path / f"seed_{seed}_{name}"
    path.write_text(text)
    return path


def probe(tmp_path, header_path, codes):
    """The G4 device's threshold and current at the start of each code, IN below X_L, in one session."""
    folder = tmp_path / header_path.stem
    text = hystbench.deck_text(header_path, ROOT / "cells" / "hyst.spice", ROOT / hystbench.INCLUDE,
                               hystbench.tail_current_ua("tt"), hystbench.LIN_NETLIST)
    found = []
    with Session(deck(folder, text, hystbench.DECK), folder) as session:
        run = hystbench.Run(session, folder, hystbench.settings())
        for code in codes:
            run.set_code(code)
            session.send("alter @vin[pwl] = [ 0 -0.1 1 -0.1 ]", "op")
            found.append(session.values(*PROBES))
    return found


# design review R13: the calibration and the measurement of one sample see one mismatch draw
def test_the_mismatch_draw_holds_across_alterparam_and_reset(tmp_path):
    calibration, _, measurement = probe(tmp_path, header(tmp_path, "header_tt_sample_1.spice"), (8, 12, 8))
    assert measurement == calibration

    # the draw is a mismatch one: it leaves the nominal device, and another seed draws another
    nominal, = probe(tmp_path, header(tmp_path, "header_tt.spice"), (8,))
    other, = probe(tmp_path, header(tmp_path, "header_tt_sample_1.spice", seed=2), (8,))
    assert abs(calibration[PROBES[0]] - nominal[PROBES[0]]) > 1e-5
    assert abs(other[PROBES[0]] - calibration[PROBES[0]]) > 1e-5
