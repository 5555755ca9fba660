import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import count_noise  # noqa: E402
from count_noise import NoiseError  # noqa: E402

LOW = 256 * 125e-9
HIGH = 32 * 125e-9
GRID = np.logspace(0, 9, 91)


def test_sine_and_cosine_integrals():
    # tabulated values, on both sides of the switch from series to asymptotic sums
    for x, si, ci in [(0.5, 0.493107418043067, -0.177784078806612), (1, 0.946083070367183, 0.337403922900968),
                      (10, 1.658347594218874, -0.045456433004455), (30, 1.566756540030351, -0.033032417282071),
                      (100, 1.562225466889056, -0.005148825142611)]:
        assert count_noise.sine_cosine_integrals(x) == pytest.approx((si, ci), abs=1e-9)
    for bad in (0, -1, math.nan, math.inf):
        with pytest.raises(NoiseError):
            count_noise.sine_cosine_integrals(bad)


def test_flicker_weight_matches_the_small_argument_form():
    # 3/2 - gamma - ln(2 pi T / tau) once the window is far shorter than tau
    for tau in (1, 86400, 3.156e7):
        expected = 1.5 - count_noise.EULER - math.log(2 * math.pi * LOW / tau)
        assert count_noise.flicker_weight(LOW, 1 / tau) == pytest.approx(expected, rel=1e-6)
    assert count_noise.flicker_weight(LOW, 1.0) == pytest.approx(9.43, abs=0.01)
    assert count_noise.flicker_weight(LOW, 1 / 3.156e7) == pytest.approx(26.70, abs=0.01)
    assert count_noise.flicker_weight(LOW, 1 / (10 * LOW)) == pytest.approx(1.404, abs=0.001)
    # numerically, from 1/(10 T)
    f = np.geomspace(1 / (10 * LOW), 1e4 / LOW, 400001)
    values = np.sinc(f * LOW) ** 2
    numeric = np.sum((values[1:] + values[:-1]) / 2 * np.diff(np.log(f)))
    assert count_noise.flicker_weight(LOW, 1 / (10 * LOW)) == pytest.approx(numeric, rel=1e-4)


def test_white_weight():
    assert count_noise.white_weight(LOW, 0) == pytest.approx(1 / (2 * LOW))
    assert count_noise.white_weight(HIGH, 0) == pytest.approx(1 / (2 * HIGH))
    # a read tau after the enrolment loses the band below 1/tau, where the weight is one
    assert count_noise.white_weight(LOW, 1.0) == pytest.approx(1 / (2 * LOW) - 1.0, rel=1e-9)
    f = np.linspace(1 / LOW, 2000 / LOW, 2000001)
    values = np.sinc(f * LOW) ** 2
    numeric = np.sum((values[1:] + values[:-1]) / 2 * np.diff(f)) + 1 / (2 * math.pi**2 * LOW**2 * f[-1])
    assert count_noise.white_weight(LOW, 1 / LOW) == pytest.approx(numeric, rel=1e-4)


def test_known_flicker_density_integrates_to_its_closed_form():
    # the band from 1 Hz to 1 GHz numerically, the tail below 1 Hz analytically
    coefficient = 3e-13
    excess = coefficient / GRID
    for tau in (1, 86400, 3.156e8):
        for window in (LOW, HIGH):
            got = count_noise.flicker_integral(GRID, excess, coefficient, window, 1 / tau)
            assert got == pytest.approx(coefficient * count_noise.flicker_weight(window, 1 / tau), rel=1e-3)


def spectra(flicker, white, grid=GRID):
    return {polarity: (grid, flicker[polarity] / grid + white[polarity]) for polarity in "np"}


def test_estimate_of_known_densities():
    # 1/f and white drain current noise on both polarities, against the closed forms by hand
    currents = {"n": 140e-9, "p": 150e-9}
    flicker = {"n": 2e-25, "p": 1e-25}
    white = {"n": 5e-26, "p": 4e-26}
    frequency = 20e6
    figures, fits, h, level = count_noise.estimate(spectra(flicker, white), currents, frequency, LOW)
    for polarity in "np":
        assert fits[polarity][0] == pytest.approx(flicker[polarity], rel=1e-6)
        assert fits[polarity][1] == pytest.approx(white[polarity], rel=1e-6)
    fractional_flicker = sum(flicker[p] / currents[p] ** 2 for p in "np") * 3 / 36
    fractional_white = sum(white[p] / currents[p] ** 2 for p in "np") * 3 / 6
    assert h == pytest.approx(fractional_flicker, rel=1e-9)
    assert level == pytest.approx(fractional_white, rel=1e-9)
    for name, tau in count_noise.TAUS.items():
        counts = frequency * LOW
        expected = math.sqrt(2 * 2 * counts**2 * fractional_flicker * count_noise.flicker_weight(LOW, 1 / tau))
        assert figures[f"flicker_{name}"] == pytest.approx(expected, rel=2e-3)
        expected = math.sqrt(2 * 2 * counts**2 * fractional_white * (1 / (2 * LOW) - 1 / tau))
        assert figures[f"white_{name}"] == pytest.approx(expected, rel=1e-4)


def test_white_part_is_twice_the_count_sigma_of_the_period_jitter():
    # the period jitter of six gated edges, counted over N periods by one ring once, against two rings
    # read twice: a factor of two in sigma
    currents = {"n": 140e-9, "p": 140e-9}
    white = {"n": 6e-26, "p": 6e-26}
    frequency = 20e6
    figures, *_ = count_noise.estimate(spectra({"n": 1e-30, "p": 1e-30}, white), currents, frequency, LOW,
                                       taus={"long": 1e12})
    edge = 1 / (6 * frequency)
    period = math.sqrt(sum(3 * white[p] * edge / 2 / currents[p] ** 2 for p in "np"))
    one_read = period * math.sqrt(frequency * LOW) * frequency
    assert figures["white_long"] == pytest.approx(2 * one_read, rel=1e-6)


def test_sigma_follows_density_window_and_frequency():
    currents = {"n": 140e-9, "p": 140e-9}
    flicker = {"n": 2e-25, "p": 2e-25}
    white = {"n": 5e-26, "p": 5e-26}
    base, *_ = count_noise.estimate(spectra(flicker, white), currents, 20e6, LOW)
    doubled, *_ = count_noise.estimate(spectra({p: 4 * v for p, v in flicker.items()},
                                               {p: 4 * v for p, v in white.items()}), currents, 20e6, LOW)
    faster, *_ = count_noise.estimate(spectra(flicker, white), currents, 40e6, LOW)
    for key in base:
        assert doubled[key] == pytest.approx(2 * base[key], rel=1e-6)
        assert faster[key] == pytest.approx(2 * base[key], rel=1e-6)
    # flicker grows with tau, white does not
    assert base["flicker_1s"] < base["flicker_1d"] < base["flicker_10y"]
    assert base["white_1s"] == pytest.approx(base["white_10y"], rel=1e-3)


def test_fit_refuses_what_is_not_flicker_and_white():
    f = GRID
    with pytest.raises(NoiseError, match="misses"):
        count_noise.fit(f, 1e-20 / f**2 + 1e-26, 1e6)
    with pytest.raises(NoiseError, match="four"):
        count_noise.fit(f, 1e-25 / f, 1.5)
    with pytest.raises(NoiseError):
        count_noise.fit(f, 1e-32 * f + 1e-26, 1e6)


@pytest.mark.parametrize("change", ["nan", "negative", "order", "short", "shape"])
def test_garbled_spectra_fail(change):
    f, s = GRID.copy(), 1e-25 / GRID + 5e-26
    if change == "nan":
        s[10] = np.nan
    elif change == "negative":
        s[10] = -s[10]
    elif change == "order":
        f[[10, 11]] = f[[11, 10]]
    elif change == "short":
        f, s = f[:3], s[:3]
    else:
        s = s[:-1]
    with pytest.raises(NoiseError):
        count_noise.estimate({"n": (f, s), "p": (GRID, 1e-25 / GRID + 5e-26)}, {"n": 140e-9, "p": 140e-9}, 20e6, LOW)


def test_estimate_refuses_missing_or_bad_inputs():
    good = spectra({"n": 1e-25, "p": 1e-25}, {"n": 5e-26, "p": 5e-26})
    with pytest.raises(NoiseError):
        count_noise.estimate(good, {"n": 140e-9}, 20e6, LOW)
    with pytest.raises(NoiseError):
        count_noise.estimate(good, {"n": 140e-9, "p": 0.0}, 20e6, LOW)
    with pytest.raises(NoiseError):
        count_noise.estimate(good, {"n": 140e-9, "p": 140e-9}, 0.0, LOW)
    other = dict(good, p=(GRID * 1.01, good["p"][1]))
    with pytest.raises(NoiseError, match="different frequencies"):
        count_noise.estimate(other, {"n": 140e-9, "p": 140e-9}, 20e6, LOW)
