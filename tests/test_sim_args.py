import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sim_args.py"
sys.path.insert(0, str(SCRIPT.parent))

import model_runs  # noqa: E402
import sim_args  # noqa: E402


def test_accepted():
    assert sim_args.problems("low", "typ", "32") == []
    assert sim_args.problems("high", "slow", "1") == []
    assert sim_args.problems("low", "fast", "511") == []
    assert sim_args.problems("low", "typ", "32", "0") == []
    assert sim_args.problems("low", "typ", "32", "1") == []
    assert sim_args.problems("high", "typ", "8", "40") == []
    assert sim_args.problems("high", "typ", "8", "41") == []
    assert sim_args.problems("low", "fast", "8", "2147483647") == []


def test_refused():
    assert len(sim_args.problems("medium", "typ", "32")) == 1
    assert len(sim_args.problems("low", "nokit", "32")) == 1
    for cycles in ("0", "512", "-1", "3.5", "", "32x"):
        assert len(sim_args.problems("low", "typ", cycles)) == 1
    assert len(sim_args.problems("LOW", "TYP", "0")) == 3
    for seed in ("2147483648", "-1", "01", "1.0", "", "x", " 1"):
        assert len(sim_args.problems("low", "typ", "32", seed)) == 1
    assert len(sim_args.problems("LOW", "TYP", "0", "099")) == 4


def test_usage():
    assert sim_args.main(["low", "typ", "32", "1"]) == 0
    assert sim_args.main(["low", "typ", "32", "41"]) == 0
    assert sim_args.main(["low", "typ", "32", "01"]) == 1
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


def fake_kit(folder, sections):
    folder.mkdir(parents=True, exist_ok=True)
    for name, names in sections.items():
        (folder / name).write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in names))
    return folder


def test_mismatch_header_follows_the_corner(tmp_path):
    models = fake_kit(tmp_path, {"cornerMOSlv.lib": ["mos_tt", "mos_tt_mismatch", "mos_ss_mismatch"],
                                 "cornerRES.lib": ["res_typ_mismatch", "res_wcs_mismatch"],
                                 "cornerCAP.lib": ["cap_typ_mismatch", "cap_wcs_mismatch"]})
    typical = sim_args.mismatch_header("typ", 7, models)
    assert typical[:3] == [f".lib {models}/cornerMOSlv.lib mos_tt_mismatch", f".lib {models}/cornerRES.lib res_typ_mismatch",
                           f".lib {models}/cornerCAP.lib cap_typ_mismatch"]
    assert typical[3:] == [".option seed=7", ".temp 27", ".param vdd=1.2", ".param vddd=1.2"]
    slow = sim_args.mismatch_header("slow", 41, models)
    assert slow[0].endswith("mos_ss_mismatch") and slow[1].endswith("res_wcs_mismatch")
    assert slow[3:] == [".option seed=41", ".temp 0", ".param vdd=1.08", ".param vddd=1.08"]


def test_corner_without_mismatch_stops(tmp_path):
    models = fake_kit(tmp_path, {"cornerMOSlv.lib": ["mos_ff", "mos_tt_mismatch"],
                                 "cornerRES.lib": ["res_bcs_mismatch"], "cornerCAP.lib": ["cap_bcs_mismatch"]})
    with pytest.raises(sim_args.SimError, match="CORNER=fast cannot be drawn with mismatch.*mos_ff_mismatch"):
        sim_args.mismatch_header("fast", 3, models)
    with pytest.raises(sim_args.SimError, match="cannot read"):
        sim_args.mismatch_header("typ", 3, tmp_path / "missing")


def test_macro_deck_sets_range_and_cycles(tmp_path):
    netlist = tmp_path / "rp_array.spice"
    text = model_runs.macro_deck([".option seed=5"], netlist, "high", 17)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == ".option seed=5"
    assert [line for line in lines if line.startswith(".param range=")] == [".param range=1 cycles=17"]
    assert f".include {netlist}" in lines
    assert not any(line.startswith(".include spice/") or "$ROOT" in line for line in lines)
    assert "range=0 cycles=3" in model_runs.macro_deck([], netlist, "low", 3)


def test_simulate_refuses_chip_zero():
    assert sim_args.main(["low", "typ", "32", "0", "--simulate", "unused"]) == 1
