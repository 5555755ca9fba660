import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = ROOT / "tests" / "cases"

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "TopMetal2": (134, 0),
}


def build(case, folder):
    """Turn a case of rectangles (layer x0 y0 x1 y1 in um) into a GDS."""
    cell = gdstk.Cell("case")
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, *corners = line.split()
        x0, y0, x1, y1 = map(float, corners)
        layer, datatype = LAYERS[name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{case}.gds"
    library.write_gds(str(path))
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)


def tie_distance(output):
    match = re.search(r"farthest point ([\d.]+) um", output)
    assert match, output
    return float(match.group(1))


def smallest(output, layer, width):
    match = re.search(rf"{layer}: beside lines wider than {width} um.*smallest ([\d.]+) um", output)
    assert match, output
    return float(match.group(1))


# latch-up tie distance

def test_tie_distance_along_the_row(tmp_path):
    result = run(build("lu_tie_near", tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert tie_distance(result.stdout) == pytest.approx(14.0, abs=0.01)


def test_tie_distance_to_a_corner(tmp_path):
    result = run(build("lu_tie_diagonal", tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert tie_distance(result.stdout) == pytest.approx(14.142, abs=0.01)


def test_tie_too_far_fails(tmp_path):
    result = run(build("lu_tie_far", tmp_path))
    assert result.returncode == 1
    assert tie_distance(result.stdout) == pytest.approx(24.0, abs=0.01)
    assert "LU.b" in result.stdout and "VIOLATION" in result.stdout


def test_uncontacted_tie_ties_nothing(tmp_path):
    result = run(build("lu_tie_uncontacted", tmp_path))
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


# wide-metal spacing

def test_metal1_space_beside_rail_fails(tmp_path):
    result = run(build("metal1_wide_space", tmp_path))
    assert result.returncode == 1
    assert smallest(result.stdout, "Metal1", "0.3") == pytest.approx(0.20, abs=1e-3)
    assert "space 0.200 um over 2.000 um" in result.stdout


def test_metal1_clear_space_and_short_run_pass(tmp_path):
    result = run(build("metal1_wide_clear", tmp_path))
    assert result.returncode == 0, result.stdout
    assert smallest(result.stdout, "Metal1", "0.3") == pytest.approx(0.25, abs=1e-3)


def test_metal2_narrow_line_is_not_wide(tmp_path):
    result = run(build("metal2_narrow", tmp_path))
    assert result.returncode == 0, result.stdout
    assert "Metal2: beside lines wider than 0.39 um over a run above 1 um, 0 wide edges" in result.stdout


def test_metal2_space_beside_wide_line_fails(tmp_path):
    result = run(build("metal2_wide_space", tmp_path))
    assert result.returncode == 1
    assert smallest(result.stdout, "Metal2", "0.39") == pytest.approx(0.23, abs=1e-3)


def test_metal3_plane_needs_wide_space(tmp_path):
    result = run(build("metal3_plane_space", tmp_path))
    assert result.returncode == 1
    assert re.search(r"Metal3: beside lines wider than 0\.39 um .* ok", result.stdout)
    assert smallest(result.stdout, "Metal3", "10") == pytest.approx(0.5, abs=1e-3)


def test_topmetal2_bus_space_fails(tmp_path):
    result = run(build("topmetal2_wide_space", tmp_path))
    assert result.returncode == 1
    assert smallest(result.stdout, "TopMetal2", "5") == pytest.approx(4.0, abs=1e-3)


# inputs that can't be measured

def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    result = run(path)
    assert result.returncode == 2


def test_missing_cell_fails(tmp_path):
    result = run(build("metal2_narrow", tmp_path), "--cell", "rp_array")
    assert result.returncode == 2
    assert "no cell rp_array" in result.stderr
