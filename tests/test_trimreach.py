import math
import re
import tomllib
from dataclasses import replace

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from conftest import ROOT
from skyspiral import lyapunov, trimreach
from skyspiral.delaymap import Circuit, DelayMap, NullError, break_at, null, sigma_eff
from skyspiral.returnmap import MapError, ReturnMap
from skyspiral.system import System

CASES = ROOT / "tests" / "cases" / "trimreach"
CHOICES = ROOT / "design" / "choices.toml"

# 1.9 MHz, the design point of the plan's delay figures
OMEGA0 = 2 * math.pi * 1.9e6


def normalised(ns):
    return ns * 1e-9 * OMEGA0


def integrated_return(p, system, circuit):
    """The next return of (0, p) by solve_ivp, each delay run out as a plain wait."""
    a1, a2, sigma = system.a1, system.a2, system.sigma
    gamma1, gamma2, lead = circuit.gamma1, circuit.gamma2, circuit.lead
    xl, xu = system.xl + circuit.offset, system.xu + circuit.offset

    def sensed(x, h):
        return x[0] + lead * (x[1] + a1 * h - gamma1 * x[0])

    state, h, wait = np.array([0.0, p]), 0, None
    for _ in range(40):
        def flow(_, x, h=h):
            return [x[1] + a1 * h - gamma1 * x[0], -x[0] - 2 * sigma * x[1] + a2 * h - gamma2 * x[1]]

        # the start sits on x1 = 0, so the return event is moved just off it
        def returned(_, x):
            return x[0] + 1e-13
        returned.terminal, returned.direction = True, 1
        events = [returned]
        if wait is None:
            def crossed(_, x, h=h):
                return sensed(x, h) - (xl if h else xu)
            crossed.terminal, crossed.direction = True, -1 if h else 1
            events.append(crossed)
        solution = solve_ivp(flow, (0, 40.0 if wait is None else wait), state, method="DOP853",
                             rtol=1e-12, atol=1e-14, events=events)
        if solution.t_events[0].size:
            assert solution.y_events[0][0][1] > 0
            return solution.y_events[0][0][1]
        if wait is None:
            state, wait = solution.y_events[1][0], circuit.delay_down if h else circuit.delay_up
            continue
        state = solution.y[:, -1]
        h, wait = 1 - h, None
        if h == 0 and state[0] >= 0 and state[1] > 0:
            return state[1]
        if sensed(state, h) >= xu and not h or sensed(state, h) <= xl and h:
            wait = circuit.delay_down if h else circuit.delay_up
    raise AssertionError("no return")


# the map

@pytest.mark.parametrize("xl", [0.0, 0.004, -0.004])
def test_zero_circuit_is_the_release_map(xl):
    release, delayed = ReturnMap(System(xl=xl)), DelayMap(System(xl=xl))
    for p in (0.05, 0.2, 0.21, 0.3, 0.6, 0.75, 1.0):
        assert delayed(p) == pytest.approx(release(p), abs=1e-9)
        assert delayed.trace(p).kind == release.trace(p).kind


def test_delays_lead_and_conductances_against_solve_ivp():
    system = System(sigma=-0.15)
    circuit = Circuit(delay_up=normalised(20), delay_down=normalised(14), lead=normalised(22),
                      gamma1=0.02, gamma2=-0.01, offset=0.01)
    swapped = Circuit(delay_up=normalised(14), delay_down=normalised(20), lead=normalised(22),
                      gamma1=0.02, gamma2=-0.01, offset=0.01)
    delayed, other = DelayMap(system, circuit), DelayMap(system, swapped)
    for p in (0.1, 0.26, 0.3, 0.45, 0.6):
        assert delayed(p) == pytest.approx(integrated_return(p, system, circuit), abs=1e-8)
    # the same seeds tell the rising from the falling delay
    assert max(abs(delayed(p) - other(p)) for p in (0.3, 0.45, 0.6)) > 0.01


def test_conductances_hand_calculation():
    # one turn of the lower spiral from (0, p) multiplies p by exp(-2 pi alpha / omega), with
    # alpha = sigma + (gamma1 + gamma2)/2 and omega^2 = 1 + gamma1 (2 sigma + gamma2) - alpha^2
    circuit = Circuit(gamma1=0.02, gamma2=0.01)
    alpha = sigma_eff(-0.2, circuit)
    assert alpha == pytest.approx(-0.185)
    omega = math.sqrt(1 + 0.02 * (-0.4 + 0.01) - alpha ** 2)
    assert DelayMap(System(), circuit)(0.1) == pytest.approx(0.1 * math.exp(-2 * math.pi * alpha / omega), rel=1e-9)


# the null

@pytest.mark.xfail(strict=False, reason="the bench's fit of M0 - a sqrt(p - p_sep) reads M(X_sep+) 0.28% low "
                                        "on the ideal map, which puts the null at -0.1973")
def test_null_hand_check():
    sigma, _ = null(System(), Circuit(), "no delay, no lead")
    assert sigma == pytest.approx(-0.2, abs=1e-3)


def test_null_from_the_exact_limits():
    sigma, found = null(System(), Circuit(), "no delay, no lead", offsets=(1e-9, 3e-9, 1e-8))
    assert sigma == pytest.approx(-0.2, abs=1e-3)
    assert abs(found.jump) < 1e-5


def test_bench_fit_moves_the_null_up():
    sigma, found = null(System(), Circuit(), "no delay, no lead")
    assert sigma == pytest.approx(-0.1973, abs=3e-4)
    assert abs(found.jump) < 1e-5


def test_pure_delay_of_20_ns():
    # design review R23: a jump of +82% at sigma -0.2 and a null at -0.58
    circuit = Circuit(delay_up=normalised(20), delay_down=normalised(20))
    assert break_at(System(), circuit, -0.2).jump == pytest.approx(0.82, abs=0.03)
    assert null(System(), circuit, "20 ns")[0] == pytest.approx(-0.58, abs=0.02)


@pytest.mark.parametrize("ratio, plan", [(1.0, -0.28), (1.1, -0.22), (1.2, -0.18)])
def test_lead_brings_the_null_back(ratio, plan):
    # architecture, Circuit: c = 1.0, 1.1 and 1.2 times a 20 ns delay
    circuit = Circuit(delay_up=normalised(20), delay_down=normalised(20), lead=ratio * normalised(20))
    assert null(System(), circuit, f"lead {ratio}")[0] == pytest.approx(plan, abs=0.012)


def test_unequal_delays_by_edge():
    # design review R26: c = 11 ns with a falling delay 0.78 of a 10 ns rising one gives -0.119;
    # the same delays on the other edges give -0.171
    rising = Circuit(delay_up=normalised(10), delay_down=0.78 * normalised(10), lead=normalised(11))
    falling = Circuit(delay_up=0.78 * normalised(10), delay_down=normalised(10), lead=normalised(11))
    assert null(System(), rising, "R26")[0] == pytest.approx(-0.119, abs=0.006)
    assert null(System(), falling, "R26 swapped")[0] < -0.16


@pytest.mark.parametrize("offset_mv, plan", [(1.0, 0.0135), (-1.0, -0.0135)])
def test_offset_shift_at_u_0_13(offset_mv, plan):
    # design review R28: each mV of X_L offset moves the null by 0.0135 at U = 0.13 V
    base = null(System(), Circuit(), "base")[0]
    moved = null(System(), Circuit(offset=offset_mv * 1e-3 / 0.13), "offset")[0]
    assert moved - base == pytest.approx(plan, abs=0.001)


@pytest.mark.parametrize("a2, nulled", [(-1.02, True), (-1.0, False), (-3.0, True), (-3.2, False)])
def test_null_just_inside_and_past_the_scan(a2, nulled):
    name = f"a2 {a2}"
    if nulled:
        assert -0.89 < null(System(a2=a2), Circuit(), name)[0] < -0.01
    else:
        with pytest.raises(NullError, match=f"^{name}: .*no null is bracketed"):
            null(System(a2=a2), Circuit(), name)


def test_null_error_names_the_case():
    circuit = Circuit(delay_up=normalised(15), delay_down=normalised(14), lead=normalised(22))
    with pytest.raises(NullError, match=r"^tt 15/14, base: the jump is already -0\.\d+ at sigma -0\.01"):
        null(System(), circuit, "tt 15/14, base")


def test_seed_that_switches_at_once_is_an_error():
    with pytest.raises(MapError, match="already switches"):
        DelayMap(System(), Circuit(offset=-0.3)).break_point()


# period three and the exponent at a null

def test_sampled_exponent_of_the_ideal_map():
    # the plan's 0.765 per return, on the map sampled as the study samples it
    delayed = DelayMap(System())
    found = delayed.break_point()
    fitted = trimreach.sampled_map(delayed, found)
    assert lyapunov.exponent(fitted, 0.1) == pytest.approx(0.765, rel=0.01)


def test_solve_ideal_case():
    case = trimreach.Case(group="ideal", label="base", system=System(), circuit=Circuit(), role="ideal")
    result = trimreach.solve(case)
    assert result.nulled and result.chaotic
    assert result.li_yorke.holds and result.li_yorke.a == pytest.approx(0.0413, abs=2e-4)
    assert result.lyapunov == pytest.approx(0.765, abs=0.02)


# range ends and budgets

def fake(sigma, label="base", group="tt 20/16"):
    case = trimreach.Case(group=group, label=label, system=System(), circuit=Circuit(), role="range")
    return trimreach.Result(case=case, sigma=sigma)


FACTS_STUB = type("Facts", (), {"margin": 0.01, "codes": 16, "code_centre": 8})


@pytest.mark.parametrize("order", [1, -1])
def test_range_ends_in_both_orders(order):
    results = [fake(-0.1), fake(None), fake(-0.3)][::order]
    trim = trimreach.trim_from(results, FACTS_STUB)
    assert trim.low == pytest.approx(-0.31) and trim.high == pytest.approx(-0.09)
    assert trim.lsb == pytest.approx(0.22 / 15)
    assert trim.centre == pytest.approx(-0.09 - 8 * 0.22 / 15)
    assert trim.code(0) == pytest.approx(-0.09) and trim.code(15) == pytest.approx(-0.31)


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_in_both_orders(order):
    values = [0.3, -0.2][::order]
    assert trimreach.extreme(values, +1)[0] == -0.2
    assert trimreach.extreme(values, -1)[0] == 0.3
    assert trimreach.extreme([], +1) is None


def test_no_nulled_case_gives_no_range():
    with pytest.raises(trimreach.StudyError, match="no case of the corners was nulled"):
        trimreach.trim_from([fake(None)], FACTS_STUB)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_takes_the_least_reach_on_each_side(order):
    budgets = [trimreach.Budget(3.0, 5.0, False, True), trimreach.Budget(4.0, 2.0, True, False)][::order]
    budget = trimreach.budget_of(budgets)
    assert (budget.negative, budget.positive) == (3.0, 2.0)
    assert not budget.negative_limited and not budget.positive_limited
    assert budget.both == 2.0


# the lead

def score(lead_ns, good, spread, chatters=False):
    return trimreach.LeadScore(lead_ns=lead_ns, c_omega0=normalised(lead_ns), chatters=chatters, cases=36,
                               nulled=36, good=good, low=-0.22 - spread, high=-0.22, spread=spread)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_most_chaotic_cases_in_both_orders(order):
    scores = [score(16.0, 30, 0.05), score(20.0, 35, 0.2)][::order]
    assert trimreach.choose_lead(scores).lead_ns == 20.0


@pytest.mark.parametrize("order", [1, -1])
def test_choice_centres_the_nulls_in_both_orders(order):
    scores = [score(17.0, 30, 0.104), score(18.0, 30, 0.12), score(16.0, 29, 0.01)][::order]
    assert trimreach.choose_lead(scores).lead_ns == 17.0


def small_facts(name="small.toml"):
    return trimreach.load(CASES / name, CHOICES)


def test_lead_just_past_the_chatter_bound_is_never_chosen():
    # 0.25 / (2 pi 1.9 MHz) is 20.942 ns
    facts = small_facts()
    assert trimreach.lead_of(facts, 20.94) == pytest.approx(0.24998, abs=1e-5)
    assert trimreach.lead_of(facts, 20.95) == pytest.approx(0.25011, abs=1e-5)
    assert not trimreach.chatters(facts, 20.94) and trimreach.chatters(facts, 20.95)
    for order in (1, -1):
        scores = [score(20.94, 30, 0.1), score(20.95, 36, 0.0, chatters=True)][::order]
        assert trimreach.choose_lead(scores).lead_ns == 20.94
    with pytest.raises(trimreach.StudyError, match="no lead of the sweep"):
        trimreach.choose_lead([score(20.95, 36, 0.0, chatters=True)])


def test_score_of_a_lead():
    facts = small_facts()
    chaotic = type("LiYorke", (), {"holds": True})()
    results = [trimreach.Result(case=fake(-0.1).case, sigma=-0.1, li_yorke=chaotic, lyapunov=0.5),
               trimreach.Result(case=fake(-0.3).case, sigma=-0.3, li_yorke=chaotic, lyapunov=-0.1),
               fake(None)]
    found = trimreach.score_lead(facts, 11.0, results)
    assert (found.cases, found.nulled, found.good) == (3, 2, 1)
    assert (found.low, found.high) == (-0.3, -0.1)
    assert found.spread == pytest.approx(0.12)
    assert found.c_omega0 == pytest.approx(normalised(11.0)) and not found.chatters


def test_tracked_lead_is_normalised_at_the_design_f0():
    facts = small_facts("tracking.toml")
    tt, slow = facts.corners
    assert slow.omega0 == pytest.approx(0.81 * OMEGA0)
    cases = {corner.name: trimreach.corner_cases(facts, corner, 11.0) for corner in facts.corners}
    for case in cases["tt"] + cases["slow"]:
        assert case.circuit.lead == pytest.approx(11e-9 * OMEGA0, rel=1e-12)

    # the delays stay at each corner's own f0
    base = {name: next(case for case in found if case.label == "base") for name, found in cases.items()}
    assert base["tt"].circuit.delay_up == pytest.approx(10e-9 * OMEGA0, rel=1e-12)
    assert base["slow"].circuit.delay_up == pytest.approx(12e-9 * 0.81 * OMEGA0, rel=1e-12)
    residual = next(case for case in cases["slow"] if case.label == "residual +0.5 ns")
    assert residual.circuit.delay_up == pytest.approx(12.5e-9 * 0.81 * OMEGA0, rel=1e-12)
    assert len(trimreach.base_cases(facts, 11.0)) == 6


@pytest.mark.parametrize("order", [1, -1])
def test_followed_delay_in_both_orders(order):
    facts = small_facts()
    delays = [(10.0, normalised(10.0)), (20.0, normalised(20.0))][::order]
    (rising_ns, rising), (falling_ns, falling) = delays
    corner = trimreach.Corner(name="tt", omega0=OMEGA0, rising=(rising,), falling=(falling,),
                              rising_ns=(rising_ns,), falling_ns=(falling_ns,), source="test")
    found = trimreach.follows(replace(facts, corners=(corner,)), 11.0)
    assert found.edge == ("rising" if rising_ns == 10.0 else "falling")
    assert found.delay_ns == (10.0,)
    assert sorted(found.ratios.values()) == pytest.approx([0.55, 1.1])


# input files

@pytest.mark.parametrize("name, message", [
    ("missing.toml", "no such file"),
    ("garbled.toml", "not a TOML file"),
    ("text_delay.toml", "rising_ns"),
    ("no_corner.toml", r"no \[\[corner\]\] tables"),
    ("negative_delay.toml", "falling_ns must be positive"),
    ("chatter.toml", r"every lead from 20\.95 to 20\.95 ns has c omega0 over the chatter bound of 0\.25"),
    ("no_leads.toml", r"\[lead_sweep\]: count must be a positive integer"),
    ("rule_corner.toml", r"\[lead_rule\]: corner 'slow' is no \[\[corner\]\]"),
])
def test_bad_facts_fail_in_one_line(name, message, tmp_path, capsys):
    output = tmp_path / "trim_reach.rst"
    code = trimreach.main(["-o", str(output), "--trim", str(tmp_path / "trim.toml"),
                           "--facts", str(CASES / name), "--choices", str(CHOICES)])
    error = capsys.readouterr().err
    assert code == 2
    assert error.count("\n") == 1 and error.startswith("error: ")
    assert name in error
    assert re.search(message, error)
    assert not output.exists()


def test_missing_choices_fail_in_one_line(tmp_path, capsys):
    code = trimreach.main(["-o", str(tmp_path / "x.rst"), "--facts", str(CASES / "small.toml"),
                           "--choices", str(tmp_path / "choices.toml")])
    error = capsys.readouterr().err
    assert code == 2 and error.count("\n") == 1 and "choices.toml: no such file" in error


def test_workers_are_at_most_three(tmp_path):
    with pytest.raises(SystemExit):
        trimreach.main(["-o", str(tmp_path / "x.rst"), "--workers", "4"])


def test_short_study_end_to_end(tmp_path, capsys):
    output, trim = tmp_path / "trim_reach.rst", tmp_path / "trim.toml"
    code = trimreach.main(["-o", str(output), "--trim", str(trim), "--facts", str(CASES / "small.toml"),
                           "--choices", str(CHOICES), "--workers", "3"])
    assert code in (0, 1)
    text = output.read_text()
    assert text.startswith(".. generated by python3 -m skyspiral.trimreach")
    assert trim.read_text().startswith("# generated by python3 -m skyspiral.trimreach")
    table = tomllib.loads(trim.read_text())
    g6 = table["g6"]
    assert g6["code_centre"] == 8 and g6["codes"] == 16
    assert g6["sigma_eff_low"] < g6["sigma_eff_centre"] < g6["sigma_eff_high"] < 0
    assert g6["lsb"] == pytest.approx((g6["sigma_eff_high"] - g6["sigma_eff_low"]) / 15, rel=1e-4)
    assert {"budget_mv", "null_shift_per_mv"} <= set(table["offset"])
    assert table["cases"]["count"] == 27
    lead = table["lead"]
    assert lead["c_ns"] in (11, 12) and lead["c_omega0"] == pytest.approx(normalised(lead["c_ns"]), rel=1e-5)
    assert lead["follows"] in ("rising", "falling") and lead["follows_delay_ns"] == [10]
    assert "Lead" in text and "c = 11 ns" in text
    # the ideal slope at U = 0.14 V is the plan's 0.0135 per mV at 0.13 V scaled by 0.13/0.14
    assert table["offset"]["null_shift_per_mv_ideal"] == pytest.approx(0.0135 * 0.13 / 0.14, rel=0.05)
    assert "wall time" in capsys.readouterr().out
