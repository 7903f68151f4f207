# ---------------------------------------------------------------------------------------
# post.py  post scripts of the benches
# ---------------------------------------------------------------------------------------
"""python3 -m engafe.post BENCH [RUN_FOLDER]: a bench's figures as 'name = value' lines."""

import math
import os
import sys

import numpy as np

from engafe import measure as m
from engafe.wrdata import TableError, column, read_table

TONE_HZ = 1000.0
TONE_PEAK_V = 20e-6          # the tone benches' differential source, peak
NOISE_BAND_HZ = (200.0, 4000.0)
NEF_BW_HZ = 3800.0           # the specification's BW for NEF
PSRR_BAND_HZ = (100.0, 4000.0)
RAMP_WINDOW_S = (0.150, 0.250)   # after the ramp's end and after the dip's end


class PostError(RuntimeError):
    """A bench's outputs cannot give its figures."""


def _load(folder, name):
    return read_table(os.path.join(folder, name))


def _col(table, name, where):
    return column(table, name, where)


def _transient(folder, name):
    """A transient table whose rows are in strictly increasing time.

    Where ngspice cuts its step to a few attoseconds at an edge, wrdata prints several
    rows under one time stamp; only the last of such rows is kept."""
    table = _load(folder, name)
    time = _col(table, "time", name).real
    keep = m.increasing_rows(time)
    return {key: value[keep] for key, value in table.items()}


_FIGURES = []


def _emit(name, value):
    """Keep one figure; main() prints them all only if the whole bench's post succeeded.

    Any missing or garbled input ends the script with a message on stderr and exit status
    1, and then no figure of that bench is printed."""
    if not isinstance(value, (float, int)) or not math.isfinite(value):
        raise PostError(f"figure {name} is not a finite number: {value!r}")
    _FIGURES.append((name, float(value)))


STATE_NODES = ("itop", "sn1", "sp2", "sn2", "sp3", "sn3", "go")


def post_ac(folder):
    op = _load(folder, "ac_op.txt")
    for node in STATE_NODES:
        _emit(f"op_{node}_v", float(_col(op, node, "ac_op.txt")[0].real))
    for rng in ("high", "low"):
        path = f"ac_{rng}.txt"
        t = _load(folder, path)
        f = _col(t, "frequency", path).real
        h = _col(t, "v(out)", path)
        _emit(f"gain_{rng}_db", m.gain_db_at(f, h, TONE_HZ))
        lo, hi = m.band_edges(f, h)
        _emit(f"flo_{rng}_hz", lo)
        _emit(f"fhi_{rng}_hz", hi)

        # supply rejection, the same sweep driven from VDD alone
        path = f"ac_{rng}_supply.txt"
        ts = _load(folder, path)
        fs = _col(ts, "frequency", path).real
        if fs.size != f.size or np.any(np.abs(fs - f) > 1e-9 * f):
            raise PostError(f"ac_{rng}.txt and {path} are on different frequency grids")
        worst, at = m.supply_rejection(f, h, _col(ts, "v(out)", path), *PSRR_BAND_HZ)
        _emit(f"psrr_{rng}_db", worst)
        _emit(f"psrr_{rng}_hz", at)


def _noise_density(folder, path):
    t = _load(folder, path)
    f = _col(t, "frequency", path).real
    d = _col(t, "inoise_spectrum", path).real
    return f, d


def post_noise(folder):
    f, d = _noise_density(folder, "noise.txt")
    _emit("in_1k_nv", m.density_at(f, d, TONE_HZ) * 1e9)
    _emit("in_int_uv", m.integrated_noise(f, d, *NOISE_BAND_HZ) * 1e6)


def post_stack_noise(folder):
    f, d = _noise_density(folder, "stack_noise.txt")
    _emit("in_1k_nv", m.density_at(f, d, TONE_HZ) * 1e9)


def post_nef(folder):
    f, d = _noise_density(folder, "nef_noise.txt")
    op = _load(folder, "nef_op.txt")
    idd = float(_col(op, "idd", "nef_op.txt")[0].real)
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_TEMP is not set to a temperature in C") from None
    vrms = m.integrated_noise(f, d, *NOISE_BAND_HZ)
    _emit("vrms_uv", vrms * 1e6)
    _emit("idd_ua", idd * 1e6)
    _emit("nef", m.nef(vrms, idd, NEF_BW_HZ, temp))


def post_cmrr(folder):
    dm = _load(folder, "cmrr_dm.txt")
    cm = _load(folder, "cmrr_cm.txt")
    g_dm = m.gain_db_at(_col(dm, "frequency", "cmrr_dm.txt").real,
                        _col(dm, "v(out)", "cmrr_dm.txt"), TONE_HZ)
    g_cm = m.gain_db_at(_col(cm, "frequency", "cmrr_cm.txt").real,
                        _col(cm, "v(out)", "cmrr_cm.txt"), TONE_HZ)
    _emit("adm_db", g_dm)
    _emit("acm_db", g_cm)
    _emit("cmrr_db", g_dm - g_cm)


def post_settle(folder):
    for direction in ("low", "high"):
        path = f"settle_to_{direction}.txt"
        t = _transient(folder, path)
        time = _col(t, "time", path).real
        out = _col(t, "v(out)", path).real
        go = _col(t, "go", path).real
        vref = _col(t, "vref", path).real
        _emit(f"to_{direction}_mv", m.settling_distance(time, out, 0.050, 0.200) * 1e3)
        _emit(f"go_to_{direction}_v", m.max_abs_deviation(time, go, vref, 0.050, 0.200))


def post_isupply(folder):
    t = _transient(folder, "isupply.txt")
    time = _col(t, "time", "isupply.txt").real
    idd = _col(t, "idd", "isupply.txt").real
    _emit("idd_ua", m.mean_over(time, idd, 1e-3, time[-1]) * 1e6)


def _fitted_gain_db(time, out, t_from, t_to, path):
    amp = m.tone_amplitude(time, out, TONE_HZ, t_from, t_to)
    if amp <= 0:
        raise PostError(f"{path}: no tone at the output")
    return 20 * math.log10(amp / TONE_PEAK_V)


def _tone_gain(folder, path, t_from, t_to):
    t = _transient(folder, path)
    time = _col(t, "time", path).real
    return _fitted_gain_db(time, _col(t, "v(out)", path).real, t_from, t_to, path)


def post_tone(folder):
    _emit("gain_db", _tone_gain(folder, "tone.txt", 0.015, 0.025))
    t = _transient(folder, "tone.txt")
    time = _col(t, "time", "tone.txt").real
    out = _col(t, "v(out)", "tone.txt").real
    _emit("phase_deg", m.tone_phase(time, out, TONE_HZ, 0.015, 0.025))


def post_cmwin(folder):
    for side in ("minus", "plus"):
        _emit(f"gain_{side}_db", _tone_gain(folder, f"cmwin_{side}.txt", 0.015, 0.025))


def _tian(folder, stem):
    pv, pi = f"{stem}_v.txt", f"{stem}_i.txt"
    tv, ti = _load(folder, pv), _load(folder, pi)
    f = _col(tv, "frequency", pv).real
    f2 = _col(ti, "frequency", pi).real
    if f.size != f2.size or np.any(np.abs(f - f2) > 1e-9 * f):
        raise PostError(f"{pv} and {pi} are on different frequency grids")
    # vb = v(b); ivi = i(Vi), which ngspice counts from b through the source to a
    ret = m.tian_return_ratio(_col(tv, "vb", pv), -_col(tv, "ivi", pv),
                              _col(ti, "vb", pi), -_col(ti, "ivi", pi))
    return m.phase_margin(f, ret)


def post_loop_cmfb(folder):
    for k in (1, 2, 3):
        pm, fc = _tian(folder, f"loop_cmfb{k}")
        _emit(f"pm{k}_deg", pm)
        _emit(f"fc{k}_hz", fc)


def post_loop_gain(folder):
    for rng in ("high", "low"):
        pm, fc = _tian(folder, f"loop_gain_{rng}")
        _emit(f"pm_{rng}_deg", pm)
        _emit(f"fc_{rng}_hz", fc)


def post_startup(folder):
    path = "startup.txt"
    t = _transient(folder, path)
    time = _col(t, "time", path).real
    t_end = 1.0
    errs = []
    for k in (1, 2, 3):
        sense = _col(t, f"cm{k}", path).real
        ref = _col(t, f"ref{k}", path).real
        err = abs(m.value_at(time, sense - ref, t_end, log_x=False))
        _emit(f"cm{k}_err_mv", err * 1e3)
        errs.append(err)
    _emit("cm_err_mv", m.worst(errs) * 1e3)
    for k in (1, 2, 3):
        vds = _col(t, f"ser{k}", path).real
        _emit(f"ser{k}_vds_mv", m.value_at(time, vds, t_end, log_x=False) * 1e3)
    _emit("gain_db", _tone_gain(folder, path, 1.005, 1.015))
    for node in STATE_NODES:
        _emit(f"{node}_v", m.mean_over(time, _col(t, node, path).real, 1.005, 1.015))


def post_ramp(folder):
    path = "ramp.txt"
    t = _transient(folder, path)
    time = _col(t, "time", path).real
    vdd = _col(t, "supply", path).real
    out = _col(t, "v(out)", path).real
    pairs = [(_col(t, f"cm{k}", path).real, _col(t, f"ref{k}", path).real) for k in (1, 2, 3)]
    fs = _col(t, "fs", path).real
    ramp_end, dip_start, dip_end = m.supply_events(time, vdd)

    # gain and pair common modes after the ramp and after the dip
    for stage, t0 in (("ramp", ramp_end), ("dip", dip_end)):
        t_from, t_to = t0 + RAMP_WINDOW_S[0], t0 + RAMP_WINDOW_S[1]
        _emit(f"{stage}_gain_db", _fitted_gain_db(time, out, t_from, t_to, path))
        errs = []
        for k, (sense, ref) in enumerate(pairs, start=1):
            err = m.max_abs_deviation(time, sense, ref, t_from, t_to)
            _emit(f"{stage}_cm{k}_err_mv", err * 1e3)
            errs.append(err)
        _emit(f"{stage}_cm_err_mv", m.worst(errs) * 1e3)

    # fast-settle against the supply events
    # FS is high while above half of VDD (and 0.25 V). A release that never came, or a dip
    # that did not re-arm it, leaves its timing figure out; fs_rearmed tells the second case.
    _emit("vdd_dip_v", float(np.min(vdd[(time >= dip_start) & (time <= dip_end)])))
    high = np.maximum(0.5 * vdd, 0.25)
    falls = m.crossings(time, fs, high, rising=False)
    rises = m.crossings(time, fs, high, rising=True)
    before = [x for x in falls if x < dip_start]
    if before:
        _emit("fs_ramp_end_ms", (before[-1] - ramp_end) * 1e3)
        _emit("fs_ramp_vdd_v", float(np.interp(before[-1], time, vdd)))
    rearmed = [x for x in rises if x >= dip_start]
    _emit("fs_rearmed", 1.0 if rearmed else 0.0)
    after = [x for x in falls if rearmed and x > rearmed[0]]
    if after:
        _emit("fs_dip_end_ms", (after[-1] - dip_end) * 1e3)


BENCHES = {
    "ac": post_ac,
    "noise": post_noise,
    "stack_noise": post_stack_noise,
    "nef": post_nef,
    "cmrr": post_cmrr,
    "settle": post_settle,
    "isupply": post_isupply,
    "tone": post_tone,
    "cmwin": post_cmwin,
    "loop_cmfb": post_loop_cmfb,
    "loop_gain": post_loop_gain,
    "startup": post_startup,
    "ramp": post_ramp,
}


def figures(bench, folder):
    """[(name, value)] of one bench's run folder; PostError when any cannot be made."""
    if bench not in BENCHES:
        raise PostError(f"unknown bench {bench!r}")
    del _FIGURES[:]
    try:
        BENCHES[bench](folder)
    except (m.MeasureError, TableError) as exc:
        raise PostError(str(exc)) from None
    return list(_FIGURES)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m engafe.post {{{','.join(BENCHES)}}} [RUN_FOLDER]",
              file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("engafe.post: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not os.path.isdir(folder):
        print(f"engafe.post: {folder}: no such folder", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0], folder)
    except PostError as exc:
        print(f"engafe.post {argv[0]}: {exc}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
