# ---------------------------------------------------------------------------
# test_rows.py: bounds and judgement of specification rows
# ---------------------------------------------------------------------------

import pytest

from perivolt import rows
from perivolt.spice import SimulationError


def test_locked_capacitance_row():
    assert rows.bounds("esd_dn_sq_cin") == (None, 80.0)


def test_upper_bound_edge(cases):
    limits = cases / "limits_small.toml"
    assert rows.within("upper", 80.0, limits)
    assert not rows.within("upper", 80.001, limits)


def test_window_edges(cases):
    limits = cases / "limits_small.toml"
    assert rows.within("window", -1.0, limits)
    assert rows.within("window", 1.0, limits)
    assert not rows.within("window", 1.0001, limits)
    assert not rows.within("window", -1.0001, limits)


def test_lower_bound_edge(cases):
    limits = cases / "limits_small.toml"
    assert rows.within("lower", 0.6, limits)
    assert not rows.within("lower", 0.5999, limits)


@pytest.mark.parametrize("name", ["unbounded", "twice", "wordy", "absent"])
def test_unusable_rows_fail(cases, name):
    with pytest.raises(SimulationError):
        rows.within(name, 0.0, cases / "limits_small.toml")


def test_garbled_limits_fail(cases):
    with pytest.raises(SimulationError):
        rows.within("upper", 0.0, cases / "limits_garbled.toml")


def test_not_finite_value_fails(cases):
    with pytest.raises(SimulationError):
        rows.within("upper", float("nan"), cases / "limits_small.toml")
