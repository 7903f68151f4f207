# ---------------------------------------------------------------------------------------
# fit.py  model parameters from block responses and block noise
# ---------------------------------------------------------------------------------------
import math
import os

import numpy as np

from engafe import bench
from engafe.measure import MeasureError, log_crossing

NOISE_FIT_HZ = (100.0, 10e3)
# every device's shares must add up to the analysis's own output noise
NOISE_SUM_TOLERANCE = 0.02


class FitError(ValueError):
    """Block results that cannot give a model parameter."""


# ---- ngspice noise tables -------------------------------------------------------------

def read_noise_raw(path):
    """(frequency, {vector: density}) of an ASCII raw file of a noise spectrum.

    The file holds ngspice's noise1-type plot with every device's share
    (noise ... pts_per_summary), written by `write` after `setplot previous`."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file (did the block deck run?)")
    try:
        plot, names, rows = bench.raw_table(path)
    except bench.BenchError as exc:
        raise FitError(str(exc)) from None
    if "Noise Spectral Density" not in plot:
        raise FitError(f"{path}: holds '{plot}', not a noise spectrum")
    data = np.array(rows)
    if data.shape[0] < 3 or names[0] != "frequency" or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: fewer than 3 points, no frequency vector, or non-finite values")
    vectors = {}
    for k, name in enumerate(names[1:], start=1):
        vectors.setdefault(name, data[:, k])
    for need in ("inoise_spectrum", "onoise_spectrum"):
        if need not in vectors:
            raise FitError(f"{path}: no {need}")
    return data[:, 0], vectors


def device_totals(names):
    """Vectors that hold one device's whole share: onoise_X where no other onoise_Y
    has X = Y_suffix (PSP and r3_cmc print each noise source as X_suffix too)."""
    shares = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    taken = set(shares)
    totals = []
    for name in shares:
        parts = name.split("_")
        parent = any("_".join(parts[:k]) in taken for k in range(2, len(parts)))
        if not parent:
            totals.append(name)
    return totals


def own_noise(freq, vectors, prefixes, path="noise"):
    """Input-referred noise density squared (V^2/Hz) of the devices whose instance names
    start with one of prefixes, and the share of the output noise they make."""
    onoise = vectors["onoise_spectrum"]
    inoise = vectors["inoise_spectrum"]
    if np.any(onoise <= 0) or np.any(inoise <= 0):
        raise FitError(f"{path}: zero noise")
    totals = device_totals(vectors)
    whole = sum(vectors[n] ** 2 for n in totals)
    if not np.allclose(whole, onoise ** 2, rtol=NOISE_SUM_TOLERANCE, atol=0):
        worst = float(np.max(np.abs(whole / onoise ** 2 - 1)))
        raise FitError(f"{path}: the device shares add up to {worst:.1%} off the output noise")
    mine = [n for n in totals if n[7:].split(".", 1)[-1].startswith(tuple(prefixes))]
    if not mine:
        raise FitError(f"{path}: no device under {', '.join(prefixes)}")
    own = sum(vectors[n] ** 2 for n in mine)
    return own * (inoise / onoise) ** 2, own / onoise ** 2


def fit_noise(freq, psd, band=NOISE_FIT_HZ):
    """(sw, kf, worst relative error) of psd ~ sw + kf / f over band, least squares on
    the relative error."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.shape != s.shape or f.ndim != 1:
        raise FitError("noise fit: frequency and density differ in shape")
    keep = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(keep) < 3:
        raise FitError(f"noise fit: fewer than 3 points in {band[0]:g}-{band[1]:g} Hz")
    f, s = f[keep], s[keep]
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise FitError("noise fit: density must be positive and finite")
    a = np.column_stack([1 / s, 1 / (f * s)])
    (sw, kf), *_ = np.linalg.lstsq(a, np.ones_like(s), rcond=None)
    if kf < 0:
        sw, kf = float(np.mean(1 / s) / np.mean(1 / s ** 2)), 0.0
    elif sw < 0:
        sw, kf = 0.0, float(np.mean(1 / (f * s)) / np.mean(1 / (f * s) ** 2))
    err = float(np.max(np.abs((sw + kf / f) / s - 1)))
    return float(sw), float(kf), err


# ---- block responses ------------------------------------------------------------------

def block_response(freq, h, f_ref, name="block"):
    """(signed gain at f_ref, lower -3 dB point or None, upper or None) of a response.

    f_ref must lie in the block's flat band. Each edge is the crossing of the gain at
    f_ref less 3 dB nearest to f_ref on its side; an edge that the sweep does not reach
    is None. The blocks' responses peak far below their band, where the pseudo-resistors
    take over, so the peak is no reference."""
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 3:
        raise FitError(f"{name}: frequency and response differ in shape, or < 3 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(np.diff(f) <= 0):
        raise FitError(f"{name}: non-finite values, or frequency not increasing")
    if not f[0] < f_ref < f[-1]:
        raise FitError(f"{name}: {f_ref:g} Hz is outside the sweep")
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise FitError(f"{name}: zero response")
    db = 20 * np.log10(mag)
    logf = np.log(f)
    ref_db = float(np.interp(math.log(f_ref), logf, db))
    ref_re = float(np.interp(math.log(f_ref), logf, h.real))
    gain = 10 ** (ref_db / 20) * (1.0 if ref_re >= 0 else -1.0)
    level = ref_db - 10 * math.log10(2)
    k = int(np.searchsorted(f, f_ref))
    lo = hi = None
    below = np.nonzero(db[:k] < level)[0]
    if below.size:
        i = below[-1]
        lo = log_crossing(f[i], f[i + 1], db[i], db[i + 1], level)
    above = np.nonzero(db[k:] < level)[0]
    if above.size:
        j = k + above[0]
        hi = log_crossing(f[j - 1], f[j], db[j - 1], db[j], level)
    return gain, lo, hi


def ratio(num, den, name):
    num = np.asarray(num, dtype=complex)
    den = np.asarray(den, dtype=complex)
    if np.any(np.abs(den) == 0):
        raise FitError(f"{name}: zero input")
    return num / den


def require(value, name):
    """value, or FitError when an edge that the model needs was not found."""
    if value is None or not math.isfinite(value):
        raise FitError(f"{name}: not found in the block's sweep")
    return value


__all__ = ["FitError", "MeasureError", "read_noise_raw", "device_totals", "own_noise",
           "fit_noise", "block_response", "ratio", "require"]
