# ----------------------------------------------------------------------------
# error_model.py: read-failure model of the trimmed sense timing
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import stats

COLUMNS = 16
CODES = 8
MEDIAN_DIE = 0.5

# chord of the bit-line split that gives the slew, mV
SLEW_LOW_MV = 50.0
SLEW_HIGH_MV = 200.0


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def _checked(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ModelError(f"{name}: time and values differ in shape or hold under two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name}: samples not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError(f"{name}: time does not rise")
    return time, values


def crossing(time, values, level, rising=True, after=0.0, name="signal"):
    """First time after `after` at which the signal crosses level in the given direction."""
    time, values = _checked(time, values, name)
    above = values >= level if rising else values <= level
    start = np.searchsorted(time, after)
    for k in range(max(start, 1), time.size):
        if above[k] and not above[k - 1]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    direction = "rise" if rising else "fall"
    raise ModelError(f"{name}: no {direction} through {level:.4g} after {after:.4g}")


def value_at(time, values, instant, name="signal"):
    time, values = _checked(time, values, name)
    if not time[0] <= instant <= time[-1]:
        raise ModelError(f"{name}: {instant:.4g} outside the run")
    return float(np.interp(instant, time, values))


def slew_and_onset(time, split, t_word_line):
    """Bit-line slew S (mV/ps) and onset t0 (ps after the word line's half-supply point).

    split is in volts against time in seconds. S is the chord of the split
    from 50 to 200 mV, and t0 is where that straight line crosses zero.
    """
    t_low = crossing(time, split, SLEW_LOW_MV / 1000, after=t_word_line - 1e-9, name="split")
    t_high = crossing(time, split, SLEW_HIGH_MV / 1000, after=t_low, name="split")
    slew = (SLEW_HIGH_MV - SLEW_LOW_MV) / ((t_high - t_low) * 1e12)
    onset = (t_low - t_word_line) * 1e12 - SLEW_LOW_MV / slew
    return slew, onset


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

def split_mv(slew, onset_ps, delay_ps):
    """split(c) = S (d(c) - t0)."""
    return slew * (np.asarray(delay_ps, dtype=float) - onset_ps)


def column_failure(split, sigma):
    """2 Q(split / s): offset and noise beyond the split against either polarity.

    A split at or below zero fails one polarity for certain.
    """
    if sigma <= 0:
        raise ModelError("sigma must be positive")
    split = np.asarray(split, dtype=float)
    return np.where(split <= 0, 1.0, np.minimum(1.0, 2 * stats.norm.sf(split / sigma)))


def die_failure(split, sigma, columns=COLUMNS):
    """P(c) = 1 - (1 - 2 Q(split / s))^16."""
    return 1 - (1 - column_failure(split, sigma)) ** columns


def first_passing_code(failure):
    """First code, upward from 0, at which the median die passes; CODES when none does."""
    for code, probability in enumerate(failure):
        if probability <= MEDIAN_DIE:
            return code
    return CODES


def predicted_code(first):
    """The first passing code plus one guard step."""
    return min(first + 1, CODES - 1)


def combined_sigma(offset_sigma, noise_sigma):
    return math.hypot(offset_sigma, noise_sigma)


def offset_sigma(draws):
    """RMS of the offset draws about zero, so a systematic offset counts too.

    The draws must differ, otherwise the mismatch was not applied. Two
    draws can still meet on the bisection's grid, so more than half of
    them must be distinct.
    """
    draws = np.asarray(draws, dtype=float)
    if draws.size < 4:
        raise ModelError(f"{draws.size} offset draws, need at least 4")
    if not np.all(np.isfinite(draws)):
        raise ModelError("offset draws not finite")
    distinct = np.unique(np.round(draws, 6)).size
    if 2 * distinct <= draws.size:
        raise ModelError(f"only {distinct} distinct values among {draws.size} offset draws")
    return float(np.sqrt(np.mean(draws ** 2)))


def error_pct(model, transistor):
    """Magnitude of the model's error as a percentage of the transistor split."""
    if transistor <= 0:
        raise ModelError(f"transistor split {transistor:.3g} mV is not positive")
    return abs(model - transistor) / transistor * 100
