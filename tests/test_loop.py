import math

import numpy as np
import pytest

from skyspiral import admittance, loop
from skyspiral.admittance import Admittances
from skyspiral.loop import LoopError, NoSpiral

G = 18e-6
C = 1.5e-12
F0 = G / (2 * math.pi * C)


def constant(matrix):
    return lambda frequency: matrix


def solve(gm1, gm2, gm6, own1=0.0, own2=0.0, c1=C, c2=C):
    return loop.spiral(constant(loop.nodes(gm1, gm2, gm6, own1, own2)), c1, c2, F0)


# hand calculations

@pytest.mark.parametrize("gm1, gm2, gm6, c1, c2", [
    (G, -G, -0.4 * G, C, C),
    (1.2 * G, -0.9 * G, -0.3 * G, 1.3 * C, 0.8 * C),
    (0.8 * G, -1.1 * G, -0.5 * G, 0.9 * C, 1.4 * C),
])
def test_real_admittances_give_the_closed_forms(gm1, gm2, gm6, c1, c2):
    # (s C1)(s C2 + gm6) - gm1 gm2 = 0
    found = solve(gm1, gm2, gm6, c1=c1, c2=c2)
    assert found.omega0 == pytest.approx(math.sqrt(gm1 * -gm2 / (c1 * c2)), rel=1e-9)
    assert found.sigma == pytest.approx(gm6 / (2 * math.sqrt(gm1 * -gm2 * c2 / c1)), rel=1e-9)


def test_the_design_point_gives_sigma_of_the_system():
    found = solve(G, -G, 2 * -0.2 * G)
    assert found.sigma == pytest.approx(-0.2, rel=1e-9)
    assert found.f0 == pytest.approx(F0, rel=1e-9)
    assert found.frequency == pytest.approx(F0 * math.sqrt(1 - 0.2 ** 2), rel=1e-9)


@pytest.mark.parametrize("go", [0.02 * G, 0.05 * G])
def test_output_conductance_on_both_nodes_slows_the_growth_by_go_over_g(go):
    gm6 = -0.4 * G
    found = solve(G, -G, gm6, go, go)
    # (s C + go)(s C + gm6 + go) + G^2 = 0
    exact = (gm6 + 2 * go) / (2 * math.sqrt(G ** 2 + go * (gm6 + go)))
    assert found.sigma == pytest.approx(exact, rel=1e-9)
    assert found.sigma - -0.2 == pytest.approx(go / G, rel=0.05)


def test_conductance_on_either_node_moves_sigma_half_as_far():
    go = 0.04 * G
    first, second = solve(G, -G, -0.4 * G, go, 0.0), solve(G, -G, -0.4 * G, 0.0, go)
    # (s C + go)(s C + gm6) + G^2 = 0
    assert first.sigma == pytest.approx((go - 0.4 * G) / (2 * math.sqrt(G ** 2 - 0.4 * G * go)), rel=1e-9)
    assert first.sigma - -0.2 == pytest.approx(go / (2 * G), rel=0.1)
    assert second.sigma - -0.2 == pytest.approx(go / (2 * G), rel=0.1)
    # s C (s C + gm6 + go) + G^2 = 0
    assert second.sigma == pytest.approx((go - 0.4 * G) / (2 * G), rel=1e-9)


@pytest.mark.parametrize("degrees", [3.0, 8.0])
def test_lagging_transconductances_speed_the_growth(degrees):
    lag = np.exp(-1j * math.radians(degrees))
    # without G6: s^2 C^2 + G^2 lag^2 = 0, so s = j G lag / C and sigma = -sin(lag)
    bare = solve(G * lag, -G * lag, 0.0)
    assert bare.sigma == pytest.approx(-math.sin(math.radians(degrees)), rel=1e-9)
    assert bare.omega0 == pytest.approx(G / C, rel=1e-9)
    with_g6 = solve(G * lag, -G * lag, -0.4 * G)
    assert with_g6.sigma < -0.2
    leading = solve(G / lag, -G / lag, -0.4 * G)
    assert leading.sigma > -0.2


def test_a_loop_without_growth_or_turn_fails():
    with pytest.raises(NoSpiral):
        solve(G, G, -0.4 * G)
    with pytest.raises(LoopError, match="positive"):
        loop.root(0.0, C, loop.nodes(G, -G, 0.0))


def test_an_unsettled_frequency_fails():
    # capacitance that grows with frequency keeps pulling the root down
    def matrix(frequency):
        return loop.nodes(G, -G, -0.4 * G, 1j * 2 * math.pi * frequency * C * (frequency / F0) ** 3)
    with pytest.raises(LoopError, match="did not settle within 3 steps"):
        loop.spiral(matrix, C, C, F0, steps=3)


# ota_lin's admittances in the loop

def ota(gm, lag_degrees, go, c_pin=0.0, frequency=F0):
    """A three-pin ota_lin: INP, INN, OUT, current into each pin per volt on each."""
    y21 = -gm * np.exp(-1j * math.radians(lag_degrees))
    omega = 2 * math.pi * frequency
    matrix = np.array([[1j * omega * c_pin, 0, 0], [0, 1j * omega * c_pin, 0], [y21, -y21, go]], complex)
    return Admittances(frequency=frequency, level=0.0, matrix=matrix, out_current=0.0)


def test_ota_lin_wiring_gives_the_signs_of_the_chain():
    a = loop.ota_lin_nodes(ota(G, 0.0, 0.0), 0.4 * G)
    assert a[1, 0] == pytest.approx(G)
    assert a[0, 1] == pytest.approx(-G)
    assert a[1, 1] == pytest.approx(-0.4 * G)
    found = loop.spiral(constant(a), C, C, F0)
    assert found.sigma == pytest.approx(-0.2, rel=1e-9)


def test_g6_model_takes_the_phase_of_y21_and_a_scaled_y22():
    y = ota(G, 6.0, 0.05 * G)
    a = loop.ota_lin_nodes(y, 0.5 * G)
    g6 = a[1, 1] - y.matrix[2, 2]
    assert g6 == pytest.approx(0.5 * (y.y21 + y.y22))
    assert abs(0.5 * y.y21) == pytest.approx(0.5 * G)


def test_pins_count_on_their_nodes():
    c1, c2 = loop.drawn(C, ota(G, 0.0, 0.0, c_pin=60e-15))
    assert (c1, c2) == pytest.approx((C - 60e-15, C - 60e-15))

    def matrix_at(frequency):
        return loop.ota_lin_nodes(ota(G, 0.0, 0.0, c_pin=60e-15, frequency=frequency), 0.4 * G)

    found = loop.spiral(matrix_at, c1, c2, F0)
    assert found.omega0 == pytest.approx(G / C, rel=1e-6)
    assert found.sigma == pytest.approx(-0.2, rel=1e-5)


def test_gm6_for_a_sigma_matches_the_closed_form():
    go, sigma = 0.03 * G, -0.22

    def matrix_at(frequency, gm6):
        return loop.ota_lin_nodes(ota(G, 0.0, go, frequency=frequency), gm6)

    # A11 = go and A22 = x = go - gm6 (1 - go/G) give sigma = (go + x) / (2 sqrt(go x + G^2)),
    # so x is the lower root of x^2 + (2 go - 4 sigma^2 go) x + go^2 - 4 sigma^2 G^2 = 0
    x = min(np.roots([1, 2 * go - 4 * sigma ** 2 * go, go ** 2 - 4 * sigma ** 2 * G ** 2]).real)
    expected = (go - x) / (1 - go / G)
    assert loop.gm6_for(sigma, matrix_at, C, C, F0, 0.1 * G) == pytest.approx(expected, rel=1e-7)


def test_gm6_for_a_sigma_out_of_reach_fails():
    with pytest.raises(LoopError, match="between -1 and 0"):
        loop.gm6_for(0.1, lambda f, gm6: loop.nodes(G, -G, -gm6), C, C, F0, G)
    with pytest.raises(LoopError, match="sigma_eff is -0.1500 without G6"):
        loop.gm6_for(-0.1, lambda f, gm6: loop.nodes(G, -G, -0.3 * G - gm6), C, C, F0, G)


# the trim-reach study's centre

def test_sigma_centre_from_the_trim_file(tmp_path):
    path = tmp_path / "trim.toml"
    path.write_text("[g6]\nsigma_eff_centre = -0.22\n")
    assert loop.sigma_centre(path) == -0.22


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("[g6]\nlsb = 0.01\n", "sigma_eff_centre is None"),
    ("[g6]\nsigma_eff_centre = 0.22\n", "not a number between -1 and 0"),
    ("[g6\n", "not a TOML file"),
])
def test_bad_trim_file_fails(tmp_path, text, message):
    path = tmp_path / "trim.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopError, match=message):
        loop.sigma_centre(path)


def test_command_without_a_target_fails_in_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(loop, "TRIM", tmp_path / "trim.toml")
    monkeypatch.setattr(admittance, "measure", lambda *arguments, **keywords: pytest.fail("ngspice was started"))
    assert loop.main([]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "trim.toml: no such file" in lines[0]


def test_command_at_tt(capsys):
    assert loop.main(["--corner", "tt", "--sigma", "-0.5", "--gm6-us", "8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[1].startswith("gm6 ") and "for sigma_eff -0.5" in lines[1]
    assert lines[2].startswith("gm6 8 uS: sigma_eff ")


# ota_g6 in the loop

def g6(gm6, c_inp=0.0, c_out=0.0, inn_out=0.0, frequency=F0):
    """A three-pin ota_g6 with real gm6, pin capacitances and a transadmittance from INN to OUT."""
    omega = 2 * math.pi * frequency
    matrix = np.array([[1j * omega * c_inp, 0, 0], [0, 0, 0], [-gm6, inn_out, 1j * omega * c_out]], complex)
    return Admittances(frequency=frequency, level=0.0, matrix=matrix, out_current=0.0)


def two_gm(gm1, gm2):
    """ota_lin as G1 with Y(OUT, INN) = gm1 and as G2 with Y(OUT, INP) = gm2."""
    matrix = np.array([[0, 0, 0], [0, 0, 0], [gm2, gm1, 0]], complex)
    return Admittances(frequency=F0, level=0.0, matrix=matrix, out_current=0.0)


@pytest.mark.parametrize("gm1, gm2, gm6, c1, c2", [
    (G, -G, 0.4 * G, C, C),
    (1.1 * G, -0.9 * G, 0.35 * G, 1.2 * C, 0.9 * C),
])
def test_ota_g6_in_the_loop_gives_the_closed_forms(gm1, gm2, gm6, c1, c2):
    # INP and OUT of G6 on V2 make its Y21 a conductance of -gm6 there
    found = loop.spiral(constant(loop.core_nodes(two_gm(gm1, gm2), g6(gm6))), c1, c2, F0)
    assert found.omega0 == pytest.approx(math.sqrt(gm1 * -gm2 / (c1 * c2)), rel=1e-9)
    assert found.sigma == pytest.approx(-gm6 / (2 * math.sqrt(gm1 * -gm2 * c2 / c1)), rel=1e-9)


def test_ota_g6_loads_v2_with_its_inp_and_out_entries_alone():
    y = ota(G, 0.0, 0.0)
    a = loop.core_nodes(y, g6(0.4 * G, c_inp=60e-15, c_out=20e-15, inn_out=0.4 * G))
    bare = loop.core_nodes(y)
    omega = 2 * math.pi * F0
    assert a[1, 1] - bare[1, 1] == pytest.approx(-0.4 * G + 1j * omega * 80e-15)
    assert (a[0, 0], a[0, 1], a[1, 0]) == pytest.approx((bare[0, 0], bare[0, 1], bare[1, 0]))


def test_drawn_cx_holds_c_with_every_pin_of_both_cells():
    y = ota(G, 0.0, 0.0, c_pin=60e-15)
    lagging = g6(0.4 * G, c_inp=50e-15, c_out=20e-15)
    # a lag of gm6 is a capacitance on V2 too
    lagging.matrix[2, 0] += 1j * 2 * math.pi * F0 * 100e-15
    c1, c2 = loop.drawn(C, y, lagging)
    assert (c1, c2) == pytest.approx((C - 60e-15, C - 60e-15 - 50e-15 - 20e-15 - 100e-15))

    def matrix_at(frequency):
        cell = g6(0.4 * G, c_inp=50e-15, c_out=20e-15, frequency=frequency)
        cell.matrix[2, 0] += 1j * 2 * math.pi * frequency * 100e-15
        return loop.core_nodes(ota(G, 0.0, 0.0, c_pin=60e-15, frequency=frequency), cell)

    found = loop.spiral(matrix_at, c1, c2, F0)
    assert found.omega0 == pytest.approx(G / C, rel=1e-6)
    assert found.sigma == pytest.approx(-0.2, rel=1e-5)


def test_drawn_cx_of_cells_at_two_frequencies_fails():
    with pytest.raises(LoopError, match="ota_g6 at"):
        loop.drawn(C, ota(G, 0.0, 0.0), g6(0.4 * G, frequency=1.01 * F0))
