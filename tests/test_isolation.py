import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from isolation import deck, deviations  # noqa: E402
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


def test_deck_enables_one_ring(monkeypatch, tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = deck(3, 5, 2.5e-6)
    enabled = [line for line in text.splitlines() if line.startswith("xring") and " ring_en " in line]
    assert enabled == ["xring5 vdda 0 vbn vbp ring_en ro5 rp_ring"]
    assert ".option seed=3" in text
    together = deck(3, None, 2.5e-6)
    assert sum(1 for line in together.splitlines() if line.startswith("xring") and " ring_en " in line) == 17
