import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import isolation  # noqa: E402
from chip import ChipError  # noqa: E402
from isolation import deviations  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_deviation_sign_and_size():
    together = [20.2e6, 19.8e6]
    alone = [20.0e6, 20.0e6]
    assert deviations(together, alone) == pytest.approx([0.01, -0.01])
    assert deviations(alone, together) == pytest.approx([20.0 / 20.2 - 1, 20.0 / 19.8 - 1])


def test_deviation_rejects_bad_sets():
    with pytest.raises(MeasureError):
        deviations([20e6, 21e6], [20e6])
    with pytest.raises(MeasureError):
        deviations([20e6, 0.0], [20e6, 21e6])
    with pytest.raises(MeasureError):
        deviations([20e6, np.nan], [20e6, 21e6])


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("x")]


def test_array_keeps_the_instances_and_stops_the_others():
    original = isolation.ARRAY.read_text()
    text = isolation.array_text(5)
    assert instances(text) == instances(original)
    enabled = [line for line in text.splitlines() if line.startswith("xring") and " en " in line]
    assert enabled == ["xring5 vdda vss vbn vbp en ro5 rp_ring"]
    assert "xring4 vdda vss vbn vbp vss ro4 rp_ring" in text
    assert f".include {isolation.ARRAY.parent / 'rp_ring.sp'}" in text
    together = isolation.array_text(None)
    assert sum(1 for line in together.splitlines() if line.startswith("xring") and " en " in line) == 17


def test_array_refuses_an_unknown_netlist(tmp_path):
    source = tmp_path / "rp_array.sp"
    source.write_text("\n".join(line for line in isolation.ARRAY.read_text().splitlines()
                                if not line.startswith("xring16")))
    with pytest.raises(ChipError, match="16 ring slices"):
        isolation.array_text(3, source)


def test_probes_name_every_ring_transistor():
    probes = isolation.draw_probes()
    assert len(probes) == 17 * 30
    assert "print @n.xmacro.xanalog.xarray.xring0.xns1.nsg13_lv_nmos[delvto]" in probes
    assert "print @n.xmacro.xanalog.xarray.xring16.xps3.nsg13_lv_pmos[delvto]" in probes


def test_probes_go_ahead_of_the_runs():
    text = "* title\nx1 a b c\n.control\ntran 1n 10n\n.endc\n.end\n"
    assert isolation.with_probes(text, ["print a"]) == "* title\nx1 a b c\n.control\nprint a\ntran 1n 10n\n.endc\n.end\n"
    assert "tran" not in isolation.with_probes(text, ["print a"], stop=True)
    with pytest.raises(ChipError):
        isolation.with_probes("* title\n.end\n", ["print a"])


LOG = """@n.xmacro.xanalog.xarray.xring0.xns1.nsg13_lv_nmos[delvto] = 2.186835e-03
@n.xmacro.xanalog.xarray.xring16.xps3.nsg13_lv_pmos[delvto] = -3.02958e-03
"""


def test_same_draw_compares_every_offset():
    reference = isolation.drawn(LOG)
    assert reference == {"xanalog.xarray.xring0.xns1.nsg13_lv_nmos": 2.186835e-03,
                         "xanalog.xarray.xring16.xps3.nsg13_lv_pmos": -3.02958e-03}
    isolation.same_draw(reference, isolation.drawn(LOG))
    with pytest.raises(ChipError, match="1 of 2"):
        isolation.same_draw(reference, isolation.drawn(LOG.replace("-3.02958e-03", "-3.02959e-03")))
    with pytest.raises(ChipError, match="different transistors"):
        isolation.same_draw(reference, isolation.drawn(LOG.splitlines()[0]))
    with pytest.raises(ChipError):
        isolation.drawn("Circuit: rhoprint\n")
    with pytest.raises(ChipError):
        isolation.drawn(LOG.replace("2.186835e-03", "2.18x"))


def test_netlist_replaces_the_array(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = isolation.netlist(tmp_path, 2)
    assert tmp_path / "rp_array.sp" in netlist and isolation.ARRAY not in netlist
    assert "xring2 vdda vss vbn vbp en ro2 rp_ring" in (tmp_path / "rp_array.sp").read_text()
    monkeypatch.setattr(isolation.chip, "kit_netlist", lambda: [tmp_path / "other_array.sp"])
    with pytest.raises(ChipError, match="no ring can be stopped"):
        isolation.netlist(tmp_path, 2)
