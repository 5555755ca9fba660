import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import chip  # noqa: E402
import mc  # noqa: E402
import model_runs  # noqa: E402
import puf  # noqa: E402
from model_runs import ModelError  # noqa: E402
from puf import PufError  # noqa: E402

RINGS = chip.RINGS
STATISTICS = {"timepoints": 1000, "rejected": 100, "iterations": 5000, "cpu_s": 15.0}


def table_file(path, chips, repeat_shift=0.0, with_repeat=True):
    lines = []
    for seed, nominal in chips.items():
        nominal = np.asarray(nominal, dtype=float)
        values = [nominal] * (len(chip.CONDITIONS) - 1) + [nominal * (1 + repeat_shift)]
        conditions = chip.CONDITIONS if with_repeat else chip.MEASURED
        lines += chip.table_lines(seed, [(condition, STATISTICS, list(f)) for condition, f in zip(conditions, values)])
    mc.write_table(path, lines)
    return path


def bench_text(counts, response=None, sat="0", seed=7):
    response = model_runs.response_of(counts) if response is None else response
    return "\n".join([
        "counts " + " ".join(str(value) for value in counts),
        f"resp {response:04x}",
        f"sat {sat}",
        f"seed {seed}",
        "end",
        "model/tb_puf.sv:97: $finish called at 37750000 (1ps)",
    ]) + "\n"


# distance arithmetic

def test_distance_of_a_known_pair():
    assert puf.distance(0x0000, 0x00ff) == 0.5
    assert puf.distance(0x00ff, 0x0000) == 0.5
    assert puf.distance(0x0001, 0x8001) == 1 / 16
    assert puf.distance(0xa5a5, 0xa5a5) == 0


def test_distance_refuses_a_wider_response():
    with pytest.raises(PufError):
        puf.distance(0x10000, 0)
    with pytest.raises(PufError):
        puf.distance(-1, 0)


def test_mean_over_pairs_of_three_chips():
    mean, low, high, pairs = puf.uniqueness([0x0000, 0x000f, 0x00ff])
    assert pairs == 3
    assert (low, high) == (4 / 16, 8 / 16)
    assert mean == pytest.approx((4 + 8 + 4) / 48, rel=1e-12)


def test_pairs_need_two_chips():
    with pytest.raises(PufError):
        puf.uniqueness([0x1234])


def test_error_rate_and_worst_extreme_in_both_orders():
    enrolment = [0x0000, 0xffff]
    extremes = {"1v08_0c": [0x0001, 0xffff], "1v32_70c": [0x0003, 0x7fff]}
    rates = puf.error_rates(enrolment, extremes)
    assert rates == {"1v08_0c": 1 / 32, "1v32_70c": 3 / 32}
    assert puf.worst(rates) == ("1v32_70c", 3 / 32)
    assert puf.worst(dict(reversed(list(rates.items())))) == ("1v32_70c", 3 / 32)
    rates = puf.error_rates(enrolment, {"1v08_0c": [0x0007, 0xffff], "1v32_70c": [0x0001, 0xffff]})
    assert puf.worst(rates) == ("1v08_0c", 3 / 32)


def test_unstable_bits_count_a_bit_once():
    enrolment = [0x0000, 0xffff]
    extremes = {"1v08_0c": [0x0001, 0xffff], "1v32_0c": [0x0001, 0xfeff], "1v08_70c": [0x0003, 0xffff]}
    assert puf.unstable(enrolment, extremes) == (3, 3 / 32)


def test_response_of_counts_is_bit_i_over_ring_i_plus_one():
    counts = [400] * RINGS
    counts[0] = 401
    counts[16] = 401
    assert model_runs.response_of(counts) == 0x0001


# bench output

def test_bench_output_parsed():
    counts = [640, 320] * 8 + [640]
    assert model_runs.parse_bench(bench_text(counts), 7) == (0x5555, counts)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("resp 5555", "resp aaaa"),
    lambda text: text.replace("sat 0", "sat 1"),
    lambda text: text.replace(" 320 640\n", " 320\n"),
    lambda text: text.replace("counts 640", "counts x"),
    lambda text: text.replace("seed 7", "seed 8"),
    lambda text: text.replace("end\n", ""),
    lambda text: text + "FATAL: model/tb_puf.sv:62: tb_puf: no done after 256 cycles of range 0\n",
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: "",
])
def test_garbled_bench_output_fails(garble):
    with pytest.raises(ModelError):
        model_runs.parse_bench(garble(bench_text([640, 320] * 8 + [640])), 7)


# inputs

def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(mc.TableError):
        puf.load_table(tmp_path / "none.txt")
    path = table_file(tmp_path / "freq.txt", {1: np.full(RINGS, 13e6), 2: np.full(RINGS, 14e6)})
    path.write_text(path.read_text().replace("13.000000", "13.0x0000", 1))
    with pytest.raises(mc.TableError):
        puf.load_table(path)


def test_table_needs_two_chips_and_a_kept_draw(tmp_path):
    with pytest.raises(PufError):
        puf.load_table(table_file(tmp_path / "one.txt", {1: np.full(RINGS, 13e6)}))
    with pytest.raises(PufError):
        puf.load_table(table_file(tmp_path / "redrawn.txt", {1: np.full(RINGS, 13e6), 2: np.full(RINGS, 14e6)}, 1e-3))
    chips, _ = puf.load_table(table_file(tmp_path / "kept.txt", {1: np.full(RINGS, 13e6), 2: np.full(RINGS, 14e6)}))
    assert chips == [1, 2]


def test_table_of_five_conditions_loads_and_a_repeat_is_still_checked(tmp_path):
    chips = {1: np.full(RINGS, 13e6), 2: np.full(RINGS, 14e6)}
    seeds, table = puf.load_table(table_file(tmp_path / "five.txt", chips, with_repeat=False))
    assert seeds == [1, 2] and (1, "repeat") not in table
    path = table_file(tmp_path / "mixed.txt", chips, 1e-3)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("1 repeat ")) + "\n")
    with pytest.raises(PufError, match="on chips 2 "):
        puf.load_table(path)


def test_simulate_runs_five_conditions_a_chip(tmp_path, monkeypatch):
    calls = []

    def simulate(seed, folder, timing, high, repeat=False):
        calls.append(repeat)
        nominal = np.full(RINGS, 13e6 + seed * 1e5)
        return [(condition, STATISTICS, list(nominal)) for condition in chip.MEASURED], 80.0, None

    monkeypatch.setattr(chip, "simulate", simulate)
    path = puf.simulate([1, 2], tmp_path, "low", 1)
    assert calls == [False, False]
    seeds, table = puf.load_table(path)
    assert seeds == [1, 2] and sorted(name for seed, name in table if seed == 1) == sorted(mc.NAMES[:-1])


@pytest.mark.parametrize("text", [
    "delay_low 40\n",
    "delay_low 40\njitter_low 0.05\nfrequency_low 1 2 3\n",
    "delay_low 40\njitter_low fast\n",
    "delay_low 40\njitter_low 0.05\nsettle_low 2 100 0.9\n",
    "delay_low 40\njitter_low 0.05\njitter_low 0.05\n",
])
def test_garbled_analog_file_fails(tmp_path, text):
    path = tmp_path / "analog.txt"
    path.write_text(text)
    with pytest.raises(PufError):
        puf.read_analog(path, "low")


def test_jitter_seeds_differ_between_chips_and_conditions():
    seeds = {puf.jitter_seed(seed, name) for seed in range(1, 41) for name in puf.EVALUATED}
    assert len(seeds) == 40 * len(puf.EVALUATED)


# icarus

def test_bench_gives_known_responses(tmp_path):
    alternating = [20e6 if ring % 2 == 0 else 10e6 for ring in range(RINGS)]
    valley = [40e6 - 2e6 * min(ring, 16 - ring) for ring in range(RINGS)]
    table = {(1, "nominal"): np.array(alternating), (2, "nominal"): np.array(valley)}
    analog_path = tmp_path / "analog.txt"
    analog_path.write_text("delay_low 40\njitter_low 0\n")
    analog = puf.read_analog(analog_path, "low")

    image = model_runs.compile_bench(tmp_path)
    response, counts = puf.evaluate(image, tmp_path, analog, "low", 32, 1, "nominal", table[1, "nominal"])
    assert response == 0x5555
    assert all(abs(count - f * 32 * 125e-9) <= 1 for count, f in zip(counts, alternating))
    response, counts = puf.evaluate(image, tmp_path, analog, "low", 32, 2, "nominal", table[2, "nominal"])
    assert response == 0x00ff
    assert all(abs(count - f * 32 * 125e-9) <= 1 for count, f in zip(counts, valley))


@pytest.mark.parametrize("name, old, new, message", [
    ("rp_seq.sv", "COMPARE: step_next = DONE;", "COMPARE: step_next = IDLE;", "no done"),
    ("rp_readout.sv", "count <= selected;", "count <= 12'hxxx;", "unknown output"),
])
def test_bench_fails_without_done_or_with_an_unknown_output(tmp_path, monkeypatch, name, old, new, message):
    sources = []
    for source in model_runs.SOURCES:
        text = source.read_text()
        if source.name == name:
            assert old in text
            text = text.replace(old, new)
        sources.append(tmp_path / source.name)
        sources[-1].write_text(text)
    monkeypatch.setattr(model_runs, "SOURCES", sources)
    analog_path = tmp_path / "analog.txt"
    analog_path.write_text("delay_low 40\njitter_low 0\n")

    image = model_runs.compile_bench(tmp_path)
    with pytest.raises(PufError, match=message):
        puf.evaluate(image, tmp_path, puf.read_analog(analog_path, "low"), "low", 8, 1, "nominal", np.full(RINGS, 13e6))
