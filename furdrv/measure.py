"""Measurements on bench records. Every function raises ValueError on input it can't judge."""

import math

import numpy as np


def _real_array(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of real numbers: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _complex_array(name, values, least=1):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of complex numbers: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"records differ in length: {lengths}")


def _number(name, value, positive=False):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return float(value)


# settling

def rising_edge(time, track):
    """First time that track rises through the middle of its swing, interpolated."""
    time = _real_array("time", time, least=2)
    track = _real_array("track", track, least=2)
    _same_length(time=time, track=track)
    low, high = track.min(), track.max()
    if high <= low:
        raise ValueError("track never changes, so there is no rising edge")
    half = (low + high) / 2
    above = track >= half
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise ValueError("track has no rising edge")
    i = rising[0]
    return float(time[i] + (half - track[i]) / (track[i + 1] - track[i]) * (time[i + 1] - time[i]))


def settling_error(time, v_diff, track, read_after=250e-9, final_after=2e-6):
    """|v(t0 + read_after) - v(t0 + final_after)|, t0 at the first rising edge of track."""
    return abs(settling_deviation(time, v_diff, track, read_after, final_after))


def settling_deviation(time, v_diff, track, read_after=250e-9, final_after=2e-6):
    """v(t0 + read_after) - v(t0 + final_after), signed, t0 at the first rising edge of track."""
    time = _real_array("time", time, least=3)
    v_diff = _real_array("v_diff", v_diff, least=3)
    track = _real_array("track", track, least=3)
    _same_length(time=time, v_diff=v_diff, track=track)
    read_after = _number("read_after", read_after, positive=True)
    final_after = _number("final_after", final_after, positive=True)
    if final_after <= read_after:
        raise ValueError(f"final_after ({final_after}) must come after read_after ({read_after})")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase from sample to sample")

    t0 = rising_edge(time, track)
    half = (track.min() + track.max()) / 2

    t_read, t_final = t0 + read_after, t0 + final_after
    if t_final > time[-1]:
        raise ValueError(f"the record ends at {time[-1]:.4g} s, before t0 + {final_after:.3g} s = {t_final:.4g} s")

    # Both instants must be read in track; an opened switch would add its pedestal.
    window = (time > t0) & (time <= t_final)
    if np.any(track[window] < half):
        raise ValueError("track falls again before the final instant")

    return float(np.interp(t_read, time, v_diff) - np.interp(t_final, time, v_diff))


def falling_edge(time, control):
    """First time that control falls through the middle of its swing, interpolated."""
    time = _real_array("time", time, least=2)
    control = _real_array("control", control, least=2)
    _same_length(time=time, control=control)
    return rising_edge(time, -control)


def time_within(time, error, band, start, hold=1e-6):
    """Time from start until |error| stays within band, to the last crossing, interpolated.

    The record must go on for at least hold past that crossing, so that a late excursion
    can't fall beyond its end.
    """
    time = _real_array("time", time, least=3)
    error = _real_array("error", error, least=3)
    _same_length(time=time, error=error)
    band = _number("band", band, positive=True)
    start = _number("start", start)
    hold = _number("hold", hold, positive=True)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase from sample to sample")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")

    after = time >= start
    outside = np.flatnonzero(after & (np.abs(error) > band))
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i == time.size - 1:
        raise ValueError(f"the error is still beyond {band:.3g} at the end of the record")
    # interpolate where |error| comes back to the band
    a, b = abs(error[i]), abs(error[i + 1])
    crossing = time[i] + (a - band) / (a - b) * (time[i + 1] - time[i]) if a != b else time[i + 1]
    if time[-1] - crossing < hold:
        raise ValueError(f"the record ends {time[-1] - crossing:.3g} s after the error settles, less than {hold:.3g} s")
    return float(max(crossing - start, 0.0))


# distortion

def thd_dbc(samples, periods, harmonics=range(2, 10)):
    """THD of a coherent record in dBc, harmonics folded into the first Nyquist zone."""
    samples = _real_array("samples", samples, least=16)
    if not isinstance(periods, (int, np.integer)) or isinstance(periods, bool):
        raise ValueError(f"periods must be a whole number, got {periods!r}")
    count = samples.size
    if not 0 < periods < count / 2:
        raise ValueError(f"periods must lie between 0 and {count / 2}, got {periods}")
    if math.gcd(int(periods), count) != 1:
        raise ValueError(f"{periods} periods in {count} samples is not coprime, so harmonics repeat samples")

    spectrum = np.fft.rfft(samples)
    # Single-sided amplitudes, the Nyquist bin having no mirror.
    amplitude = np.abs(spectrum) * 2 / count
    if count % 2 == 0:
        amplitude[-1] /= 2

    fundamental = amplitude[periods] ** 2
    if fundamental <= 0:
        raise ValueError("the record holds no fundamental")

    bins = set()
    for order in harmonics:
        place = order * periods % count
        bins.add(min(place, count - place))
    distortion = sum(amplitude[place] ** 2 for place in bins)
    if distortion <= 0:
        raise ValueError("the record holds no harmonic at all, so THD is not finite")
    return float(10 * np.log10(distortion / fundamental))


# gain

def record_fit(v_in, v_out):
    """Least-squares gain and offset of v_out against v_in."""
    v_in = _real_array("v_in", v_in, least=3)
    v_out = _real_array("v_out", v_out, least=3)
    _same_length(v_in=v_in, v_out=v_out)
    if np.ptp(v_in) <= 0:
        raise ValueError("v_in does not vary, so no gain can be fitted")
    design = np.column_stack([v_in, np.ones_like(v_in)])
    (gain, offset), *_ = np.linalg.lstsq(design, v_out, rcond=None)
    return float(gain), float(offset)


def record_gain(v_in, v_out):
    return record_fit(v_in, v_out)[0]


def ideal_gain(r_in, r_f, r_source):
    r_in = _number("r_in", r_in, positive=True)
    r_f = _number("r_f", r_f, positive=True)
    r_source = _number("r_source", r_source)
    if r_source < 0:
        raise ValueError(f"r_source must not be negative, got {r_source}")
    return -r_f / (r_in + r_source)


def gain_error_pct(measured, ideal):
    measured = _number("measured", measured)
    ideal = _number("ideal", ideal)
    if ideal == 0:
        raise ValueError("the ideal gain is zero")
    return 100 * abs(measured / ideal - 1)


# offset

def input_offset(v_out_diff, r_in, r_f, r_source):
    """Differential input at INP, INN that gives this output through the signal gain."""
    return _number("v_out_diff", v_out_diff) / ideal_gain(r_in, r_f, r_source)


# stability

def middlebrook_loop_gain(t_v, t_i):
    """Loop gain from the voltage- and current-injection ratios."""
    t_v = _complex_array("t_v", t_v)
    t_i = _complex_array("t_i", t_i)
    _same_length(t_v=t_v, t_i=t_i)
    denominator = t_v + t_i + 2
    if np.any(denominator == 0):
        raise ValueError("t_v + t_i + 2 is zero at some frequency")
    return (t_v * t_i - 1) / denominator


def unity_crossings(freq, loop_gain):
    """[(frequency, phase margin in degrees)] at every crossing of |T| through one."""
    freq = _real_array("freq", freq, least=2)
    loop_gain = _complex_array("loop_gain", loop_gain, least=2)
    _same_length(freq=freq, loop_gain=loop_gain)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("the loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise ValueError(f"|T| starts below one ({magnitude[0]:.4g}), so the sweep misses the loop's gain")

    log_f = np.log10(freq)
    log_t = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    found = []
    for i in np.flatnonzero((log_t[:-1] >= 0) != (log_t[1:] >= 0)):
        share = log_t[i] / (log_t[i] - log_t[i + 1])
        crossing = log_f[i] + share * (log_f[i + 1] - log_f[i])
        margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
        # A loop with two integrators (the PI common-mode loop) starts at -180 deg, where
        # the unwrapped phase may sit a turn away, so the margin is taken to -180 .. 180.
        margin = (margin + 180) % 360 - 180
        found.append((float(10**crossing), float(margin)))
    if not found:
        raise ValueError("|T| never crosses one in the sweep")
    return found


def lead_below_crossover(freq, loop_gain):
    """Least phase above -180 deg where |T| is still above one, below its first unity crossing.

    The common-mode loop starts near -180 deg, because the OTA broken at CMC has a positive
    common-mode loop of its own. A negative figure means the phase dips under -180 deg while the
    loop still has gain there, so the loop stays stable only while that gain is kept.
    """
    f_unity = unity_crossings(freq, loop_gain)[0][0]
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    below = freq < f_unity
    lead = (np.degrees(np.unwrap(np.angle(loop_gain))) + 360) % 360 - 180
    return float(lead[below].min())


def phase_margin_deg(freq, loop_gain):
    """Lowest phase margin over every unity crossing of |T|."""
    return min(margin for _, margin in unity_crossings(freq, loop_gain))
