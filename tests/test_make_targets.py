import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = "iverilog -g2012"
LAYOUT = "layout/rp_array.py build/layout/rp_array.gds"
EXTRACT = "signoff extract signoff/rp_array.toml rp_array"
PACKAGES = "import numpy, gdstk"


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    # the sources that make reads, and no build folder
    folder = tmp_path_factory.mktemp("clone")
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("rtl", "layout", "scripts"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    assert not (folder / "build").exists()
    return folder


def dry_run(folder, *arguments):
    result = subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, text):
    found = [index for index, line in enumerate(lines) if text in line]
    assert found, f"no line with {text!r} in:\n" + "\n".join(lines)
    return found[0]


@pytest.mark.parametrize("arguments, placed, needs", [
    (["sim", "RANGE=low", "CORNER=typ", "CYCLES=32"], "signoff sim signoff/rhoprint.toml macro", [LOGIC, LAYOUT]),
    (["sim", "SEED=3"], "--simulate build/sim/low_typ_32_3", [LOGIC, LAYOUT, EXTRACT]),
    (["model-check"], "signoff sim signoff/rhoprint.toml model", [LOGIC, LAYOUT]),
    (["model-check", "SEED=2"], "scripts/model_bench.py --chip 2", [LOGIC, LAYOUT, EXTRACT]),
    (["signoff"], "signoff run signoff/rhoprint.toml", [LOGIC, LAYOUT]),
    (["puf"], "scripts/puf.py --simulate", [LOGIC]),
    (["mc"], "scripts/mc.py", []),
    (["isolation"], "scripts/isolation.py", []),
    (["pex"], EXTRACT, [LAYOUT]),
    (["test"], "-m pytest -q", [LOGIC, LAYOUT, "import pytest"]),
    (["drc"], "signoff run signoff/rp_array.toml --only drc", [LAYOUT]),
])
def test_target_builds_what_it_places(clone, arguments, placed, needs):
    lines = dry_run(clone, *arguments)
    used = first(lines, placed)
    assert first(lines, PACKAGES) < used
    for text in needs:
        assert first(lines, text) < used


def test_built_files_are_not_rebuilt(clone, tmp_path):
    # with the image and the layout newer than their sources, signoff is called at once
    folder = tmp_path / "built"
    shutil.copytree(clone, folder)
    for path in ("build/logic/rp_logic.vvp", "build/layout/rp_array.gds"):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text("")
    lines = dry_run(folder, "signoff")
    assert not any(LOGIC in line or LAYOUT in line for line in lines)
    assert any("signoff run signoff/rhoprint.toml" in line for line in lines)
