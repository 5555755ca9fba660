import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import chip  # noqa: E402
from chip import ChipError  # noqa: E402

DT = 0.05e-9
TIMING = chip.Timing(enable=5e-9, settle=100e-9, window=300e-9)
BASE = [20e6 * (1 + 0.01 * ring) for ring in range(chip.RINGS)]
NAMES = [condition.name for condition in chip.CONDITIONS]


# synthetic chip output

def ring_wave(t, early, late, vdd, switch=60e-9):
    # faster start-up cycles before switch, then the settled frequency
    phase = np.where(t < switch, early * t, early * switch + late * (t - switch))
    return np.where(np.mod(phase, 1) < 0.3, vdd, 0.0)


def write_condition(path, frequencies, vdd, drop=None):
    t = np.arange(round(TIMING.stop / DT) + 1) * DT
    names, columns = ["time"], [t]
    for ring, f in enumerate(frequencies):
        if ring == drop:
            continue
        names.append(f"v({chip.PROBE.format(ring=ring)})")
        columns.append(ring_wave(t, 1.3 * f, f, vdd))
    np.savetxt(path, np.column_stack(columns), fmt="% .9e", header=" ".join(names), comments=" ")


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_ring_frequencies_known(tmp_path, vdd):
    path = tmp_path / "condition0.txt"
    write_condition(path, BASE, vdd)
    f = chip.ring_frequencies(path, vdd, TIMING)
    assert f == pytest.approx(BASE, rel=2e-4)


def test_ring_frequencies_skip_the_start_up(tmp_path):
    path = tmp_path / "condition0.txt"
    write_condition(path, BASE, 1.2)
    early = chip.Timing(enable=5e-9, settle=0, window=TIMING.window + TIMING.settle)
    assert chip.ring_frequencies(path, 1.2, early)[0] > 1.01 * BASE[0]


def test_ring_frequencies_fail_on_missing_or_garbled_input(tmp_path):
    path = tmp_path / "condition0.txt"
    with pytest.raises(ChipError, match="cannot read"):
        chip.ring_frequencies(path, 1.2, TIMING)
    write_condition(path, BASE, 1.2, drop=7)
    with pytest.raises(ChipError, match="ring 7"):
        chip.ring_frequencies(path, 1.2, TIMING)
    write_condition(path, BASE, 1.2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:]))
    with pytest.raises(ChipError, match="not a number"):
        chip.ring_frequencies(path, 1.2, TIMING)
    path.write_text("\n".join(lines[:200]))
    with pytest.raises(ChipError, match="not inside the record"):
        chip.ring_frequencies(path, 1.2, TIMING)


def test_stopped_ring_fails(tmp_path):
    path = tmp_path / "condition0.txt"
    frequencies = list(BASE)
    frequencies[16] = 2e6
    write_condition(path, frequencies, 1.2)
    with pytest.raises(ChipError, match="ring 16"):
        chip.ring_frequencies(path, 1.2, TIMING)


# draw check

@pytest.mark.parametrize("worst", [3, 12])
def test_draw_error_takes_worst_ring(worst):
    repeat = np.array(BASE)
    repeat[3] *= 1 + 2e-5
    repeat[12] *= 1 - 2e-5
    repeat[worst] = BASE[worst] * (1 - 3e-3 if worst == 3 else 1 + 3e-3)
    assert chip.draw_error(BASE, repeat) == pytest.approx(3e-3, rel=1e-6)
    assert chip.draw_error(repeat, BASE) == pytest.approx(3e-3, rel=1e-2)


def test_draw_error_of_same_draw_is_zero():
    assert chip.draw_error(BASE, list(BASE)) == 0


def test_draw_error_fails_on_bad_input():
    with pytest.raises(ChipError):
        chip.draw_error(BASE, BASE[:-1])
    with pytest.raises(ChipError):
        chip.draw_error(BASE, [0.0] + BASE[1:])


# rusage of each condition

def rusage(points, rejected, iterations):
    return (f"Transient timepoints = {points}\nRejected timepoints = {rejected}\n"
            f"Transient iterations = {iterations}\nTransient analysis time = 1.5\n")


def test_condition_statistics_are_differences():
    log = ("noise before\n"
           "condition 0 nominal done\n" + rusage(1000, 100, 5000)
           + "condition 1 1v08_0c done\n" + rusage(2100, 230, 11000))
    first, second = chip.condition_statistics(log, [15.0, 32.5], 2)
    assert first == {"timepoints": 1000, "rejected": 100, "iterations": 5000, "cpu_s": 15.0}
    assert second == {"timepoints": 1100, "rejected": 130, "iterations": 6000, "cpu_s": 17.5}


def test_condition_statistics_fail_on_missing_condition_or_figure():
    log = "condition 0 nominal done\n" + rusage(1000, 100, 5000)
    with pytest.raises(ChipError, match="expected 0 to 1"):
        chip.condition_statistics(log, [15.0], 2)
    with pytest.raises(ChipError, match="expected 0 to 0"):
        chip.condition_statistics(log, [], 1)
    with pytest.raises(ChipError, match="Rejected timepoints"):
        chip.condition_statistics(log.replace("Rejected", "Refused"), [15.0], 1)
    with pytest.raises(ChipError, match="expected 0 to 0"):
        chip.condition_statistics("", [15.0], 1)


# deck

@pytest.fixture
def kit(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def test_header_selects_mismatch_sections_and_seed(kit):
    mismatch = chip.kit_header(7)
    assert [line.split()[-1] for line in mismatch[:3]] == ["mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch"]
    assert mismatch[3:] == [".option seed=7"]
    plain = chip.kit_header(0)
    assert [line.split()[-1] for line in plain] == ["mos_tt", "res_typ", "cap_typ"]


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ChipError, match="no ihp-sg13g2"):
        chip.kit_header(1)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ChipError, match="PDK_ROOT"):
        chip.kit_netlist()


def test_stop_matches_the_deck():
    timing = chip.Timing(enable=5e-9, settle=150e-9, window=150e-9)
    assert timing.stop == 3.05e-7
    assert "tran 6.1e-09 3.05e-07" in chip.deck([], [], chip.CONDITIONS[:1], timing, False)


def test_deck_runs_every_condition_from_outside_header():
    text = chip.deck([".include header.spice"], [Path("netlist.spice")], chip.CONDITIONS, TIMING, False)
    assert ".include header.spice" in text and ".include netlist.spice" in text
    assert ".lib" not in text
    assert text.count("\ntran ") == len(chip.CONDITIONS)
    assert "alter vdda dc = 1.08" in text and "alter vddd dc = 1.32" in text
    assert "option temp = 0" in text and "option temp = 70" in text
    assert "alter vrange dc = 0" in text
    high = chip.deck([], [], chip.CONDITIONS[:1], TIMING, True)
    assert "alter vrange dc = 1.2" in high


def test_deck_loads_every_counter_clock_with_a_plain_capacitor_in_the_low_range():
    text = chip.deck([], [], chip.MEASURED, TIMING, False)
    loads = [line.split() for line in text.splitlines() if line.startswith("cload")]
    assert [fields[1:3] for fields in loads] == [[f"ck{ring}", "0"] for ring in range(chip.RINGS)]
    assert {float(fields[3]) for fields in loads} == {10e-12}
    assert [line.split()[0] for line in text.splitlines() if line.lower().startswith("x")] == ["xmacro"]
    assert "cload" not in chip.deck([], [], chip.MEASURED, TIMING, True)


def test_clock_load_can_be_set_or_taken_off():
    unloaded = chip.deck([], [], chip.MEASURED, TIMING, False, load=0)
    assert "cload" not in unloaded
    loads = [line.split()[3] for line in chip.deck([], [], chip.MEASURED, TIMING, True, load=2e-12).splitlines()
             if line.startswith("cload")]
    assert loads == ["2e-12"] * chip.RINGS
    with pytest.raises(SystemExit):
        chip.main(["1", "--clock-load=-1p"])
    with pytest.raises(SystemExit):
        chip.main(["1", "--clock-load", "ten"])


# conditions run

def fake_ngspice(frequencies):
    def run(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        names = [line[2:] for line in text.splitlines() if line.startswith("* ") and line[2:] in NAMES]
        log = ""
        for index, name in enumerate(names):
            condition = chip.CONDITIONS[NAMES.index(name)]
            write_condition(folder / f"condition{index}.txt", frequencies[name], condition.vdd)
            log += f"condition {index} {name} done\n" + rusage(1000 * (index + 1), 10, 5000 * (index + 1))
        (folder / "run.log").write_text(log)
        return 0, 8.0 * len(names) + 2, [8.0 * (index + 1) for index in range(len(names))]
    return run


def test_simulate_runs_the_repeat_only_when_asked(tmp_path, monkeypatch, kit):
    frequencies = {name: BASE for name in NAMES}
    monkeypatch.setattr(chip, "run_ngspice", fake_ngspice(frequencies))
    rows, _, drift = chip.simulate(1, tmp_path / "five", TIMING, False)
    assert [condition.name for condition, _, _ in rows] == NAMES[:-1]
    assert drift is None
    assert chip.measured_cpu(rows) == 40.0
    rows, _, drift = chip.simulate(1, tmp_path / "six", TIMING, False, repeat=True)
    assert [condition.name for condition, _, _ in rows] == NAMES
    assert drift == pytest.approx(0, abs=1e-6)
    assert chip.measured_cpu(rows) == 40.0


def test_simulate_reports_a_new_draw(tmp_path, monkeypatch, kit):
    frequencies = {name: BASE for name in NAMES}
    frequencies["repeat"] = [f * 1.01 for f in BASE]
    monkeypatch.setattr(chip, "run_ngspice", fake_ngspice(frequencies))
    _, _, drift = chip.simulate(1, tmp_path, TIMING, False, repeat=True)
    assert drift == pytest.approx(1e-2, rel=0.05)


def test_simulate_names_the_dead_ring_and_the_time_spent(tmp_path, monkeypatch, kit):
    frequencies = {name: BASE for name in NAMES}
    frequencies["1v08_0c"] = BASE[:5] + [2e6] + BASE[6:]
    monkeypatch.setattr(chip, "run_ngspice", fake_ngspice(frequencies))
    with pytest.raises(ChipError, match=r"condition1.txt, ring 5: .*\(40.0 CPU s over the 5 conditions\)"):
        chip.simulate(1, tmp_path, TIMING, False, repeat=True)


def test_low_range_deck_carries_its_step_and_options():
    text = chip.deck([], [], chip.MEASURED, chip.TIMING["low"], False, chip.OPTIONS["low"])
    assert "option xmu=0.47 noopiter" in text.splitlines()
    assert text.count("\ntran 7e-10 4.05e-07\n") == len(chip.MEASURED)
    high = chip.deck([], [], chip.MEASURED, chip.TIMING["high"], True, chip.OPTIONS["high"])
    assert "option xmu=0.49" in high.splitlines() and "noopiter" not in high
    assert high.count("\ntran 2.5e-10 1.05e-07\n") == len(chip.MEASURED)
