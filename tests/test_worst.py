# ============================================================================
# test_worst.py   worst-case picker over corners
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.worst import pick_worst  # noqa: E402


# ============================================================================
# Picker
# ============================================================================

def test_lower_limit_takes_lowest_in_both_orders():
    assert pick_worst({"tt": -3.2, "ss": -4.1}, "min") == ("ss", -4.1)
    assert pick_worst({"ss": -4.1, "tt": -3.2}, "min") == ("ss", -4.1)


def test_upper_limit_takes_highest_in_both_orders():
    assert pick_worst({"tt": 1.5, "ff": 2.5}, "max") == ("ff", 2.5)
    assert pick_worst({"ff": 2.5, "tt": 1.5}, "max") == ("ff", 2.5)


def test_senses_disagree_on_one_set():
    values = {"tt": 0.0, "ss": -1.0, "ff": 1.0, "sf": 0.5, "fs": -0.5}
    assert pick_worst(values, "min") == ("ss", -1.0)
    assert pick_worst(values, "max") == ("ff", 1.0)
    reverse = dict(reversed(list(values.items())))
    assert pick_worst(reverse, "min") == ("ss", -1.0)
    assert pick_worst(reverse, "max") == ("ff", 1.0)


def test_worst_in_every_position():
    for position in range(4):
        values = {f"c{i}": 10.0 + i for i in range(4)}
        values[f"c{position}"] = -7.0
        assert pick_worst(values, "min") == (f"c{position}", -7.0)
        values[f"c{position}"] = 70.0
        assert pick_worst(values, "max") == (f"c{position}", 70.0)


def test_single_entry():
    assert pick_worst({"tt": 3.0}, "min") == ("tt", 3.0)
    assert pick_worst({"tt": 3.0}, "max") == ("tt", 3.0)


def test_tie_takes_first_key():
    assert pick_worst({"a": 1.0, "b": 1.0}, "min") == ("a", 1.0)
    assert pick_worst({"b": 1.0, "a": 1.0}, "max") == ("b", 1.0)


def test_returns_float():
    key, value = pick_worst({"tt": 2, "ss": 1}, "min")
    assert (key, value) == ("ss", 1.0) and isinstance(value, float)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("sense", ["min", "max"])
def test_refuses_non_finite(bad, sense):
    with pytest.raises(ValueError):
        pick_worst({"tt": 1.0, "ss": bad}, sense)
    with pytest.raises(ValueError):
        pick_worst({"ss": bad, "tt": 1.0}, sense)


@pytest.mark.parametrize("bad", [None, "fast", True, [1.0]])
def test_refuses_non_numbers(bad):
    with pytest.raises(ValueError):
        pick_worst({"tt": 1.0, "ss": bad}, "min")


def test_refuses_empty():
    with pytest.raises(ValueError):
        pick_worst({}, "min")


@pytest.mark.parametrize("sense", ["minimum", "MIN", "", None, "lower"])
def test_refuses_unknown_sense(sense):
    with pytest.raises(ValueError):
        pick_worst({"tt": 1.0}, sense)


# ============================================================================
# Command line
# ============================================================================

def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "laor.worst", *arguments],
                          capture_output=True, text=True, timeout=60, env=environment)


def test_cli_picks_worst():
    run = run_cli("min", "tt=-3.2", "ss=-4.1", "ff=-2.9")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["worst_corner = ss", "worst_value = -4.1"]
    run = run_cli("max", "tt=-3.2", "ss=-4.1", "ff=-2.9")
    assert run.stdout.splitlines() == ["worst_corner = ff", "worst_value = -2.9"]


@pytest.mark.parametrize("arguments", [("min", "tt=nan"), ("min", "tt"),
                                       ("min", "tt=1", "tt=2"), ("mid", "tt=1"),
                                       ("max", "tt=")])
def test_cli_fails_without_figures(arguments):
    run = run_cli(*arguments)
    assert run.returncode != 0
    assert run.stdout == ""
