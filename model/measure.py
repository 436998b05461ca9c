import numpy as np

from model.data import ModelError


def crossing(x, y, level, rising, start=0, backwards=False):
    """x where y crosses level, by linear interpolation, searching from index start."""
    indices = range(start, 0, -1) if backwards else range(start, len(y) - 1)
    for k in indices:
        low, high = (k - 1, k) if backwards else (k, k + 1)
        before, after = y[low] - level, y[high] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            return x[low] + (x[high] - x[low]) * before / (before - after)
    return None


def centre_and_q(frequencies, gain):
    """Centre frequency where the slope of |gain| falls through zero, and Q from the -3 dB edges.

    The centre follows the centre bench (first falling zero of the slope), and the edges are the
    crossings of peak/sqrt(2) on either side of it.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if len(frequencies) < 5 or np.any(np.diff(frequencies) <= 0):
        raise ModelError("a response needs at least 5 rising frequencies")
    slope = np.gradient(magnitude, frequencies)
    centre = crossing(frequencies, slope, 0.0, rising=False)
    if centre is None:
        raise ModelError("no peak between %g and %g Hz" % (frequencies[0], frequencies[-1]))
    peak = np.interp(centre, frequencies, magnitude)
    edge = peak / np.sqrt(2)
    above = int(np.searchsorted(frequencies, centre))
    lower = crossing(frequencies, magnitude, edge, rising=True, start=above, backwards=True)
    upper = crossing(frequencies, magnitude, edge, rising=False, start=above - 1)
    if lower is None or upper is None:
        raise ModelError("a -3 dB edge lies outside %g to %g Hz" % (frequencies[0], frequencies[-1]))
    return centre, centre / (upper - lower)


def band_rms(frequencies, density):
    """Root of the trapezoidal integral of a power density over its frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise ModelError("a band needs at least 2 rising frequencies")
    if np.any(density < 0):
        raise ModelError("a power density is negative")
    return float(np.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies))))


def harmonics(time, signal, frequency, orders):
    """Peak amplitude of each harmonic order, projected over whole periods of a uniform record."""
    return {order: abs(value) for order, value in phasors(time, signal, frequency, orders).items()}


def phasors(time, signal, frequency, orders):
    """Complex amplitude X of each harmonic order, with signal = sum of Re(X exp(j order w t))."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = (time[-1] - time[0]) * frequency
    if len(time) < 8 * max(orders) or periods < 1:
        raise ModelError("a record of %.2f periods and %d points is too short" % (periods, len(time)))
    if abs(periods - round(periods)) > 0.02:
        raise ModelError("a record of %.3f periods is not whole" % periods)
    # The last point repeats the first one period later, so it is left out of the mean. The mean
    # itself is taken out first, because a record a millionth off whole periods leaks its DC level
    # into every order.
    time, signal = time[:-1], signal[:-1]
    signal = signal - np.mean(signal)
    found = {}
    for order in orders:
        phase = 2 * np.pi * order * frequency * time
        found[order] = 2 * np.mean(signal * np.exp(-1j * phase))
    return found


def worst(values, largest):
    """(corner, value) of the largest value, or of the smallest where largest is False."""
    if not values:
        raise ModelError("no values to pick from")
    pick = max if largest else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]
