# ---------------------------------------------------------------------------------------
# measure.py  figures of the benches from plain arrays
# ---------------------------------------------------------------------------------------
"""Measurements of the benches, by the specification's definitions."""

import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given.

    Every function raises it, with a message that says what is wrong, rather than return a
    default in place of a figure it could not make."""


def _as_array(name, values, complex_ok=False):
    try:
        arr = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if arr.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {arr.shape}")
    if arr.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return arr


def _axis(name, x, y, yname, complex_ok=False, positive=False, min_points=2):
    x = _as_array(name, x)
    y = _as_array(yname, y, complex_ok=complex_ok)
    if x.size != y.size:
        raise MeasureError(f"{name} and {yname} differ in length ({x.size} and {y.size})")
    if x.size < min_points:
        raise MeasureError(f"{name}: {x.size} points, at least {min_points} needed")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    if positive and np.any(x <= 0):
        raise MeasureError(f"{name}: must be positive")
    return x, y


def increasing_rows(time):
    """Boolean mask of the rows to keep so that time strictly increases: of rows that share
    a time stamp, the last one stands for them. Time that goes back is an error."""
    t = _as_array("time", time)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes back in the record, not only repeats")
    keep = np.ones(t.size, dtype=bool)
    keep[:-1] = t[1:] > t[:-1]
    return keep


def thermal_voltage(temp_c):
    """kT/q in volts at temp_c degrees Celsius."""
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


def integrated_noise(freq, density, f_lo, f_hi):
    """Vrms from f_lo to f_hi of a noise density in V/rtHz (ngspice's inoise_spectrum): the
    square root of the integral of its square over the band.

    Between two samples the power density is taken as a power law (a straight line on
    log-log axes), which is exact for white and 1/f noise."""
    f, d = _axis("frequency", freq, density, "density", positive=True)
    if np.any(d < 0):
        raise MeasureError("density: negative values")
    if not (0 < f_lo < f_hi):
        raise MeasureError(f"band: need 0 < f_lo < f_hi, got {f_lo} and {f_hi}")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9):
        raise MeasureError(f"band {f_lo}-{f_hi} Hz is outside the data ({f[0]}-{f[-1]} Hz)")
    p = d * d
    if np.any(p == 0):
        raise MeasureError("density: zero values cannot be integrated on log axes")
    # Cut the data to the band, adding the band edges by power-law interpolation.
    edges = _loglog_interp(np.array([f_lo, f_hi]), f, p)
    inside = (f > f_lo) & (f < f_hi)
    fb = np.concatenate(([f_lo], f[inside], [f_hi]))
    pb = np.concatenate(([edges[0]], p[inside], [edges[1]]))
    total = 0.0
    for i in range(fb.size - 1):
        f1, f2, p1, p2 = fb[i], fb[i + 1], pb[i], pb[i + 1]
        k = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(k + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (k + 1) * ((f2 / f1) ** (k + 1) - 1)
    return math.sqrt(total)


def _loglog_interp(x, xp, yp):
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(yp)))


def density_at(freq, density, f0):
    """Noise density at f0, interpolated on log-log axes."""
    f, d = _axis("frequency", freq, density, "density", positive=True)
    if np.any(d <= 0):
        raise MeasureError("density: values must be positive")
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0} Hz is outside the data ({f[0]}-{f[-1]} Hz)")
    return float(_loglog_interp(np.array([f0]), f, d)[0])


def nef(vrms, i_total, bw_hz, temp_c):
    """Noise efficiency factor of the specification: Vrms sqrt(2 I / (pi UT 4kT BW))."""
    for name, value in (("vrms", vrms), ("i_total", i_total), ("bw_hz", bw_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name}: must be a positive number, got {value!r}")
    ut = thermal_voltage(temp_c)
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    return vrms * math.sqrt(2 * i_total / (math.pi * ut * kt4 * bw_hz))


def value_at(x, y, x0, log_x=True):
    """y at x0, interpolated linearly (on log x when log_x)."""
    xa, ya = _axis("x", x, y, "y", positive=log_x)
    if not (xa[0] <= x0 <= xa[-1]):
        raise MeasureError(f"{x0} is outside the data ({xa[0]}-{xa[-1]})")
    if log_x:
        return float(np.interp(math.log(x0), np.log(xa), ya))
    return float(np.interp(x0, xa, ya))


def gain_db_at(freq, response, f0):
    """Gain in dB at f0 of a complex or real response (magnitude interpolated in dB)."""
    f, h = _axis("frequency", freq, response, "response", complex_ok=True, positive=True)
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasureError("response: zero magnitude")
    return value_at(f, 20 * np.log10(mag), f0)


def band_edges(freq, response):
    """(lower, upper) -3 dB points of a band-pass response, in Hz, lower < upper.

    The points are where the magnitude falls to the passband peak / sqrt(2), below and
    above the peak. Each edge is found by interpolating the gain in dB against log
    frequency at the crossing nearest the peak on its side."""
    f, h = _axis("frequency", freq, response, "response", complex_ok=True, positive=True,
                 min_points=3)
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasureError("response: zero magnitude")
    db = 20 * np.log10(mag)
    ipk = int(np.argmax(db))
    level = db[ipk] - 20 * math.log10(math.sqrt(2))
    below = np.nonzero(db[:ipk] < level)[0]
    above = np.nonzero(db[ipk:] < level)[0]
    if below.size == 0:
        raise MeasureError("no lower -3 dB point in the data: the sweep starts inside the band")
    if above.size == 0:
        raise MeasureError("no upper -3 dB point in the data: the sweep ends inside the band")
    i = below[-1]
    lo = log_crossing(f[i], f[i + 1], db[i], db[i + 1], level)
    j = ipk + above[0]
    hi = log_crossing(f[j - 1], f[j], db[j - 1], db[j], level)
    if not lo < hi:
        raise MeasureError(f"edges out of order: {lo} Hz and {hi} Hz")
    return lo, hi


def log_crossing(f1, f2, y1, y2, level):
    """Frequency where y crosses level between (f1, y1) and (f2, y2), on log f."""
    if y1 == y2:
        return math.sqrt(f1 * f2)
    a = (level - y1) / (y2 - y1)
    return math.exp(math.log(f1) + a * (math.log(f2) - math.log(f1)))


def supply_rejection(freq, h_signal, h_supply, f_lo, f_hi):
    """(worst rejection in dB, its frequency in Hz) over f_lo to f_hi.

    The rejection is 20 log10(|h_signal| / |h_supply|) on the sweep's own points; the band's
    ends are added by interpolating it on log frequency. Both responses share one grid."""
    f, hs = _axis("frequency", freq, h_signal, "signal response", complex_ok=True, positive=True)
    _, hp = _axis("frequency", f, h_supply, "supply response", complex_ok=True)
    if np.any(np.abs(hs) == 0) or np.any(np.abs(hp) == 0):
        raise MeasureError("response: zero magnitude")
    if not (0 < f_lo < f_hi):
        raise MeasureError(f"band: need 0 < f_lo < f_hi, got {f_lo} and {f_hi}")
    if f_lo < f[0] or f_hi > f[-1]:
        raise MeasureError(f"band {f_lo}-{f_hi} Hz is outside the data ({f[0]}-{f[-1]} Hz)")
    ratio = 20 * np.log10(np.abs(hs) / np.abs(hp))
    ends = np.interp(np.log([f_lo, f_hi]), np.log(f), ratio)
    inside = (f > f_lo) & (f < f_hi)
    fb = np.concatenate(([f_lo], f[inside], [f_hi]))
    rb = np.concatenate(([ends[0]], ratio[inside], [ends[1]]))
    i = int(np.argmin(rb))
    return float(rb[i]), float(fb[i])


def supply_events(time, vdd, dip_depth=0.1, tolerance=1e-3):
    """(ramp end, dip start, dip end) in s of a supply record that ramps to its final level,
    dips and returns.

    The final level is the record's highest value. The ramp ends at the first sample within
    tolerance of it. The dip is the first later fall of more than dip_depth below it; it
    starts at the last sample at the final level before that fall and ends at the first
    sample back at that level."""
    t, v = _axis("time", time, vdd, "supply")
    final = float(np.max(v))
    level = v >= final - tolerance
    up = np.nonzero(level)[0]
    if up.size == 0 or up[0] == 0:
        raise MeasureError("the supply does not ramp up to its final level")
    i_ramp = int(up[0])
    low = np.nonzero(v[i_ramp:] < final - dip_depth)[0]
    if low.size == 0:
        raise MeasureError(f"no dip of more than {dip_depth} V after the ramp")
    i_low = i_ramp + int(low[0])
    i_start = i_low - 1
    while not level[i_start]:
        i_start -= 1
    back = np.nonzero(level[i_low:])[0]
    if back.size == 0:
        raise MeasureError("the supply does not return to its final level after the dip")
    return float(t[i_ramp]), float(t[i_start]), float(t[i_low + int(back[0])])


def crossings(time, v, ref, rising):
    """Times where v crosses ref (an array or a number) upwards (rising) or downwards,
    interpolated linearly between samples."""
    t, y = _axis("time", time, v, "signal")
    r = np.broadcast_to(np.asarray(ref, dtype=float), y.shape)
    if not np.all(np.isfinite(r)):
        raise MeasureError("reference: holds NaN or infinite values")
    d = y - r
    above = d > 0
    hits = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        hits = hits[above[hits + 1]]
    else:
        hits = hits[~above[hits + 1]]
    a = d[hits] / (d[hits] - d[hits + 1])
    return [float(x) for x in t[hits] + a * (t[hits + 1] - t[hits])]


def settling_distance(time, v, t_from, t_ref):
    """Settling distance: the largest |v(t) - v(t_ref)| over t_from <= t <= t_ref (v
    interpolated at both ends)."""
    t, y = _axis("time", time, v, "signal")
    if not (t[0] <= t_from < t_ref <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t_from}-{t_ref} s is not inside the record "
                           f"({t[0]}-{t[-1]} s) or is empty")
    t_ref = min(t_ref, t[-1])
    v_ref = float(np.interp(t_ref, t, y))
    v_from = float(np.interp(t_from, t, y))
    inside = (t > t_from) & (t < t_ref)
    worst = max(abs(v_from - v_ref), 0.0)
    if np.any(inside):
        worst = max(worst, float(np.max(np.abs(y[inside] - v_ref))))
    return worst


def max_abs_deviation(time, v, ref, t_from, t_to):
    """Largest |v(t) - ref(t)| over t_from <= t <= t_to; ref is an array or a number."""
    t, y = _axis("time", time, v, "signal")
    r = np.broadcast_to(np.asarray(ref, dtype=float), y.shape)
    if not np.all(np.isfinite(r)):
        raise MeasureError("reference: holds NaN or infinite values")
    if not (t[0] <= t_from < t_to <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t_from}-{t_to} s is not inside the record "
                           f"({t[0]}-{t[-1]} s) or is empty")
    inside = (t >= t_from) & (t <= t_to)
    if not np.any(inside):
        raise MeasureError(f"no sample inside {t_from}-{t_to} s")
    return float(np.max(np.abs(y[inside] - r[inside])))


def tone_amplitude(time, v, f0, t_from, t_to):
    """Peak amplitude of the f0 component of v over [t_from, t_to].

    The record is resampled on a uniform grid over a whole number of periods and fitted by
    least squares with a constant, a slope, and the sine and cosine at f0 and at 2 f0 and
    3 f0 (so that a drift or a harmonic does not leak into the fundamental)."""
    return _tone_fit(time, v, f0, t_from, t_to)[0]


def tone_phase(time, v, f0, t_from, t_to):
    """Phase in degrees, in [0, 360), of the f0 component of v against sin(2 pi f0 t).

    A component A sin(2 pi f0 t + phi) gives phi; an inverted copy of the sine gives 180."""
    amp, phase = _tone_fit(time, v, f0, t_from, t_to)
    if amp <= 1e-12 * float(np.max(np.abs(np.asarray(v, dtype=float)))):
        raise MeasureError(f"no {f0} Hz component: its phase is undefined")
    return phase


def _tone_fit(time, v, f0, t_from, t_to):
    t, y = _axis("time", time, v, "signal", min_points=8)
    if f0 <= 0:
        raise MeasureError(f"frequency must be positive, got {f0}")
    if not (t[0] <= t_from < t_to <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t_from}-{t_to} s is not inside the record ({t[0]}-{t[-1]} s)")
    periods = math.floor((t_to - t_from) * f0 + 1e-9)
    if periods < 1:
        raise MeasureError(f"window {t_from}-{t_to} s holds less than one period of {f0} Hz")
    t_end = t_from + periods / f0
    inside = np.count_nonzero((t >= t_from) & (t <= t_end))
    if inside < 8 * periods:
        raise MeasureError(f"{inside} samples in {periods} periods: too coarse for a tone fit")
    n = 64 * periods
    tu = t_from + (np.arange(n) + 0.5) * (t_end - t_from) / n
    yu = np.interp(tu, t, y)
    w = 2 * math.pi * f0
    cols = [np.ones(n), tu - tu.mean()]
    for k in (1, 2, 3):
        cols += [np.sin(k * w * tu), np.cos(k * w * tu)]
    a = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a, yu, rcond=None)
    # coef[2] sin + coef[3] cos = A sin(w t + phi), A cos(phi) = coef[2], A sin(phi) = coef[3]
    phase = math.degrees(math.atan2(coef[3], coef[2])) % 360.0
    return float(math.hypot(coef[2], coef[3])), float(phase)


def mean_over(time, v, t_from, t_to):
    """Time average of v over [t_from, t_to] (trapezoids on the samples inside)."""
    t, y = _axis("time", time, v, "signal")
    if not (t[0] <= t_from < t_to <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t_from}-{t_to} s is not inside the record ({t[0]}-{t[-1]} s)")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples inside {t_from}-{t_to} s")
    ts, ys = t[inside], y[inside]
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (ts[-1] - ts[0]))


def tian_return_ratio(v1, i1, v2, i2):
    """Return ratio T from Tian's two injections at a loop break.

    At the break, a voltage source runs from the driving node a to the loaded node b
    (v(b) - v(a) = Vi) and a current source injects into b. Run 1: Vi = 1, Ii = 0; run 2:
    Vi = 0, Ii = 1. v is v(b); i is the current through the voltage source from a to b.
    T is positive at DC for negative feedback."""
    arrays = [_as_array(n, x, complex_ok=True) for n, x in
              (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2))]
    n = arrays[0].size
    if any(a.size != n for a in arrays):
        raise MeasureError("v1, i1, v2 and i2 differ in length")
    v1a, i1a, v2a, i2a = arrays
    det = i1a * v2a - v1a * i2a
    if np.any(det == 0):
        raise MeasureError("the two injections are degenerate (i1 v2 - v1 i2 = 0)")
    d = 1 / det
    r = d * (i2a + 1)
    if np.any(r == -1):
        raise MeasureError("the two injections give 1 + r = 0")
    return (d - 1 - r) / (1 + r)


def phase_margin(freq, ret):
    """(phase margin in deg, crossover in Hz) of a return ratio T(f).

    The margin is 180 deg + arg(T) at the first frequency where |T| falls through 1, the
    phase of T unwrapped from the lowest frequency."""
    f, t = _axis("frequency", freq, ret, "return ratio", complex_ok=True, positive=True)
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError("return ratio: zero magnitude")
    if mag[0] <= 1:
        raise MeasureError(f"|T| = {mag[0]:.3g} at the lowest frequency: no loop gain to cross")
    down = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if down.size == 0:
        raise MeasureError("|T| never falls through 1 in the sweep")
    phase = np.unwrap(np.angle(t))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError(f"arg(T) = {math.degrees(phase[0]):.0f} deg at the lowest frequency: "
                           "the feedback there is not negative (or the break is reversed)")
    i = down[0]
    lm1, lm2 = math.log(mag[i]), math.log(mag[i + 1])
    a = (0 - lm1) / (lm2 - lm1)
    fc = math.exp(math.log(f[i]) + a * (math.log(f[i + 1]) - math.log(f[i])))
    ph = phase[i] + a * (phase[i + 1] - phase[i])
    return 180.0 + math.degrees(ph), fc


def worst(values, key=abs):
    """The element of values with the largest key (default: largest magnitude)."""
    vals = list(values)
    if not vals:
        raise MeasureError("no values to pick the worst of")
    for v in vals:
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise MeasureError(f"not a finite number: {v!r}")
    return max(vals, key=key)
