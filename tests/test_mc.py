import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import chip  # noqa: E402
import mc  # noqa: E402
from mc import TableError  # noqa: E402

RINGS = chip.RINGS
STATISTICS = {"timepoints": 1000, "rejected": 100, "iterations": 5000, "cpu_s": 15.0}


def chip_rows(nominal, shifts=(0.01, -0.02, 0.03, -0.04), repeat=None, with_repeat=True):
    nominal = np.asarray(nominal, dtype=float)
    values = [nominal] + [nominal * (1 + value) for value in shifts] + [nominal if repeat is None else repeat]
    conditions = chip.CONDITIONS if with_repeat else chip.MEASURED
    return [(condition, STATISTICS, list(f)) for condition, f in zip(conditions, values)]


def table_file(tmp_path, chips, with_repeat=True):
    path = tmp_path / "freq.txt"
    mc.write_table(path, [line for seed, nominal in chips.items()
                          for line in chip.table_lines(seed, chip_rows(nominal, with_repeat=with_repeat))])
    return path


# summary arithmetic

def test_spread_of_two_chips():
    nominal = np.array([np.full(RINGS, 20e6), np.full(RINGS, 24e6)])
    nominal[:, 5] = [10e6, 30e6]
    per_ring, mean = mc.spread(nominal)
    assert per_ring[0] == pytest.approx(np.sqrt(8) / 22, rel=1e-9)
    assert per_ring[5] == pytest.approx(np.sqrt(200) / 20, rel=1e-9)
    assert mean == pytest.approx((16 * np.sqrt(8) / 22 + np.sqrt(200) / 20) / RINGS, rel=1e-9)


def test_spread_needs_two_chips():
    with pytest.raises(TableError):
        mc.spread(np.full((1, RINGS), 20e6))


def test_within_chip_of_alternating_rings():
    f = np.array([20e6 if ring % 2 == 0 else 22e6 for ring in range(RINGS)])
    per_chip, mean = mc.within_chip(np.array([f, 2 * f]))
    expected = 2e6 * np.sqrt(16 / 15) / (356e6 / 17)
    assert per_chip == pytest.approx([expected, expected], rel=1e-9)
    assert mean == pytest.approx(expected, rel=1e-9)


def test_within_chip_ignores_a_common_slope_but_not_neighbour_order():
    smooth = 20e6 * (1 + 0.01 * np.arange(RINGS))
    assert mc.within_chip([smooth])[1] == pytest.approx(0, abs=1e-12)
    rough = smooth.copy()
    rough[[4, 5]] = rough[[5, 4]]
    assert mc.within_chip([rough])[1] > 0.005


def test_shift_mean_and_sigma_with_sign():
    nominal = np.full((2, RINGS), 20e6)
    extreme = nominal * 0.98
    extreme[1] = nominal[1] * 0.96
    mean, sigma = mc.shift(nominal, extreme)
    assert mean == pytest.approx(-0.03, rel=1e-9)
    assert sigma == pytest.approx(0.01 * np.sqrt(34 / 33), rel=1e-9)
    mean, _ = mc.shift(extreme, nominal)
    assert mean > 0


def test_shift_fails_on_unequal_shapes():
    with pytest.raises(TableError):
        mc.shift(np.full((2, RINGS), 20e6), np.full((2, RINGS - 1), 20e6))


# frequency table

def test_table_round_trip(tmp_path):
    chips = {1: 20e6 * (1 + 0.01 * np.arange(RINGS)), 2: np.full(RINGS, 21e6)}
    seeds, table = mc.read_table(table_file(tmp_path, chips))
    assert seeds == [1, 2]
    assert table[1, "nominal"] == pytest.approx(chips[1], rel=1e-9)
    assert table[2, "1v32_70c"] == pytest.approx(chips[2] * 0.96, rel=1e-9)
    lines = mc.summary(seeds, table)
    assert any(line.startswith("1v08_0c") and "+1.00%" in line for line in lines)


@pytest.mark.parametrize("damage", ["header", "number", "short", "condition", "twice", "negative", "missing", "header only", "empty"])
def test_garbled_table_fails(tmp_path, damage):
    path = table_file(tmp_path, {1: np.full(RINGS, 20e6), 2: np.full(RINGS, 21e6)})
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("f3_mhz", "f3")
    elif damage == "number":
        lines[1] = lines[1].replace("20.000000", "20.0O0000", 1)
    elif damage == "short":
        lines[2] = lines[2].rsplit(" ", 1)[0]
    elif damage == "condition":
        lines[2] = lines[2].replace("1v08_0c", "1v08_1c")
    elif damage == "twice":
        lines.append(lines[3])
    elif damage == "negative":
        lines[4] = lines[4].rsplit(" ", 1)[0] + " -20.000000"
    elif damage == "missing":
        del lines[5]
    elif damage == "header only":
        lines = lines[:1]
    elif damage == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        mc.read_table(path)


def test_table_without_the_repeat_is_read_but_not_without_an_extreme(tmp_path):
    path = table_file(tmp_path, {1: np.full(RINGS, 20e6), 2: np.full(RINGS, 21e6)}, with_repeat=False)
    seeds, table = mc.read_table(path)
    assert seeds == [1, 2] and (1, "repeat") not in table
    assert table[2, "1v08_0c"] == pytest.approx(np.full(RINGS, 21e6 * 1.01), rel=1e-9)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if " 1v32_0c " not in line or not line.startswith("2 ")) + "\n")
    with pytest.raises(TableError, match="chip 2 has no row for 1v32_0c"):
        mc.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        mc.read_table(tmp_path / "freq.txt")


# exit status

def fake_simulate(broken=(), redrawn=()):
    def simulate(seed, folder, timing, high, repeat=False):
        assert repeat
        if seed in broken:
            raise chip.ChipError("timestep too small")
        nominal = 20e6 * (1 + 0.03 * np.sin(seed + np.arange(RINGS)))
        repeat = nominal * 1.02 if seed in redrawn else nominal
        rows = chip_rows(nominal, repeat=repeat)
        return rows, 90.0, chip.draw_error(rows[0][2], rows[-1][2])
    return simulate


@pytest.mark.parametrize("broken, redrawn, status", [((), (), 0), ((2,), (), 1), ((), (3,), 1)])
def test_exit_status(tmp_path, monkeypatch, capsys, broken, redrawn, status):
    monkeypatch.setattr(chip, "simulate", fake_simulate(broken, redrawn))
    assert mc.main(["--seeds", "3", "--jobs", "1", "--folder", str(tmp_path)]) == status
    output = capsys.readouterr().out
    assert "within chip" in output and "table:" in output
    # five conditions of 15 CPU s each, the repeat's own 15 s apart
    assert "75.0 CPU s over 5 conditions, 90.0 s with the repeat" in output
    seeds, _ = mc.read_table(tmp_path / "freq.txt")
    assert seeds == [seed for seed in (1, 2, 3) if seed not in broken]


def test_too_many_jobs_refused(tmp_path):
    with pytest.raises(SystemExit):
        mc.main(["--seeds", "3", "--jobs", str(mc.cores() + 1), "--folder", str(tmp_path)])
