"""Slack, power and routing figures read from the flow's reports"""

from pathlib import Path

import pytest

from redac import flow

CASES = Path(__file__).parent / "cases" / "flow"


def test_slacks_known_answer():
    print("reading the worst setup and hold slack of one corner")
    assert flow.slacks((CASES / "timing.txt").read_text()) == (pytest.approx(9.1127), pytest.approx(0.4638))


def test_slacks_keep_a_negative_sign():
    assert flow.slacks("worst slack max -0.25\nworst slack min -1e-3\n") == (-0.25, -0.001)


@pytest.mark.parametrize("text", [
    "worst slack max 9.1127\n",
    "worst slack max 9.1127\nworst slack min nine\n",
    "worst slack max 9.1127\nworst slack min 0.4\nworst slack min 0.3\n",
    "",
])
def test_slacks_refuse_missing_or_garbled_reports(text):
    with pytest.raises(ValueError):
        flow.slacks(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_the_least_of_each_kind_in_either_order(order):
    print("checking that setup and hold each take their own worst corner")
    values = {"slow": (1.5, 0.8), "fast": (4.0, 0.2)}
    assert flow.worst({corner: values[corner] for corner in order}) == (1.5, 0.2)


def test_worst_refuses_no_corner():
    with pytest.raises(ValueError):
        flow.worst({})


def test_power_known_answer():
    print("reading the total power of a report in uW")
    assert flow.total_power_uw((CASES / "power.txt").read_text()) == pytest.approx(50.33672, abs=1e-4)


@pytest.mark.parametrize("change", [
    ("unannotated     0", "unannotated     500"),
    ("vcd         15806", "vcd         0"),
    ("Total                3.510511e-05", "Sum                  3.510511e-05"),
    ("5.033672e-05 100.0%", "-5.033672e-05 100.0%"),
])
def test_power_refuses_incomplete_reports(change):
    text = (CASES / "power.txt").read_text().replace(*change)
    with pytest.raises(ValueError):
        flow.total_power_uw(text)


def test_route_violations_are_the_final_count():
    print("reading the violations left after the last routing iteration")
    assert flow.route_violations(CASES / "route.json") == 0
    assert flow.route_violations(CASES / "route_left.json") == 2


@pytest.mark.parametrize("name", ["route_no_total.json", "missing.json"])
def test_route_violations_refuse_missing_counts(name):
    with pytest.raises(ValueError):
        flow.route_violations(CASES / name)
