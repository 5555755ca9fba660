import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import count_noise  # noqa: E402
import model_bench  # noqa: E402
import model_runs  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


def ring_record(path, frequencies, stop, delay, ramp=None, step=0.05e-9):
    # square waves that rest high and fall first at ENABLE + delay, each ring at its own frequency,
    # times a share of that frequency from ramp(time since enable) when given
    t = np.arange(0, stop, step)
    columns = []
    for frequency in frequencies:
        since = np.clip(t - model_runs.ENABLE - delay, 0, None)
        if ramp is None:
            phase = frequency * since
        else:
            rate = frequency * ramp(t - model_runs.ENABLE)
            phase = np.concatenate([[0], np.cumsum(rate[1:] * np.diff(t))])
            phase = np.where(t >= model_runs.ENABLE + delay, phase - np.interp(model_runs.ENABLE + delay, t, phase), 0)
        level = np.where(t < model_runs.ENABLE + delay, VDD, np.where((phase % 1) < 0.5, 0, VDD))
        columns.append(level)
    names = " ".join(f"ro{ring}" for ring in range(len(frequencies)))
    rows = "\n".join(" ".join(f"{value:.6g}" for value in row) for row in np.column_stack([t] + columns))
    path.write_text(f"time {names}\n{rows}\n")


def test_block_figures_finals_delay_and_settling(tmp_path):
    frequencies = [13e6 + 0.05e6 * ring for ring in range(17)]
    frequencies[3] = 12.5e6
    path = tmp_path / "block_low.txt"
    ring_record(path, frequencies, model_runs.BLOCK["low"]["stop"], 400e-9, step=0.5e-9)
    finals, delay, points = model_runs.block_figures(path, "low", VDD)
    assert np.allclose(finals, frequencies, rtol=2e-3)
    assert finals[3] < finals[2] and finals[3] < finals[4]
    assert delay == pytest.approx(400e-9, abs=1e-9)
    assert all(share == pytest.approx(1, abs=3e-3) for _, share in points)


def test_block_figures_sees_a_rising_frequency(tmp_path):
    path = tmp_path / "block_low.txt"

    def ramp(since):
        return np.where(since < 1e-6, 0.5 + 0.5 * np.clip(since, 0, None) / 1e-6, 1.0)

    ring_record(path, [13e6] * 17, model_runs.BLOCK["low"]["stop"], 300e-9, ramp=ramp, step=0.5e-9)
    finals, _, points = model_runs.block_figures(path, "low", VDD)
    assert np.allclose(finals, 13e6, rtol=2e-3)
    times = np.array([time for time, _ in points])
    shares = np.array([share for _, share in points])
    early = shares[times < 0.6e-6]
    assert early.size and early.max() < 0.85
    assert shares[times > 1.2e-6] == pytest.approx(1, abs=8e-3)


def test_block_figures_fails_on_a_stopped_ring(tmp_path):
    path = tmp_path / "block_low.txt"
    frequencies = [13e6] * 17
    frequencies[5] = 0.2e6
    ring_record(path, frequencies, model_runs.BLOCK["low"]["stop"], 300e-9, step=0.5e-9)
    with pytest.raises(model_runs.ModelError, match="ring 5"):
        model_runs.block_figures(path, "low", VDD)


def test_block_figures_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "block_low.txt"
    path.write_text("time ro0\n0 1.2\n1e-9 zero\n")
    with pytest.raises(MeasureError):
        model_runs.block_figures(path, "low", VDD)
    with pytest.raises(MeasureError):
        model_runs.block_figures(tmp_path / "missing.txt", "low", VDD)


def noise_files(folder, density_n, density_p):
    for polarity, density in (("n", density_n), ("p", density_p)):
        rows = "\n".join(f"{frequency:.6e} {density * 1e3:.6e}" for frequency in np.logspace(4, 9, 51))
        (folder / f"noise_{polarity}.txt").write_text(f"frequency onoise_spectrum\n{rows}\n")


def test_jitter_from_a_known_density(tmp_path):
    noise_files(tmp_path, 3e-13, 3e-13)
    log = "current_n = 3.0e-07\ncurrent_p = 3.0e-07\n"
    sigma, currents, densities = model_runs.jitter(tmp_path, log, 13e6)
    edge = 1 / (6 * 13e6)
    expected = math.sqrt(6 * (3e-13) ** 2 * edge / 2) / 3e-7
    assert sigma == pytest.approx(expected, rel=1e-3)
    assert densities["n"] == pytest.approx(3e-13, rel=1e-3)

    # twice the density doubles the jitter, and twice the current halves it
    noise_files(tmp_path, 6e-13, 6e-13)
    assert model_runs.jitter(tmp_path, log, 13e6)[0] == pytest.approx(2 * expected, rel=1e-3)
    noise_files(tmp_path, 3e-13, 3e-13)
    log = "current_n = 6.0e-07\ncurrent_p = 6.0e-07\n"
    assert model_runs.jitter(tmp_path, log, 13e6)[0] == pytest.approx(expected / 2, rel=1e-3)


def test_jitter_fails_without_a_current_or_a_started_reference(tmp_path):
    noise_files(tmp_path, 3e-13, 3e-13)
    with pytest.raises(model_runs.ModelError, match="current_p"):
        model_runs.jitter(tmp_path, "current_n = 3.0e-07\n", 13e6)
    with pytest.raises(model_runs.ModelError, match="did not start"):
        model_runs.jitter(tmp_path, "current_n = 1e-12\ncurrent_p = 3e-07\n", 13e6)
    (tmp_path / "noise_p.txt").write_text("frequency onoise_spectrum\n1e4\n")
    with pytest.raises((model_runs.ModelError, ValueError)):
        model_runs.jitter(tmp_path, "current_n = 3.0e-07\ncurrent_p = 3.0e-07\n", 13e6)


def own_noise_files(folder, flicker, white):
    frequencies = np.logspace(0, 9, 91)
    for polarity in "np":
        density = np.sqrt(flicker[polarity] / frequencies + white[polarity])
        rows = "\n".join(f"{f:.8e} {value * 1e3:.8e}" for f, value in zip(frequencies, density))
        (folder / f"own_noise_{polarity}.txt").write_text(f" frequency       onoise_spectrum\n{rows}\n")


OWN_LOG = "current_n = 3.0e-07\ncurrent_p = 2.0e-07\nown_current_n = 3.001e-07\nown_current_p = 2.0e-07\n"


def test_count_noise_from_known_own_noise(tmp_path):
    flicker, white = {"n": 3e-20, "p": 4e-20}, {"n": 8e-26, "p": 9e-26}
    own_noise_files(tmp_path, flicker, white)
    window = 256 * model_runs.PERIOD
    figures, fits, h, level = model_runs.count_noise_figures(tmp_path, OWN_LOG, 20e6, window)
    assert fits["n"][0] == pytest.approx(3e-20, rel=1e-4) and fits["p"][1] == pytest.approx(9e-26, rel=1e-4)
    assert h == pytest.approx((3e-20 / 3.001e-7**2 + 4e-20 / 2e-7**2) / 12, rel=1e-4)
    counts = 20e6 * window
    expected = 2 * counts * math.sqrt(h * count_noise.flicker_weight(window, 1.0))
    assert figures["flicker_1s"] == pytest.approx(expected, rel=2e-3)
    assert figures["white_10y"] == pytest.approx(2 * counts * math.sqrt(level / (2 * window)), rel=1e-4)


def test_count_noise_fails_on_a_missing_gate_or_file(tmp_path):
    own_noise_files(tmp_path, {"n": 3e-20, "p": 4e-20}, {"n": 8e-26, "p": 9e-26})
    window = 256 * model_runs.PERIOD
    with pytest.raises(model_runs.ModelError, match="gate was not set"):
        model_runs.count_noise_figures(tmp_path, OWN_LOG.replace("own_current_p = 2.0e-07", "own_current_p = 1e-12"),
                                        20e6, window)
    with pytest.raises(model_runs.ModelError, match="no own_current_n"):
        model_runs.count_noise_figures(tmp_path, "current_n = 3.0e-07\ncurrent_p = 2.0e-07\n", 20e6, window)
    (tmp_path / "own_noise_p.txt").write_text("frequency onoise_spectrum\n1 2e-7\n10 zero\n")
    with pytest.raises(model_runs.ModelError, match="own_noise_p"):
        model_runs.count_noise_figures(tmp_path, OWN_LOG, 20e6, window)
    (tmp_path / "own_noise_p.txt").unlink()
    with pytest.raises(model_runs.ModelError, match="own_noise_p"):
        model_runs.count_noise_figures(tmp_path, OWN_LOG, 20e6, window)


def test_noise_deck_sets_the_own_gates_and_sweeps_down(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    text = model_runs.noise_deck(tmp_path / "header.spice", tmp_path / "rp_array.spice", "low")
    lines = text.splitlines()
    assert lines.index("alter vgate_n dc = $&bias_n") < lines.index("op", lines.index("alter vgate_n dc = $&bias_n"))
    assert sum(line.startswith("noise v(") and " dec 10 1 1e+09" in line for line in lines) == 4
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == [
        "noise_n.txt", "noise_p.txt", "own_noise_n.txt", "own_noise_p.txt"]
    assert not any("klu" in line.lower() for line in lines)


def test_macro_deck_sets_range_and_cycles(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    low = model_bench.macro_deck(header, netlist, "low").splitlines()
    high = model_bench.macro_deck(header, netlist, "high").splitlines()
    assert ".param range=0 cycles=32" in low
    assert ".param range=1 cycles=8" in high
    assert low[1] == f".include {header}"
    assert f".include {netlist}" in low
    assert not any(line.startswith(".include spice/") for line in low)
    assert not any("$ROOT" in line for line in low)


def test_block_deck_method_and_step_cap_per_range(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    low = model_runs.block_deck(header, netlist, "low").splitlines()
    high = model_runs.block_deck(header, netlist, "high").splitlines()
    assert ".option method=trap xmu=0.49" in low
    assert ".option method=trap xmu=0.49" in high
    assert not any(line.startswith(".option method=gear") for line in low + high)
    low_tran = [line.split() for line in low if line.startswith("tran ")]
    high_tran = [line.split() for line in high if line.startswith("tran ")]
    assert len(low_tran) == 1 and len(high_tran) == 1
    assert float(low_tran[0][4]) == pytest.approx(0.5e-9)
    assert float(high_tran[0][4]) == pytest.approx(0.05e-9)
    assert float(high_tran[0][2]) == pytest.approx(model_runs.ENABLE + 3.1e-6)


def test_macro_deck_caps_the_high_range_step(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = model_bench.macro_deck(header, netlist, "high")
    assert ".option method=gear" in text.splitlines()
    assert "{step_cap}" in next(line for line in text.splitlines() if line.startswith(".tran "))


def test_block_deck_raises_range_with_the_enables(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    for name, level in (("low", "{0*vddd}"), ("high", "{1*vddd}")):
        lines = model_runs.block_deck(header, netlist, name).splitlines()
        enable = next(line for line in lines if line.startswith("venable "))
        range_source = next(line for line in lines if line.startswith("vrange "))
        assert enable.split("pwl(")[1].split()[:4] == range_source.split("pwl(")[1].split()[:4]
        assert range_source.endswith(f"{level})")


def test_statistics_read_timepoints_analysis_and_cpu_time():
    log = ("Transient timepoints = 1234\nTotal analysis time (seconds) = 56.5\n"
           "CPU time of ngspice (seconds) = 40.25\n")
    assert model_runs.statistics(log) == {"timepoints": 1234, "analysis_s": 56.5, "cpu_s": 40.25}
    missing = model_runs.statistics("Transient timepoints = 10\n")
    assert missing["timepoints"] == 10 and math.isnan(missing["cpu_s"])


def test_ngspice_run_logs_its_cpu_time(tmp_path):
    text = "\n".join(["* cpu time check", "v1 a 0 pulse(0 1 1n 1n 1n 4n 10n)", "r1 a 0 1k",
                      ".control", "tran 0.1n 2u", "rusage all", ".endc", ".end", ""])
    log = model_runs.ngspice(tmp_path, "check", text)
    figures = model_runs.statistics(log)
    assert figures["timepoints"] > 1000
    assert 0 <= figures["cpu_s"] < 60
