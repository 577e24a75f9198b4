# ----------------------------------------------------------------------------
# error_model.py: read-failure model of the trimmed sense timing
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy import optimize, stats

COLUMNS = 16
CODES = 8
MEDIAN_DIE = 0.5

# Fit of the column read's split: it must pass the floor inside the window,
# and the fit must come within the tolerance (RMS over the largest split).
SPLIT_FLOOR_MV = 1.0
FIT_TOLERANCE = 0.03


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def checked_samples(time, values, name, error=None):
    """time and values as arrays, or error (ModelError by default) when
    they differ in shape, hold under two samples, are not finite or the
    time does not rise."""
    error = error or ModelError
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise error(f"{name}: time and values differ in shape or hold under two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise error(f"{name}: samples not finite")
    if np.any(np.diff(time) <= 0):
        raise error(f"{name}: time does not rise")
    return time, values


_checked = checked_samples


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


# ----------------------------------------------------------------------------
# Split model
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Split:
    """Split (mV) against the delay (ps) from the word line's half-supply point.

    Zero until the opening, then a quadratic while the word line rises, which
    meets the line S (d - t0) with the same slope at the join. The slope of
    the split is the cell current over the line's capacitance, so it has no
    step, and the join then lies as far past t0 as the opening lies before it.
    """
    slew: float
    onset: float
    opening: float

    def __post_init__(self):
        if not all(map(math.isfinite, (self.slew, self.onset, self.opening))):
            raise ModelError("split parameters not finite")
        if self.slew <= 0:
            raise ModelError(f"slew {self.slew:.4g} mV/ps is not positive")
        if not self.opening < self.onset:
            raise ModelError(f"opening {self.opening:.4g} ps is not before t0 {self.onset:.4g} ps")

    @property
    def join(self):
        return 2 * self.onset - self.opening

    def __call__(self, delay_ps):
        delay = np.asarray(delay_ps, dtype=float)
        curvature = self.slew / (4 * (self.onset - self.opening))
        rising = curvature * (delay - self.opening) ** 2
        line = self.slew * (delay - self.onset)
        return np.where(delay < self.opening, 0.0, np.where(delay < self.join, rising, line))


def fit_split(delay_ps, split_mv, stop_ps, floor_mv=SPLIT_FLOOR_MV, tolerance=FIT_TOLERANCE):
    """Least-squares split model of a column read up to stop_ps, and its RMS error (mV)."""
    delay, split = _checked(delay_ps, split_mv, "split")
    if not delay[0] < stop_ps <= delay[-1]:
        raise ModelError(f"the read from {delay[0]:.4g} to {delay[-1]:.4g} ps does not cover {stop_ps:.4g} ps")
    window = delay <= stop_ps
    delay, split = delay[window], split[window]
    start = crossing(delay, split, floor_mv, after=delay[0], name="split")

    # Start from the line through the later half of the rise
    late = delay >= (start + stop_ps) / 2
    if np.count_nonzero(late) < 5:
        raise ModelError("under five samples of the split's later half")
    slew, intercept = np.polyfit(delay[late], split[late], 1)
    if slew <= 0:
        raise ModelError(f"split falls ({slew:.4g} mV/ps) in the later half of the read")
    onset = -intercept / slew
    width = max(onset - start, 1.0)

    def residual(parameters):
        slew, onset, width = parameters
        return Split(slew, onset, onset - width)(delay) - split

    span = stop_ps - delay[0]
    guess = (slew, onset, min(width, span / 2))
    bounds = ([1e-6, delay[0], 1e-3], [np.inf, stop_ps, span])
    guess = tuple(np.clip(guess, bounds[0], bounds[1]))
    result = optimize.least_squares(residual, guess, bounds=bounds, x_scale=(slew, span, span))
    slew, onset, width = map(float, result.x)
    model = Split(slew, onset, onset - width)
    if model.opening <= delay[0]:
        raise ModelError(f"the quadratic start opens at {model.opening:.4g} ps, before the read")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    largest = float(np.max(split))
    if rms > tolerance * largest:
        raise ModelError(f"fit misses the split by {rms:.3g} mV RMS against {largest:.3g} mV")
    return model, rms


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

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
