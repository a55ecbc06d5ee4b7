# Ideal loop of the modulator
"""The loop's difference equations, and their SNDR's scatter over fixed-seed draws.

Voltages are taken from vcm. With v = +-0.4 V set by the decision,

    x1[n+1] = x1[n] + a1 (u[n] + offset - v[n])
    x2[n+1] = x2[n] + a2 x1[n] - b2 v[n]

and the decision is 1 (v = +0.4 V) when x2 is at or above the comparator's threshold. The first
decision is the forced 0 that follows the reset, as in the circuit.
"""

from collections import namedtuple

import numpy as np

import sndr

A1 = 0.25
A2 = 0.5
B2 = 0.25
V_REF = 0.4

# scatter draws: 1 mV at the input, 2 mV at the comparator, 10 mV of start state
RUNS = 40
SEED = 1
OFFSET_SIGMA = 1e-3
THRESHOLD_SIGMA = 2e-3
STATE_SIGMA = 0.01

Draws = namedtuple("Draws", "offset threshold x1 x2 phase")


def _column(value, name, runs):
    value = np.asarray(value, dtype=float)
    if value.ndim > 1 or (value.ndim == 1 and value.size not in (1, runs)):
        raise ValueError(f"{name} must be a number or one value a run, not of shape {value.shape}")
    if not np.isfinite(value).all():
        raise ValueError(f"{name} holds values that are not finite")
    return np.broadcast_to(value.reshape(-1), (runs,)).copy()


def ideal_bits(u, offset=0.0, threshold=0.0, x1=0.0, x2=0.0):
    """Decisions (0 or 1) of the loop for the input u, one row a run.

    u is one input of n samples, shared by every run, or one row a run. offset, threshold, x1 and
    x2 are numbers or one value a run. The result has u's shape, or one row a run when only the
    other arguments are given a run each.
    """
    if u is None:
        raise ValueError("the ideal loop needs an input")
    try:
        u = np.asarray(u, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the input must be numbers") from None
    if u.ndim not in (1, 2) or u.shape[-1] == 0:
        raise ValueError(f"the input must hold one or more rows of samples, not shape {u.shape}")
    if not np.isfinite(u).all():
        raise ValueError("the input holds values that are not finite")

    # one run a row
    sizes = [np.size(value) for value in (offset, threshold, x1, x2)]
    runs = max([u.shape[0] if u.ndim == 2 else 1] + sizes)
    if u.ndim == 2 and u.shape[0] not in (1, runs):
        raise ValueError(f"the input has {u.shape[0]} rows for {runs} runs")
    offset, threshold, x1, x2 = (_column(value, name, runs) for value, name in
                                 ((offset, "offset"), (threshold, "threshold"), (x1, "x1"), (x2, "x2")))
    samples = np.ascontiguousarray(np.atleast_2d(u).T)

    # difference equations, all runs at once
    bits = np.empty((samples.shape[0], runs), dtype=np.uint8)
    v = np.full(runs, -V_REF)
    for n, un in enumerate(samples):
        if n > 0:
            v = np.where(x2 >= threshold, V_REF, -V_REF)
        bits[n] = v > 0
        x1, x2 = x1 + A1 * (un + offset - v), x2 + A2 * x1 - B2 * v

    shared = u.ndim == 1 and max(sizes) == 1
    return bits[:, 0] if shared else bits.T


def draws(runs=RUNS, seed=SEED):
    """Fixed-seed offsets, comparator thresholds, start states and tone phases, one each a run."""
    rng = np.random.default_rng(seed)
    normal = rng.standard_normal((runs, 4))
    phase = rng.uniform(0.0, 2 * np.pi, runs)
    return Draws(offset=OFFSET_SIGMA * normal[:, 0], threshold=THRESHOLD_SIGMA * normal[:, 1],
                 x1=STATE_SIGMA * normal[:, 2], x2=STATE_SIGMA * normal[:, 3], phase=phase)


def tone(amplitude, tone_hz, fs, n, phase=0.0):
    """Sampled sine against vcm, one row for each phase given."""
    phase = np.asarray(phase, dtype=float)
    instants = np.arange(n) / fs
    return amplitude * np.sin(2 * np.pi * tone_hz * instants + phase[..., np.newaxis])


def scatter(u, fs, band, tone_hz, window_name, draw=None):
    """SNDR and third harmonic of the ideal loop on the input u over the draws (by default draws()).

    Returns one row a run: SNDR in dB, third harmonic in dBc.
    """
    draw = draws() if draw is None else draw
    bits = ideal_bits(u, draw.offset, draw.threshold, draw.x1, draw.x2)
    results = []
    for row in bits:
        result = sndr.analyse(2.0 * row - 1.0, fs, band, tone_hz=tone_hz, window_name=window_name)
        results.append((result["sndr_db"], result["harmonics_dbc"].get(3, -300.0)))
    return np.array(results)


def tone_scatter(amplitude, n, fs, band, tone_hz, window_name):
    """The same scatter on a tone of n samples, whose phase is drawn as well."""
    draw = draws()
    return scatter(tone(amplitude, tone_hz, fs, n, draw.phase), fs, band, tone_hz, window_name, draw)


def spread(values):
    """Lowest, 10th percentile, mean and highest of a set of SNDR figures."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("a spread needs one or more figures")
    if not np.isfinite(values).all():
        raise ValueError("the figures hold values that are not finite")
    return {"low": values.min(), "p10": np.percentile(values, 10), "mean": values.mean(), "high": values.max()}
