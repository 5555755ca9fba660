import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
F_LOW = 20e6
DT = 0.1e-9


# synthetic waveforms

def clipped_sine(t, f, phase=0.4):
    return np.clip(VDD / 2 + 2 * VDD * np.sin(2 * np.pi * f * t + phase), 0, VDD)


def rises_from(first, frequencies):
    return first + np.concatenate([[0], np.cumsum(1 / np.asarray(frequencies))])


def pulse_train(t, rises, duty=0.25):
    # rises and falls sit on the time grid, so each threshold crossing is exact
    rises = np.round(rises / DT) * DT
    knots_t, knots_v = [0.0], [0.0]
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = rise + np.round(duty * (following - rise) / DT) * DT
        knots_t += [rise - DT, rise + DT, fall - DT, fall + DT]
        knots_v += [0, VDD, VDD, 0]
    return np.interp(t, knots_t, knots_v), rises


def write_wrdata(path, t, columns):
    table = np.column_stack([t, *columns.values()])
    np.savetxt(path, table, fmt="% .8e", header=" ".join(["time", *columns]), comments=" ")


# frequency

def test_frequency_of_square_wave():
    t = np.arange(0, 2e-6, DT)
    f = measure.frequency(t, clipped_sine(t, F_LOW), VDD / 2, 0.1e-6, 1.9e-6)
    assert f == pytest.approx(F_LOW, rel=1e-3)


def test_frequency_fails_on_stopped_or_flat_ring():
    t = np.arange(0, 2e-6, DT)
    stopped = np.where(t < 1e-6, clipped_sine(t, F_LOW), 0)
    with pytest.raises(MeasureError, match="without oscillation"):
        measure.frequency(t, stopped, VDD / 2, 0.1e-6)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.frequency(t, np.full_like(t, VDD), VDD / 2, 0.1e-6)


def test_ratio_is_high_over_low():
    t = np.arange(0, 1e-6, DT / 2)
    low, high = {"time": t}, {"time": t}
    for ring in range(17):
        low[f"ro{ring}"] = clipped_sine(t, F_LOW * (1 + 0.01 * ring))
        high[f"ro{ring}"] = clipped_sine(t, 10 * F_LOW * (1 + 0.02 * ring))
    expected = [10 * (1 + 0.02 * ring) / (1 + 0.01 * ring) for ring in range(17)]
    window = (0.1e-6, 0.9e-6)
    assert measure.ring_ratios(low, high, VDD / 2, window, window) == pytest.approx(expected, rel=1e-3)
    swapped = measure.ring_ratios(high, low, VDD / 2, window, window)
    assert swapped == pytest.approx([1 / ratio for ratio in expected], rel=1e-3)


def test_ratio_names_a_stopped_ring():
    t = np.arange(0, 1e-6, DT / 2)
    low = {"time": t, **{f"ro{ring}": clipped_sine(t, F_LOW) for ring in range(17)}}
    high = dict(low, ro5=np.zeros_like(t))
    with pytest.raises(MeasureError, match="ro5"):
        measure.ring_ratios(low, high, VDD / 2, (0.1e-6, 0.9e-6), (0.1e-6, 0.9e-6))


# settle

ENABLE = 0.2e-6
STOP = 4e-6
LATE = [1.5, 1.3, 1.2, 1.1, 0.94, 1.04, 0.98]


def settling_ring(t, first, head):
    # head holds the first cycles' frequencies over the final one, and the last of them off by more than 5% sets the answer
    cycles = [F_LOW * ratio for ratio in head] + [F_LOW] * 90
    v, rises = pulse_train(t, rises_from(first, cycles))
    last_outside = max(index for index, ratio in enumerate(head) if abs(ratio - 1) > 0.05)
    return v, rises[last_outside + 1] - ENABLE


def test_settle_time_of_known_ramp():
    t = np.arange(round(STOP / DT) + 1) * DT
    v, expected = settling_ring(t, 0.5e-6, LATE)
    assert measure.settle_time(t, v, VDD / 2, ENABLE) == pytest.approx(expected, abs=1e-12)


def test_settle_fails_on_ring_that_never_settles():
    t = np.arange(round(STOP / DT) + 1) * DT
    v, _ = pulse_train(t, rises_from(0.5e-6, [F_LOW * 1.1, F_LOW * 0.9] * 50))
    with pytest.raises(MeasureError, match="never within"):
        measure.settle_time(t, v, VDD / 2, ENABLE)


@pytest.mark.parametrize("late", [0, 16])
def test_settle_takes_worst_ring(late):
    t = np.arange(round(STOP / DT) + 1) * DT
    data = {"time": t}
    for ring in range(17):
        data[f"ro{ring}"] = settling_ring(t, 0.3e-6 + ring * 10e-9, [1.5, 1.2])[0]
    data[f"ro{late}"], expected = settling_ring(t, 0.5e-6, LATE)
    assert measure.worst_settle(data, VDD / 2, ENABLE) == pytest.approx(expected, abs=1e-12)


# response

# small enough that every ring's clock fits the 0.5 ns grid of the record's window
COUNTS = [40 + (37 * ring) % 17 * 3 for ring in range(17)]


def consistent_bits(counts):
    return [int(counts[bit] > counts[bit + 1]) for bit in range(16)]


def test_decode_bus():
    assert measure.decode_bus([VDD, 0, 0.1, 0.02], VDD) == 0b0001
    assert measure.decode_bus([0, 1.1, VDD, 0.02, 0], VDD) == 0b00110
    with pytest.raises(MeasureError, match="neither low nor high"):
        measure.decode_bus([VDD, VDD / 2, 0], VDD)


def test_response_errors():
    bits = consistent_bits(COUNTS)
    assert measure.response_errors(COUNTS, bits, COUNTS) == 0
    bits[5] ^= 1
    assert measure.response_errors(COUNTS, bits, COUNTS) == 1
    silent = COUNTS[:9] + [0] + COUNTS[10:]
    assert measure.response_errors(silent, consistent_bits(silent), silent) == 1


def test_ring_errors_allow_two_counts_either_way():
    edges = list(COUNTS)
    for offset, wrong in [(2, 0), (-2, 0), (3, 1), (-3, 1)]:
        counts = COUNTS[:4] + [COUNTS[4] + offset] + COUNTS[5:]
        assert measure.ring_errors(counts, edges) == wrong
    halved = [count // 2 for count in COUNTS]
    assert measure.ring_errors(halved, edges) == 17
    with pytest.raises(MeasureError, match="need 17 of each"):
        measure.ring_errors(COUNTS, edges[:16])


@pytest.mark.parametrize("first, last", [(5, -7), (-7, 5), (7, -5), (-5, 7)])
def test_worst_difference_either_order(first, last):
    counts = [COUNTS[0] + first] + COUNTS[1:16] + [COUNTS[16] + last]
    assert measure.worst_difference(counts, COUNTS) == 7


WINDOW = (205e-9, 1195e-9)


def ring_clock(t, rises, high):
    # 1 ns ramps centred on each rise and fall
    knots_t, knots_v = [0.0], [0.0]
    for rise in rises:
        knots_t += [rise - 0.5e-9, rise + 0.5e-9, rise + high - 0.5e-9, rise + high + 0.5e-9]
        knots_v += [0, VDD, VDD, 0]
    return np.interp(t, knots_t, knots_v)


def test_edges_between_counts_rising_edges_inside():
    t = np.linspace(0, 1.8e-6, 3601)
    # rises at 190 ns + 40 ns n and falls 10 ns later: 25 rises and 24 falls inside the window
    v = ring_clock(t, np.arange(190e-9, 1.7e-6, 40e-9), 10e-9)
    assert measure.edges_between(t, v, VDD / 2, *WINDOW) == 25
    assert measure.edges_between(t, VDD - v, VDD / 2, *WINDOW) == 24
    assert measure.edges_between(t, v, VDD / 2, 215e-9, 1175e-9) == 24
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.edges_between(t, v, VDD / 2, 1e-6, 2e-6)


def macro_record(counts, bits, done_from=20e-9, edges=None):
    # sel steps every 100 ns, and the count bus follows it 5 ns late and takes 10 ns to move
    t = np.linspace(0, 1.8e-6, 3601)
    steps = np.arange(18)
    data = {"time": t, "vddd": np.full_like(t, VDD), "done": np.where(t >= done_from, VDD, 0.0)}
    for bit in range(5):
        data[f"sel{bit}"] = VDD * ((np.floor(t / 100e-9).astype(int) >> bit) & 1)
    knots = np.ravel([[step * 100e-9 + 5e-9, step * 100e-9 + 15e-9] for step in steps])
    for bit in range(12):
        levels = [VDD * ((count >> bit) & 1) for count in counts + [0]]
        previous = [0.0] + levels[:-1]
        data[f"count{bit}"] = np.interp(t, knots, np.ravel(list(zip(previous, levels))))
    for bit in range(16):
        data[f"resp{bit}"] = np.full_like(t, VDD * bits[bit])

    # ring k makes edges[k] rising edges inside the window, and one more on each side of it
    for ring, edge_count in enumerate(counts if edges is None else edges):
        period = (WINDOW[1] - WINDOW[0]) / max(edge_count, 1)
        rises = WINDOW[0] + period * (np.arange(-1, edge_count + 1) + 0.5)
        data[f"ck{ring}"] = ring_clock(t, rises, 4e-9)
    data["window_from"] = np.full_like(t, WINDOW[0])
    data["window_to"] = np.full_like(t, WINDOW[1])
    return data


def figures(counts, errors, saturated, bits=None, edges=None):
    bits = consistent_bits(counts) if bits is None else bits
    edges = counts if edges is None else edges
    value = sum(bit << index for index, bit in enumerate(bits))
    return [("resp_errors", errors), ("bit_errors", measure.bit_errors(counts, bits)),
            ("ring_errors", measure.ring_errors(counts, edges)),
            ("count_edge_diff", measure.worst_difference(counts, edges)),
            ("sat_rings", saturated), ("resp_value", value)] + [
        (f"count_ring{ring}", count) for ring, count in enumerate(counts)] + [
        (f"edges_ring{ring}", edge) for ring, edge in enumerate(edges)]


def test_response_figures():
    data = macro_record(COUNTS, consistent_bits(COUNTS))
    assert measure.response_figures(data) == figures(COUNTS, 0, 0)

    bits = consistent_bits(COUNTS)
    bits[15] ^= 1
    assert measure.response_figures(macro_record(COUNTS, bits)) == figures(COUNTS, 1, 0, bits)

    # a saturated ring is also far off its edges here, because 4095 edges do not fit the record
    counts = COUNTS[:3] + [4095] + COUNTS[4:]
    data = macro_record(counts, consistent_bits(counts), edges=COUNTS)
    assert measure.response_figures(data) == figures(counts, 1, 1, edges=COUNTS)

    data["count4"][np.abs(data["time"] - 350e-9) < 10e-9] = VDD / 2
    with pytest.raises(MeasureError, match="neither low nor high"):
        measure.response_figures(data)


def test_response_catches_counter_on_every_other_edge():
    edges = [40 + ring for ring in range(17)]
    halved = [edge // 2 for edge in edges]
    data = macro_record(halved, consistent_bits(halved), edges=edges)
    values = dict(measure.response_figures(data))
    assert [values[f"edges_ring{ring}"] for ring in range(17)] == edges
    assert values["bit_errors"] == 0 and values["ring_errors"] == 17 and values["resp_errors"] == 17
    assert values["count_edge_diff"] == 28


def test_response_needs_window_and_every_clock():
    data = macro_record([25] * 17, consistent_bits([25] * 17))
    assert measure.response_figures(data)[0] == ("resp_errors", 0)
    for name, message in [("ck9", "no column ck9"), ("window_to", "no column window_to")]:
        broken = dict(data)
        del broken[name]
        with pytest.raises(MeasureError, match=message):
            measure.response_figures(broken)
    broken = dict(data, window_from=data["window_from"] + data["time"])
    with pytest.raises(MeasureError, match="window_from is not constant"):
        measure.response_figures(broken)
    broken = dict(data, window_to=np.full_like(data["time"], 2e-6))
    with pytest.raises(MeasureError, match="ck0: window .* is not inside the record"):
        measure.response_figures(broken)


def test_response_needs_every_sel_while_done():
    data = macro_record(COUNTS, consistent_bits(COUNTS), done_from=150e-9)
    with pytest.raises(MeasureError, match="sel never reads 0"):
        measure.response_figures(data)
    data = macro_record(COUNTS, consistent_bits(COUNTS))
    data["done"][data["time"] > 1.6e-6] = 0
    with pytest.raises(MeasureError, match="sel never reads 16"):
        measure.response_figures(data)


# wrdata files

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(ro0)\n", "fewer than two"),
    (" time v(ro0)\n 0 1.2\n", "fewer than two"),
    (" time v(ro0)\n 0 1.2\n 1e-9\n 2e-9 1.2\n", "line 3 has 1 fields"),
    (" time v(ro0)\n 0 1.2\n 1e-9 nan\n", "line 3 holds a value that is not finite"),
    (" time v(ro0)\n 0 1.2\n 1e-9 1.x\n", "not a number"),
    (" time v(ro0)\n 0 1.2\n 2e-9 1.2\n 1e-9 1.2\n", "time does not increase at line 4"),
    (" 0 1.2\n 1e-9 1.2\n", "wr_vecnames"),
    (" time v(a) time v(b)\n 0 1 0 1\n 1e-9 1 1e-9 1\n", "wr_singlescale"),
])
def test_read_wrdata_rejects_bad_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "good.txt"
    path.write_text(" time v(ro0)\n 0 1.2\n 1e-9 0.6\n")
    data = measure.read_wrdata(path)
    assert list(measure.column(data, "ro0")) == [1.2, 0.6]
    with pytest.raises(MeasureError, match="no column ro1"):
        measure.column(data, "ro1")


# command line

def run(args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=environment)


def test_cli_freq(tmp_path):
    t = np.arange(0, 1e-6, DT)
    write_wrdata(tmp_path / "ring.txt", t, {"v(ro3)": clipped_sine(t, F_LOW)})
    args = ["freq", "ring.txt", "--column", "ro3", "--name", "f_mid_mhz", "--from", "100n", "--vth", "0.6"]

    result = run(args, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    value = re.fullmatch(r"f_mid_mhz = (\S+)\n", result.stdout).group(1)
    assert float(value) == pytest.approx(20, rel=1e-3)

    result = run(args)
    assert result.returncode != 0 and result.stdout == "" and "SIGNOFF_DIR" in result.stderr

    (tmp_path / "ring.txt").write_text(" time v(ro3)\n 0 0\n 1e-9 nan\n")
    result = run(args, folder=tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "not finite" in result.stderr


def test_cli_response_and_settle(tmp_path, capsys):
    data = macro_record(COUNTS, consistent_bits(COUNTS))
    write_wrdata(tmp_path / "macro.txt", data.pop("time"), {f"v({name})": v for name, v in data.items()})
    assert measure.main(["response", "macro.txt", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:5] == ["resp_errors = 0", "bit_errors = 0", "ring_errors = 0", "count_edge_diff = 0", "sat_rings = 0"]
    assert out[-1] == f"edges_ring16 = {COUNTS[16]}"

    assert measure.main(["response", "macro.txt", "--folder", str(tmp_path), "--table"]) == 0
    table = capsys.readouterr().out.splitlines()
    assert table[1].split() == ["0", str(COUNTS[0]), str(COUNTS[0]), str(consistent_bits(COUNTS)[0])]
    assert table[-1].startswith("response 0x") and "0 errors" in table[-1] and table[-1].endswith("0 rings at 4095")

    halved = [count // 2 for count in COUNTS]
    data = macro_record(halved, consistent_bits(halved), edges=COUNTS)
    write_wrdata(tmp_path / "macro.txt", data.pop("time"), {f"v({name})": v for name, v in data.items()})
    assert measure.main(["response", "macro.txt", "--folder", str(tmp_path), "--table"]) == 1
    table = capsys.readouterr().out.splitlines()
    assert table[17].split() == ["16", str(COUNTS[16] // 2), str(COUNTS[16])]
    assert "17 errors (0 response bits against the counts, 17 rings silent" in table[-1]

    t = np.arange(round(STOP / DT) + 1) * DT
    rings = {f"ro{ring}": settling_ring(t, 0.5e-6, LATE)[0] for ring in range(16)}
    write_wrdata(tmp_path / "settle.txt", t, rings)
    assert measure.main(["settle", "settle.txt", "--folder", str(tmp_path), "--vth", "0.6", "--enable", "200n"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no column ro16" in captured.err
