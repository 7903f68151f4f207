# ---------------------------------------------------------------------------------------
# records.py  long records of the behavioural model
# ---------------------------------------------------------------------------------------
"""python3 -m engafe.records CARD [--corner tt] [--seed 1]

CARD is a file holding the one `.model engafe eng_afe ...` card of the corner. The
results go to doc/records.csv and doc/record.png, the runs to build/records/.
"""

import argparse
import datetime
import math
import os
import re
import shutil
import sys
import time as clock
import tomllib

import numpy as np

from engafe import measure as m
from engafe.bench import BenchError, run_ngspice
from engafe.wrdata import TableError, column, read_table

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA         = os.path.join(ROOT, "model", "eng_afe.va")
OSDI       = os.path.join(ROOT, "build", "model", "eng_afe.osdi")
LIMITS     = os.path.join(ROOT, "signoff", "eng_afe.limits.toml")
DECK       = os.path.join(ROOT, "benches", "records.sp")
NOISE_DECK = os.path.join(ROOT, "benches", "records_noise.sp")
RUNS       = os.path.join(ROOT, "build", "records")
DOC        = os.path.join(ROOT, "doc")
CSV_NAME   = "records.csv"
PNG_NAME   = "record.png"

# ---- records ----------------------------------------------------------------------------

STEP_S     = 10e-6             # input samples and output grid
RECORD_S   = 2.0               # each range
SETTLED_S  = 0.1               # start-up of the model's filters, left out of SNR and noise
SPIKE_BAND = (200.0, 4000.0)   # the specification's noise band
TAPER_S    = 0.05              # faded ends of a record before its band limits

# nominal gain of each range, the specification's 80 and 60 dB, and its RANGE level (x vdd)
RANGES = {"high": (1e4, 1.0), "low": (1e3, 0.0)}

# nerve bursts: biphasic spikes (one sine period) at random times inside bursts
BURST_FIRST_S = 0.1
BURST_S       = (0.05, 0.15)
GAP_S         = (0.10, 0.25)
SPIKE_RATE_HZ = 300.0
SPIKE_PEAK_V  = (2e-6, 5e-6)
SPIKE_WIDTH_S = (0.8e-3, 1.2e-3)

# stimulation artefacts, monophasic: a pulse of PULSE_S with EDGE_S edges
DIFF_V     = 5e-3
CM_V       = 0.15
PULSE_S    = 200e-6
EDGE_S     = 10e-6
DIFF_AT_S  = (0.30, 0.80, 1.30, 1.80)
CM_AT_S    = (0.55, 1.05, 1.55)
CM_SIGN    = (1.0, -1.0, 1.0)

# recovery band at the input, taken to OUT through the range's nominal gain; a recovery
# must leave HOLD_S of its window (to the next artefact or the end) to count
BAND_IN_V  = 0.5e-6
HOLD_S     = 0.02

# a limit is taken as reached past 95% of the excursion from the centre to the limit
AT_LIMIT   = 0.95

# fixed streams of each seed
NOISE_STREAM = 0
SPIKE_STREAM = 1

NOISE_RATIO = (0.9, 1.1)       # record's output noise against .noise's, in band

# figure: the high range's differential artefact with the most spikes in its span
FIGURE_RANGE  = "high"
FIGURE_SPAN_S = (-0.010, 0.040)


class RecordError(RuntimeError):
    """A record that cannot be run or measured."""


# ---- measurements -----------------------------------------------------------------------

def recovery_time(time, v, ref, t_end, t_stop, band, hold=HOLD_S):
    """Seconds from t_end until |v - ref| stays within band up to t_stop.

    ref is an array on the same grid or a number (a rest level). 0 when v never leaves the
    band after t_end; math.inf when it is still outside later than t_stop - hold (the
    recovery does not come inside the window). The crossing is interpolated linearly."""
    t, y = m._axis("time", time, v, "signal")
    r = np.broadcast_to(np.asarray(ref, dtype=float), y.shape)
    if not np.all(np.isfinite(r)):
        raise m.MeasureError("reference: holds NaN or infinite values")
    if not (band > 0 and math.isfinite(band)):
        raise m.MeasureError(f"band must be a positive number, got {band!r}")
    if not (hold >= 0):
        raise m.MeasureError(f"hold must not be negative, got {hold!r}")
    if not (t[0] <= t_end < t_stop <= t[-1] * (1 + 1e-12)):
        raise m.MeasureError(f"window {t_end}-{t_stop} s is not inside the record "
                             f"({t[0]}-{t[-1]} s) or is empty")
    if t_stop - t_end <= hold:
        raise m.MeasureError(f"window {t_end}-{t_stop} s is not longer than the hold {hold} s")
    inside = np.nonzero((t >= t_end) & (t <= t_stop))[0]
    if inside.size < 2:
        raise m.MeasureError(f"fewer than two samples inside {t_end}-{t_stop} s")
    err = np.abs(y[inside] - r[inside])
    out = np.nonzero(err > band)[0]
    if out.size == 0:
        return 0.0
    last = out[-1]
    if last == inside.size - 1:
        return math.inf
    i, j = inside[last], inside[last + 1]
    e1, e2 = err[last], err[last + 1]
    t_in = t[i] + (e1 - band) / (e1 - e2) * (t[j] - t[i])
    if t_in > t_stop - hold:
        return math.inf
    return max(t_in - t_end, 0.0)


def _uniform(time, v):
    t, y = m._axis("time", time, v, "signal", min_points=16)
    steps = np.diff(t)
    if np.max(np.abs(steps - steps.mean())) > 1e-6 * steps.mean():
        raise m.MeasureError("time: not a uniform grid (band limits need one)")
    return t, y, float(steps.mean())


def band_limited(time, v, f_lo, f_hi, taper=TAPER_S):
    """v limited to f_lo..f_hi by a zero-phase FFT filter (whole bins in, the rest out).

    The record's first and last `taper` seconds are faded by half cosines first, so that
    a large signal outside the band does not leak into it from the record's ends; those
    spans are no longer the signal's."""
    t, y, step = _uniform(time, v)
    nyquist = 0.5 / step
    if not (0 < f_lo < f_hi <= nyquist):
        raise m.MeasureError(f"band {f_lo}-{f_hi} Hz: need 0 < f_lo < f_hi <= {nyquist} Hz")
    if not 0 <= 2 * taper < t[-1] - t[0]:
        raise m.MeasureError(f"the record ({t[-1] - t[0]} s) is too short for {taper} s tapers")
    fade = np.ones(t.size)
    ends = t - t[0] < taper
    fade[ends] = 0.5 - 0.5 * np.cos(math.pi * (t[ends] - t[0]) / taper)
    ends = t[-1] - t < taper
    fade[ends] = 0.5 - 0.5 * np.cos(math.pi * (t[-1] - t[ends]) / taper)
    spectrum = np.fft.rfft((y - y.mean()) * fade)
    freq = np.fft.rfftfreq(y.size, step)
    spectrum[(freq < f_lo) | (freq > f_hi)] = 0
    return np.fft.irfft(spectrum, y.size)


def band_power(time, v, f_lo, f_hi, windows=None, taper=TAPER_S):
    """Mean square of v limited to f_lo..f_hi, over the windows [(t0, t1), ...], which
    must avoid the tapered ends; by default over all but those ends."""
    t = m._as_array("time", time)
    limited = band_limited(t, v, f_lo, f_hi, taper)
    first, last = t[0] + taper, t[-1] - taper
    if windows is None:
        windows = [(first, last)]
    mask = np.zeros(t.size, dtype=bool)
    for t0, t1 in windows:
        if not t0 < t1:
            raise m.MeasureError(f"window {t0}-{t1} s is empty")
        if t0 < first - 1e-12 or t1 > last + 1e-12:
            raise m.MeasureError(f"window {t0}-{t1} s reaches into the tapered ends "
                                 f"(the record's signal is {first}-{last} s)")
        mask |= (t >= t0) & (t <= t1)
    if not np.any(mask):
        raise m.MeasureError("no sample inside the windows")
    return float(np.mean(limited[mask] ** 2))


def snr_db(time, signal_and_noise, noise, f_lo, f_hi, windows=None, noise_windows=None):
    """10 log10 of the band power of the signal over the windows against the noise's
    over noise_windows (by default, each over the whole record but its tapered ends).

    The signal is signal_and_noise - noise (the same noise in both records)."""
    t = m._as_array("time", time)
    both = m._as_array("signal_and_noise", signal_and_noise)
    alone = m._as_array("noise", noise)
    if not (t.size == both.size == alone.size):
        raise m.MeasureError("time, signal_and_noise and noise differ in length")
    p_noise = band_power(t, alone, f_lo, f_hi, noise_windows)
    if p_noise <= 0:
        raise m.MeasureError("no noise in the band")
    p_signal = band_power(t, both - alone, f_lo, f_hi, windows)
    if p_signal <= 0:
        raise m.MeasureError("no signal in the band")
    return 10 * math.log10(p_signal / p_noise)


def clip_fraction(time, v, low, high):
    """Fraction of the record's time with v <= low or v >= high (trapezoid weights)."""
    t, y = m._axis("time", time, v, "signal")
    if not low < high:
        raise m.MeasureError(f"limits out of order: {low} and {high}")
    weight = np.zeros(t.size)
    dt = np.diff(t)
    weight[:-1] += dt / 2
    weight[1:] += dt / 2
    at = (y <= low) | (y >= high)
    return float(np.sum(weight[at]) / (t[-1] - t[0]))


# ---- stimuli ----------------------------------------------------------------------------

def noise_wave(freq, density, count, step, seed):
    """A seeded noise record whose one-sided density follows density(freq) (V/rtHz).

    Unit white noise is shaped in the frequency domain; the density is interpolated on
    log-log axes, the DC bin is left out."""
    f, d = m._axis("frequency", freq, density, "density", positive=True)
    if np.any(d <= 0):
        raise m.MeasureError("density: values must be positive")
    bins = np.fft.rfftfreq(count, step)
    if bins[1] < f[0] * (1 - 1e-9) or bins[-1] > f[-1] * (1 + 1e-9):
        raise m.MeasureError(f"the record's {bins[1]:.3g}-{bins[-1]:.3g} Hz is outside the "
                             f"density's {f[0]:.3g}-{f[-1]:.3g} Hz")
    rng = np.random.default_rng([seed, NOISE_STREAM])
    spectrum = np.fft.rfft(rng.standard_normal(count))
    shape = np.zeros(bins.size)
    shape[1:] = np.exp(np.interp(np.log(bins[1:]), np.log(f), np.log(d)))
    # unit white noise has a one-sided density of 2 step (V^2/Hz)
    return np.fft.irfft(spectrum * shape / math.sqrt(2 * step), count)


def spike_train(count, step, seed):
    """(wave, spike windows, bursts) of seeded nerve bursts over count samples."""
    rng = np.random.default_rng([seed, SPIKE_STREAM])
    wave = np.zeros(count)
    spikes, bursts = [], []
    t_last = (count - 1) * step - SPIKE_WIDTH_S[1]
    start = BURST_FIRST_S + rng.uniform(0, GAP_S[0])
    while True:
        stop = start + rng.uniform(*BURST_S)
        if stop > t_last:
            break
        bursts.append((start, stop))
        at = start + rng.exponential(1 / SPIKE_RATE_HZ)
        while at < stop:
            first = int(round(at / step))
            length = int(round(rng.uniform(*SPIKE_WIDTH_S) / step))
            peak = rng.uniform(*SPIKE_PEAK_V) * rng.choice((-1.0, 1.0))
            wave[first:first + length + 1] += peak * np.sin(2 * math.pi * np.arange(length + 1) / length)
            spikes.append((first * step, (first + length) * step))
            at += rng.exponential(1 / SPIKE_RATE_HZ)
        start = stop + rng.uniform(*GAP_S)
    return wave, spikes, bursts


def pulse_corners(at, level):
    """Corner points (time, value) of one monophasic artefact pulse starting at `at`."""
    return [(at, 0.0), (at + EDGE_S, level), (at + PULSE_S, level),
            (at + PULSE_S + EDGE_S, 0.0)]


def artefact_end(at):
    return at + PULSE_S + EDGE_S


def sparse_pulses(times, levels, t_stop):
    points = [(0.0, 0.0)]
    for at, level in sorted(zip(times, levels)):
        points += pulse_corners(at, level)
    points.append((t_stop, 0.0))
    return points


# ---- inputs -----------------------------------------------------------------------------

def read_card(path):
    """The card's text, checked to hold exactly one .model engafe eng_afe card."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such card file")
    with open(path, errors="replace") as fh:
        text = fh.read()
    lines = [ln.strip() for ln in text.split("\n")]
    body = [ln for ln in lines if ln and not ln.startswith("*")]
    if not body:
        raise RecordError(f"{path}: empty card")
    heads = [ln for ln in body if ln.lower().startswith(".model")]
    if len(heads) != 1 or not re.match(r"\.model\s+engafe\s+eng_afe\b", heads[0], re.IGNORECASE):
        raise RecordError(f"{path}: expected exactly one '.model engafe eng_afe' card")
    if any(not (ln.lower().startswith(".model") or ln.startswith("+")) for ln in body):
        raise RecordError(f"{path}: a line that is neither the card nor its continuation")
    card_params(text, path)
    return text


def card_params(text, path="card"):
    """{name: value} of the card's key=value pairs."""
    body = " ".join(ln.strip().lstrip("+") for ln in text.split("\n")
                    if ln.strip() and not ln.strip().startswith("*"))
    body = re.sub(r"^\s*\.model\s+engafe\s+eng_afe\s*", "", body, flags=re.IGNORECASE)
    body = body.strip().strip("()")
    params = {}
    for key, value in re.findall(r"(\S+?)\s*=\s*(\S+)", body):
        number = spice_number(value)
        if number is None:
            raise RecordError(f"{path}: {key}={value} is not a number")
        params[key.lower()] = number
    rest = re.sub(r"(\S+?)\s*=\s*(\S+)", "", body).strip()
    if rest:
        raise RecordError(f"{path}: cannot read '{rest[:40]}' in the card")
    return params


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number (1.5e3, 1.5k, 2meg, 10u) as a float, or None."""
    hit = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                       text.lower())
    if not hit:
        return None
    return float(hit.group(1)) * SCALES.get(hit.group(2), 1.0)


def va_defaults(path=VA):
    """{name: default} of the model's real parameters."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no model source")
    with open(path) as fh:
        text = fh.read()
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise RecordError(f"{path}: no parameter defaults found")
    return {name.lower(): float(value) for name, value in found}


def read_corner(name, path=LIMITS):
    """(vdd, temp) of a corner of the lock's limits file."""
    try:
        with open(path, "rb") as fh:
            limits = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RecordError(f"{path}: {exc}") from None
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            return float(corner["vdd"]), float(corner["temp"])
    raise RecordError(f"no corner {name!r} in {path}")


def check_osdi():
    if not os.path.isfile(OSDI):
        raise RecordError(f"{OSDI}: no compiled model (make build/model/eng_afe.osdi)")
    if os.path.getmtime(OSDI) < os.path.getmtime(VA):
        raise RecordError(f"{OSDI} is older than {VA} (make build/model/eng_afe.osdi)")


def card_source(path, text):
    source = f"card {os.path.relpath(os.path.abspath(path), ROOT)}"
    note = next((ln.strip("* ").strip() for ln in text.split("\n") if ln.startswith("*")), "")
    if note:
        return f"{source} ({note})"
    if not card_params(text, path):
        return f"{source} (no parameters: the defaults of model/eng_afe.va)"
    return source


# ---- runs -------------------------------------------------------------------------------

def prepare(folder, card, vdd, temp, range_level, t_stop):
    """A fresh run folder with .spiceinit and run.inc."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n"
                 f"osdi '{OSDI}'\n"
                 f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    with open(os.path.join(folder, "run.inc"), "w") as fh:
        fh.write("* run.inc: written by engafe/records.py\n"
                 f".param vdd={vdd:g} rng={range_level:g} tstop={t_stop:g}\n"
                 f".temp {temp:g}\n"
                 f".include {os.path.abspath(card)}\n")


def _ngspice(folder, deck, what):
    shutil.copy(deck, os.path.join(folder, os.path.basename(deck)))
    began = clock.monotonic()
    try:
        run_ngspice(folder, os.path.basename(deck), "run.log", what)
    except BenchError as exc:
        raise RecordError(str(exc)) from None
    return clock.monotonic() - began


def run_noise(folder):
    """(frequency, input density, output density, run time) of the model's .noise."""
    seconds = _ngspice(folder, NOISE_DECK, f"noise in {folder}")
    path = os.path.join(folder, "noise.txt")
    table = read_table(path)
    f = column(table, "frequency", path).real
    return (f, column(table, "inoise_spectrum", path).real,
            column(table, "onoise_spectrum", path).real, seconds)


RECORD_COLUMNS = (("time", "time"), ("out", "v(out_rec)"), ("ref", "v(out_ref)"),
                  ("noise", "v(out_noi)"), ("dd", "v(drec)"), ("cm", "v(cmrec)"),
                  ("go", "go_rec"), ("go_ref", "go_ref"))


def write_wave(path, values, step):
    grid = np.arange(values.size) * step
    np.savetxt(path, np.column_stack([grid, values]), fmt=("%.8e", "%.6e"))


def run_record(folder, wave, noise, art_points, cm_points, what):
    """The three traces of one transient on the model (record, reference, noise alone)
    with their inputs and GO, and the run time."""
    write_wave(os.path.join(folder, "wave.txt"), wave, STEP_S)
    write_wave(os.path.join(folder, "noise_wave.txt"), noise, STEP_S)
    for name, points in (("art.txt", art_points), ("cm.txt", cm_points)):
        np.savetxt(os.path.join(folder, name), np.array(points), fmt=("%.8e", "%.6e"))
    seconds = _ngspice(folder, DECK, what)
    path = os.path.join(folder, "record.txt")
    table = read_table(path)
    out = {key: column(table, name, path).real for key, name in RECORD_COLUMNS}
    t = out["time"]
    if t.size != wave.size or abs(t[-1] - (wave.size - 1) * STEP_S) > 1e-3 * STEP_S:
        raise RecordError(f"{path}: {t.size} points to {t[-1]} s, expected {wave.size} "
                          f"to {(wave.size - 1) * STEP_S} s")
    return out, seconds


# ---- one range ----------------------------------------------------------------------------

def run_range(name, card, vdd, temp, seed, params):
    gain, level = RANGES[name]
    count = int(round(RECORD_S / STEP_S)) + 1
    base = os.path.join(RUNS, name)
    rows = []

    # noise density of the model on the records' drive
    folder = os.path.join(base, "noise")
    prepare(folder, card, vdd, temp, level * vdd, RECORD_S)
    f, inoise, onoise, seconds = run_noise(folder)
    rows.append((name, "run_time_noise", "", seconds, "s", ".noise"))

    # the record, its artefact-free reference and the noise alone, one seed
    noise = noise_wave(f, inoise, count, STEP_S, seed)
    spikes, spike_windows, bursts = spike_train(count, STEP_S, seed)
    art_points = sparse_pulses(DIFF_AT_S, [DIFF_V] * len(DIFF_AT_S), RECORD_S)
    cm_points = sparse_pulses(CM_AT_S, [CM_V * s for s in CM_SIGN], RECORD_S)
    folder = os.path.join(base, "record")
    prepare(folder, card, vdd, temp, level * vdd, RECORD_S)
    rec, seconds = run_record(folder, noise + spikes, noise, art_points, cm_points,
                              f"{name} range record")
    rows.append((name, "run_time_record", "", seconds, "s", "transient of the three records"))
    t = rec["time"]

    # recovery after each artefact
    band = BAND_IN_V * gain
    recoveries = {}
    for at, kind, stop in artefact_windows(t[-1]):
        recovery = recovery_time(t, rec["out"], rec["ref"], artefact_end(at), stop, band)
        recoveries[at] = recovery
        window = (t >= at) & (t <= stop)
        peak = float(np.max(np.abs(rec["out"][window] - rec["ref"][window])))
        rows.append((name, f"recovery_{kind}", f"{at:.3f}", recovery_value(recovery), "ms",
                     recovery_state(recovery)))
        rows.append((name, f"peak_{kind}", f"{at:.3f}", peak * 1e3, "mV",
                     "largest |OUT - reference|"))

    # spike-band SNR, and the noise against .noise
    settled = [(SETTLED_S, t[-1] - TAPER_S)]
    windows = [w for w in spike_windows if w[0] >= settled[0][0] and w[1] <= settled[0][1]]
    snr = snr_db(t, rec["ref"], rec["noise"], *SPIKE_BAND, windows, settled)
    rows.append((name, "snr_spike_band", "", snr, "dB",
                 f"{len(windows)} spikes in {len(bursts)} bursts"))
    noise_out = math.sqrt(band_power(t, rec["noise"], *SPIKE_BAND, settled))
    noise_expected = m.integrated_noise(f, onoise, *SPIKE_BAND)
    noise_in = math.sqrt(band_power(t, noise, *SPIKE_BAND))
    rows.append((name, "noise_out_band", "", noise_out * 1e3, "mVrms",
                 f".noise gives {noise_expected * 1e3:.4g}"))
    rows.append((name, "noise_in_band", "", noise_in * 1e6, "uVrms",
                 f".noise gives {m.integrated_noise(f, inoise, *SPIKE_BAND) * 1e6:.4g}"))
    ratio = noise_out / noise_expected
    if not NOISE_RATIO[0] <= ratio <= NOISE_RATIO[1]:
        raise RecordError(f"{name} range: the record's output noise is {ratio:.3f} times "
                          ".noise's in the band: the input noise is not the model's density")

    # clipping of OUT and of the gain stage
    mid = 0.5 * (params["out_low"] + vdd - params["out_high"])
    half = 0.5 * (vdd - params["out_high"] - params["out_low"])
    v_go = 0.5 * vdd - params["go_margin"]
    for kind, out, go in (("record", rec["out"], rec["go"]), ("reference", rec["ref"], rec["go_ref"])):
        rows.append((name, f"clip_out_{kind}", "",
                     clip_fraction(t, out, mid - AT_LIMIT * half, mid + AT_LIMIT * half),
                     "fraction", ""))
        rows.append((name, f"clip_go_{kind}", "",
                     clip_fraction(t, go, -AT_LIMIT * v_go, AT_LIMIT * v_go), "fraction", ""))
    return rows, (rec, windows, recoveries, band)


def artefact_windows(t_last):
    """(start, kind, end of its window) of each artefact of a record, in time order.

    A window ends one sample before the next artefact's start: the output grid is
    interpolated, and the sample at that start may already hold its edge."""
    events = sorted([(at, "diff") for at in DIFF_AT_S] + [(at, "cm") for at in CM_AT_S])
    stops = [at - STEP_S for at, _ in events[1:]] + [t_last]
    return [(at, kind, stop) for (at, kind), stop in zip(events, stops)]


def busiest(times, spikes):
    """Of the artefacts at times, the one with the most spikes in the figure's span."""
    def count(at):
        return sum(1 for w in spikes if at + FIGURE_SPAN_S[0] <= w[0] <= at + FIGURE_SPAN_S[1])
    return max(times, key=count)


def recovery_value(recovery):
    return recovery * 1e3 if math.isfinite(recovery) else "never"


def recovery_state(recovery):
    if recovery == 0:
        return "within the band throughout"
    if math.isinf(recovery):
        return f"never: outside the band later than {HOLD_S * 1e3:g} ms before the window's end"
    return "recovered"


# ---- outputs ------------------------------------------------------------------------------

def _cell(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def write_csv(path, header, rows, columns="range,item,at_s,value,unit,note"):
    with open(path, "w") as fh:
        for line in header:
            fh.write(f"# {line}\n")
        fh.write(columns + "\n")
        for row in rows:
            fh.write(",".join(_cell(x).replace(",", ";") for x in row) + "\n")


def write_figure(path, record, at, recovery, band, title, footer):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = record["time"]
    span = (t >= at + FIGURE_SPAN_S[0]) & (t <= at + FIGURE_SPAN_S[1])
    ms = (t[span] - at) * 1e3
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.6), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": (1, 1.6)})
    top.plot(ms, record["dd"][span] * 1e6, lw=0.6, color="tab:blue")
    top.set_ylim(-15, 15)
    top.set_ylabel("INP-INN (uV)", fontsize=7)
    top.axvspan(0, (PULSE_S + EDGE_S) * 1e3, color="tab:red", alpha=0.25, lw=0)
    top.text(0.5, 10, f"artefact {DIFF_V * 1e3:g} mV, {PULSE_S * 1e6:g} us (off scale)",
             fontsize=6, color="tab:red")
    bottom.plot(ms, record["ref"][span], lw=0.6, color="0.6", label="artefact-free record")
    bottom.plot(ms, record["out"][span], lw=0.6, color="tab:blue", label="record")
    if math.isfinite(recovery):
        done = (artefact_end(at) - at + recovery) * 1e3
        bottom.axvline(done, color="tab:red", lw=0.6, ls="--")
        bottom.text(done + 0.5, 0.3, f"within {band * 1e3:g} mV of the artefact-free record "
                    f"{recovery * 1e3:.2g} ms after the artefact", fontsize=6, color="tab:red",
                    transform=bottom.get_xaxis_transform())
    else:
        bottom.text(1, 0.3, f"not within {band * 1e3:g} mV of the artefact-free record",
                    fontsize=6, color="tab:red", transform=bottom.get_xaxis_transform())
    bottom.set_ylabel("OUT (V)", fontsize=7)
    bottom.set_xlabel("time from the artefact's start (ms)", fontsize=7)
    bottom.legend(fontsize=6, loc="lower right")
    for ax in (top, bottom):
        ax.tick_params(labelsize=6)
        ax.grid(lw=0.3, alpha=0.5)
    fig.suptitle(title, fontsize=8)
    fig.text(0.01, 0.01, footer, fontsize=5.5, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, format="png", dpi=100)
    plt.close(fig)


# ---- command ------------------------------------------------------------------------------

def run(card, corner, seed):
    text = read_card(card)
    check_osdi()
    vdd, temp = read_corner(corner)
    params = va_defaults()
    params.update(card_params(text, card))
    for key in ("out_low", "out_high", "go_margin"):
        if key not in params:
            raise RecordError(f"no value for the model parameter {key}")
    for deck in (DECK, NOISE_DECK):
        if not os.path.isfile(deck):
            raise RecordError(f"{deck}: no such deck")

    rows, kept = [], {}
    for name in RANGES:
        range_rows, kept[name] = run_range(name, card, vdd, temp, seed, params)
        rows += range_rows

    today = datetime.date.today().isoformat()
    source = card_source(card, text)
    header = [
        "generated by engafe/records.py (make records); results of the behavioural model",
        f"run: {source}; corner {corner} ({vdd:g} V; {temp:g} C); seed {seed}; {today}",
        f"each range: {RECORD_S:g} s; input sampled every {STEP_S * 1e6:g} us; noise seeded "
        "from the model's own .noise density (200 ohm each side included)",
        f"artefacts monophasic: differential {DIFF_V * 1e3:g} mV and common mode "
        f"{CM_V * 1e3:g} mV; each {PULSE_S * 1e6:g} us with {EDGE_S * 1e6:g} us edges",
        f"recovery: from the artefact's end until OUT stays within {BAND_IN_V * 1e6:g} uV "
        "(input-referred through the range's nominal gain) of the artefact-free record of "
        "the same seed; never = not within the window to the next artefact",
        f"snr: band power {SPIKE_BAND[0]:g}-{SPIKE_BAND[1]:g} Hz of OUT's spike response "
        "(reference minus noise-only record) over the spikes' own spans; against the "
        f"noise-only record's from {SETTLED_S:g} s to {TAPER_S * 1e3:g} ms before the end",
        f"clip: fraction of time past {AT_LIMIT * 100:g}% of the way to a limit (OUT: "
        "out_low and VDD - out_high; the gain stage's output: the model's ngo against "
        "+-(VDD / 2 - go_margin))",
    ]
    os.makedirs(DOC, exist_ok=True)
    csv_tmp = os.path.join(DOC, f".{CSV_NAME}.tmp")
    png_tmp = os.path.join(DOC, f".{PNG_NAME}.tmp")
    try:
        write_csv(csv_tmp, header, rows)
        record, spikes, recoveries, band = kept[FIGURE_RANGE]
        at = busiest(DIFF_AT_S, spikes)
        write_figure(png_tmp, record, at, recoveries[at], band,
                     f"eng_afe behavioural model: {FIGURE_RANGE} range, differential artefact "
                     f"at {at:g} s, corner {corner}, seed {seed}",
                     f"generated by engafe/records.py; card "
                     f"{os.path.relpath(os.path.abspath(card), ROOT)}; {today}")
        os.replace(csv_tmp, os.path.join(DOC, CSV_NAME))
        os.replace(png_tmp, os.path.join(DOC, PNG_NAME))
    finally:
        for path in (csv_tmp, png_tmp):
            if os.path.exists(path):
                os.remove(path)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m engafe.records")
    parser.add_argument("card", help="file holding the corner's .model engafe eng_afe card")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        rows = run(args.card, args.corner, args.seed)
    except (RecordError, m.MeasureError, TableError) as exc:
        print(f"engafe.records: {exc}", file=sys.stderr)
        return 1
    for row in rows:
        print("  ".join(_cell(x) for x in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
