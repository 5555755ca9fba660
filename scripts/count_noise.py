import math

import numpy as np

EULER = 0.5772156649015329
SECOND, DAY, YEAR = 1.0, 86400.0, 365.25 * 86400.0
TAUS = {"1s": SECOND, "1d": DAY, "10y": 10 * YEAR}

# a ring's period is six edges, each slewed by one starving device (three of each polarity) for a
# sixth of the period. a slow change of a device's current moves its edge by the same share, so the
# ring's fractional frequency takes 1/36 of each device's fractional current noise. white noise is
# gated by the device's own edge, and a gated white current keeps a sixth of its density at low
# frequency, so it takes 1/6
EDGES = 6
DEVICES = 3
FLICKER_SHARE = DEVICES / EDGES**2
WHITE_SHARE = DEVICES / EDGES
# the fit must hold every point within this share of the density
FIT_TOLERANCE = 0.25
GRID = 2000


class NoiseError(Exception):
    pass


# sine and cosine integrals, by their series up to 20 and asymptotically beyond

def _series(x):
    term, si, k = x, x, 0
    while abs(term) > 1e-18 * max(1.0, abs(si)):
        k += 1
        term *= -x * x / ((2 * k) * (2 * k + 1))
        si += term / (2 * k + 1)
    term, ci, k = 1.0, 0.0, 0
    while True:
        k += 1
        term *= -x * x / ((2 * k - 1) * (2 * k))
        ci += term / (2 * k)
        if abs(term) < 1e-18:
            break
    return si, EULER + math.log(x) + ci


def _asymptotic(x):
    # summed up to the smallest term, as the series diverge
    f = g = 0.0
    term_f, term_g, k = 1 / x, 1 / x**2, 0
    while True:
        f += term_f
        g += term_g
        k += 1
        next_f = -term_f * (2 * k - 1) * (2 * k) / x**2
        next_g = -term_g * (2 * k) * (2 * k + 1) / x**2
        if abs(next_f) >= abs(term_f) or abs(next_g) >= abs(term_g) or abs(next_f) + abs(next_g) < 1e-18:
            break
        term_f, term_g = next_f, next_g
    return math.pi / 2 - f * math.cos(x) - g * math.sin(x), f * math.sin(x) - g * math.cos(x)


def sine_cosine_integrals(x):
    if not x > 0 or not math.isfinite(x):
        raise NoiseError(f"sine and cosine integrals need a positive argument, not {x!r}")
    return _series(x) if x <= 20 else _asymptotic(x)


# weights of a count over a window T, integrated from low up

def white_weight(window, low):
    # integral of sinc^2(pi f T) df from low
    if low == 0:
        return 1 / (2 * window)
    b = math.pi * low * window
    si, _ = sine_cosine_integrals(2 * b)
    return (math.sin(b) ** 2 / b + math.pi / 2 - si) / (math.pi * window)


def flicker_weight(window, low):
    # integral of sinc^2(pi f T) / f df from low
    b = math.pi * low * window
    _, ci = sine_cosine_integrals(2 * b)
    return math.sin(b) ** 2 / (2 * b**2) + math.sin(2 * b) / (2 * b) - ci


# fit of a .noise spectrum

def checked_spectrum(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 4:
        raise NoiseError("a spectrum needs at least four frequencies, each with one density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if not (np.all(frequency > 0) and np.all(np.diff(frequency) > 0) and np.all(density > 0)):
        raise NoiseError("a spectrum needs rising positive frequencies and positive densities")
    return frequency, density


def fit(frequency, density, top):
    # density = flicker / f + white, least squares on the relative error up to top
    frequency, density = checked_spectrum(frequency, density)
    used = frequency <= top
    if used.sum() < 4:
        raise NoiseError(f"fewer than four frequencies up to {top:g} Hz to fit")
    f, s = frequency[used], density[used]
    basis = np.column_stack([1 / f, np.ones_like(f)]) / s[:, None]
    (flicker, white), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if not (flicker > 0 and white >= 0):
        raise NoiseError(f"the spectrum is not a 1/f part over a white floor (fit {flicker:g}/f + {white:g})")
    error = float(np.max(np.abs((flicker / f + white) / s - 1)))
    if error > FIT_TOLERANCE:
        raise NoiseError(f"1/f plus white misses the spectrum by {error:.0%} up to {top:g} Hz")
    return float(flicker), float(white), error


# integrals of a fractional frequency density

def band_integral(frequency, excess, window, low):
    # excess * f is interpolated in log f, where a 1/f part is flat
    frequency = np.asarray(frequency, dtype=float)
    start = max(low, frequency[0])
    if start >= frequency[-1]:
        return 0.0
    points = max(2, int(GRID * math.log10(frequency[-1] / start)) + 1)
    grid = np.geomspace(start, frequency[-1], points)
    flat = np.interp(np.log(grid), np.log(frequency), np.asarray(excess, dtype=float) * frequency)
    weight = np.sinc(grid * window) ** 2
    values = flat * weight
    steps = np.diff(np.log(grid))
    return float(np.sum((values[1:] + values[:-1]) / 2 * steps))


def flicker_integral(frequency, excess, coefficient, window, low):
    # the simulated band, then coefficient / f below and above it
    frequency = np.asarray(frequency, dtype=float)
    if not low > 0:
        raise NoiseError("flicker noise integrates from a positive frequency only")
    total = band_integral(frequency, excess, window, low)
    if low < frequency[0]:
        total += coefficient * (flicker_weight(window, low) - flicker_weight(window, frequency[0]))
    total += coefficient * flicker_weight(window, max(low, frequency[-1]))
    return total


def count_sigma(integral, frequency, window):
    # two rings and two reads
    if not integral >= 0:
        raise NoiseError(f"a noise integral of {integral!r}")
    return 2 * frequency * window * math.sqrt(integral)


# a neighbour pair's count difference between an enrolment and a read tau later

def estimate(spectra, currents, frequency, window, taus=TAUS, top=None):
    """spectra maps each polarity to (frequencies, drain current density in A^2/Hz) on one grid"""
    if set(spectra) != set(currents) or not spectra:
        raise NoiseError("each polarity needs a spectrum and a current")
    if not (frequency > 0 and window > 0):
        raise NoiseError("the ring frequency and the window must be positive")
    top = top or frequency / 10
    grid = None
    flicker_density, flicker, white, fits = 0.0, 0.0, 0.0, {}
    for polarity, (f, s) in spectra.items():
        f, s = checked_spectrum(f, s)
        if grid is not None and not np.array_equal(grid, f):
            raise NoiseError("the spectra are on different frequencies")
        grid = f
        current = currents[polarity]
        if not current > 0:
            raise NoiseError(f"starving current {polarity} of {current!r} A")
        coefficient, floor, error = fit(f, s, top)
        fits[polarity] = (coefficient, floor, error)
        flicker_density = flicker_density + FLICKER_SHARE * (s - floor) / current**2
        flicker += FLICKER_SHARE * coefficient / current**2
        white += WHITE_SHARE * floor / current**2

    figures = {}
    for name, tau in taus.items():
        figures[f"flicker_{name}"] = count_sigma(flicker_integral(grid, flicker_density, flicker, window, 1 / tau),
                                                 frequency, window)
        figures[f"white_{name}"] = count_sigma(white * white_weight(window, 1 / tau), frequency, window)
    return figures, fits, flicker, white
