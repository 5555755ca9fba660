import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sim_args.py"
sys.path.insert(0, str(SCRIPT.parent))

import sim_args  # noqa: E402


def test_accepted():
    assert sim_args.problems("low", "typ", "32") == []
    assert sim_args.problems("high", "slow", "1") == []
    assert sim_args.problems("low", "fast", "511") == []
    assert sim_args.problems("low", "typ", "32", "0") == []
    assert sim_args.problems("low", "typ", "32", "1") == []
    assert sim_args.problems("high", "typ", "8", "40") == []


def test_refused():
    assert len(sim_args.problems("medium", "typ", "32")) == 1
    assert len(sim_args.problems("low", "nokit", "32")) == 1
    for cycles in ("0", "512", "-1", "3.5", "", "32x"):
        assert len(sim_args.problems("low", "typ", cycles)) == 1
    assert len(sim_args.problems("LOW", "TYP", "0")) == 3
    for seed in ("41", "-1", "01", "1.0", "", "x", " 1"):
        assert len(sim_args.problems("low", "typ", "32", seed)) == 1
    assert len(sim_args.problems("LOW", "TYP", "0", "99")) == 4


def test_usage():
    assert sim_args.main(["low", "typ", "32", "1"]) == 0
    assert sim_args.main(["low", "typ", "32", "41"]) == 1
    assert sim_args.main(["low", "typ", "32"]) == 2


@pytest.mark.parametrize("setting, message", [
    ("CYCLES=600", "CYCLES='600' must be a whole number from 1 to 511"),
    ("SEED=7x", "SEED='7x' must be 0 (the nominal chip)"),
])
def test_make_stops_before_simulating(setting, message):
    root = SCRIPT.parents[1]
    result = subprocess.run(["make", "-C", str(root), "sim", setting], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "signoff sim" not in result.stdout
