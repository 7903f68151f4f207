# ---------------------------------------------------------------------------------------
# bench.py  the model bench: block runs, fit, model against transistors
# ---------------------------------------------------------------------------------------
"""python3 -m model.bench: the model row's command bench (signoff runs it per corner)."""

import math
import os
import subprocess
import sys

import numpy as np

from engafe import bench, post
from model import fit
from engafe import measure as m
from engafe.wrdata import TableError, column, read_table

ROOT = bench.ROOT
MODEL_VA = os.path.join(ROOT, "model", "eng_afe.va")
BLOCK_DECK = os.path.join(ROOT, "benches", "model_blocks.sp")
NOISE_DECK = os.path.join(ROOT, "benches", "noise.sp")
MODEL_DECK = os.path.join(ROOT, "benches", "model.sp")
TONE_HZ = 1000.0
# each block's gain is read inside its own flat band
FRONT_REF_HZ  = 1000.0
GAIN_REF_HZ   = 10.0
BUFFER_REF_HZ = 10e3

# own devices of each block; the bias feeds every block and is counted with the stack,
# whose noise run is taken first, at the pairs' summed output
NOISE_RUNS = (
    ("stack",  "model_noise_stack.raw",  ("xdut.xcore.xstk.", "xdut.xcore.xbias.")),
    ("summer", "model_noise_summer.raw", ("xdut.xcore.xsum.",)),
    ("gain",   "model_noise_gain.raw",   ("xdut.xcore.xgain.",)),
    ("buffer", "model_noise_buffer.raw", ("xdut.xcore.xbuf.",)),
)


# ---- block figures --------------------------------------------------------------------

def _table(folder, name):
    return read_table(os.path.join(folder, name))


def _columns(folder, name, *keys):
    """The frequency (real) and the named columns of one table of the run folder."""
    t = _table(folder, name)
    return (column(t, "frequency", name).real,) + tuple(column(t, k, name) for k in keys)


def block_figures(folder):
    """The model's parameters and the blocks' own figures from the block deck's tables."""
    par, shown = {}, {}
    resp = {}
    for rng in ("high", "low"):
        resp[rng] = _columns(folder, f"model_ac_{rng}.txt", "vin", "v(ssum)", "vsum", "go",
                             "v(out)")

    f, vin, ssum, vsum, go, out = resp["high"]
    g_stk, _, _ = fit.block_response(f, fit.ratio(ssum, vin, "stack"), FRONT_REF_HZ, "stack")
    g_sum, _, _ = fit.block_response(f, fit.ratio(vsum, ssum, "summer"), FRONT_REF_HZ,
                                      "summer")
    front = fit.ratio(vsum, vin, "stack and summer")
    g_front, f_in, f_front_hi = fit.block_response(f, front, FRONT_REF_HZ, "stack and summer")
    par["a_front"] = g_front
    par["f_in"] = fit.require(f_in, "lower edge of stack and summer")
    shown.update(stack_gain=g_stk, summer_gain=g_sum)
    if f_front_hi is not None:
        shown["front_fhi_hz"] = f_front_hi

    for rng in ("high", "low"):
        f, vin, ssum, vsum, go, out = resp[rng]
        g, _, _ = fit.block_response(f, fit.ratio(go, vsum, f"gain stage, {rng}"),
                                     GAIN_REF_HZ, f"gain stage, {rng}")
        par[f"a_{rng}"] = g
        # the band edge of each range is the gain stage's pole together with the
        # summer's, which the range's input capacitor loads
        _, _, hi = fit.block_response(f, fit.ratio(go, vin, f"front and gain, {rng}"),
                                      GAIN_REF_HZ, f"front and gain stage, {rng}")
        par[f"f_lp_{rng}"] = fit.require(hi, f"upper edge of the gain stage, {rng} range")

    f, vin, ssum, vsum, go, out = resp["high"]
    g_buf, f_hp, _ = fit.block_response(f, fit.ratio(out, go, "buffer"), BUFFER_REF_HZ,
                                        "buffer")
    par["a_buf"] = g_buf
    par["f_hp"] = fit.require(f_hp, "lower edge of the buffer")

    # common mode as an equivalent differential input, low range
    f_cm, h_cm = _columns(folder, "model_ac_cm.txt", "v(out)")
    f, vin, ssum, vsum, go, out = resp["low"]
    h_dm = np.interp(np.log(f_cm), np.log(f), out.real) + \
        1j * np.interp(np.log(f_cm), np.log(f), out.imag)
    k = int(np.argmin(np.abs(f_cm - TONE_HZ)))
    if abs(f_cm[k] / TONE_HZ - 1) > 1e-3:
        raise fit.FitError("model_ac_cm.txt: no 1 kHz point")
    conv = h_cm[k] / h_dm[k]
    par["k_cm"] = float(abs(conv)) * (1.0 if conv.real >= 0 else -1.0)
    shown["cmrr_db"] = -20 * math.log10(abs(conv))

    op = _table(folder, "model_op.txt")
    par["out_rest"] = float(column(op, "out_v", "model_op.txt")[0].real)
    par["idd"] = float(column(op, "idd", "model_op.txt")[0].real)

    # transistors' whole response from the same runs
    for rng in ("high", "low"):
        f, vin, ssum, vsum, go, out = resp[rng]
        shown[f"tr_gain_{rng}_db"] = m.gain_db_at(f, out, TONE_HZ)
        lo, hi = m.band_edges(f, out)
        shown[f"tr_flo_{rng}_hz"] = lo
        shown[f"tr_fhi_{rng}_hz"] = hi

    # input noise: each block's own devices, referred to the input
    psd = None
    for block, raw, prefixes in NOISE_RUNS:
        freq, vectors = fit.read_noise_raw(os.path.join(folder, raw))
        own, share = fit.own_noise(freq, vectors, prefixes, raw)
        shown[f"{block}_noise_1k_nv"] = math.sqrt(float(np.interp(
            math.log(TONE_HZ), np.log(freq), own))) * 1e9
        if psd is None:
            psd_freq, psd = freq, own
        elif not np.allclose(freq, psd_freq, rtol=1e-6):
            raise fit.FitError(f"{raw}: frequencies differ from the stack's noise run")
        else:
            psd = psd + own
    sw, kf, err = fit.fit_noise(psd_freq, psd)
    par["sw"] = sw
    par["kf"] = kf
    shown["noise_fit_err_pct"] = err * 100
    return par, shown


def write_card(path, par):
    keys = ("a_front", "f_in", "a_high", "a_low", "f_lp_high", "f_lp_low", "a_buf", "f_hp",
            "out_rest", "idd", "sw", "kf", "k_cm")
    with open(path, "w") as fh:
        fh.write("* model parameters from this run's block decks (model/bench.py)\n")
        fh.write(".model engafe eng_afe\n")
        for key in keys:
            fh.write(f"+ {key:<10s} = {par[key]:.6g}\n")


# ---- the model's own run --------------------------------------------------------------

def compile_model(folder):
    osdi = os.path.join(folder, "eng_afe.osdi")
    try:
        proc = subprocess.run(["openvaf", MODEL_VA, "-o", osdi], cwd=folder,
                              capture_output=True, text=True, timeout=300, check=False)
    except FileNotFoundError:
        raise bench.BenchError("openvaf is not on PATH") from None
    if proc.returncode != 0 or not os.path.isfile(osdi):
        raise bench.BenchError(f"openvaf failed on {MODEL_VA}: {proc.stderr.strip()[-400:]}")
    with open(os.path.join(folder, ".spiceinit"), "a") as fh:
        fh.write(f"osdi '{osdi}'\n")


def run_model(env, folder):
    with open(MODEL_DECK) as fh:
        lines = fh.read().split("\n")
    deck = [lines[0], f".include {env['SIGNOFF_HEADER']}", ".include model.inc"] + lines[1:]
    with open(os.path.join(folder, "model_va.sp"), "w") as fh:
        fh.write("\n".join(deck))
    bench.run_ngspice(folder, "model_va.sp", "model_va.log", "model")
    out = {}
    for rng in ("high", "low"):
        f, h = _columns(folder, f"model_va_ac_{rng}.txt", "v(out)")
        out[f"model_gain_{rng}_db"] = m.gain_db_at(f, h, TONE_HZ)
        lo, hi = m.band_edges(f, h)
        out[f"model_flo_{rng}_hz"] = lo
        out[f"model_fhi_{rng}_hz"] = hi
    f, d = _columns(folder, "model_va_noise.txt", "inoise_spectrum")
    d = d.real
    out["model_noise_1k_nv"] = m.density_at(f, d, TONE_HZ) * 1e9
    return out


# ---- the bench ------------------------------------------------------------------------

def run():
    env = bench.environment()
    folder = env["SIGNOFF_DIR"]
    bench.write_spiceinit(folder, env["OSDI"])
    compile_model(folder)
    vdd = bench.vdd_of(env["SIGNOFF_HEADER"])
    raw = bench.power_up(env, folder)

    bench.compose(BLOCK_DECK, env, os.path.join(folder, "model_blocks.sp"))
    first = bench.run_from_start(folder, raw, vdd, "model_blocks.sp", "model_blocks")
    par, shown = block_figures(folder)
    write_card(os.path.join(folder, "model.inc"), par)

    bench.compose(NOISE_DECK, env, os.path.join(folder, "transistor_noise.sp"))
    bench.run_from_start(folder, raw, vdd, "transistor_noise.sp", "transistor_noise",
                         first=first)
    tr_noise = dict(post.figures("noise", folder))["in_1k_nv"]

    model = run_model(env, folder)
    err = abs(model["model_noise_1k_nv"] - tr_noise) / tr_noise * 100

    figures = [("noise_err_pct", err), ("noise_1k_nv", model["model_noise_1k_nv"]),
               ("tr_noise_1k_nv", tr_noise)]
    for rng in ("high", "low"):
        for what in ("gain", "flo", "fhi"):
            unit = "db" if what == "gain" else "hz"
            figures.append((f"{what}_{rng}_{unit}", model[f"model_{what}_{rng}_{unit}"]))
            figures.append((f"tr_{what}_{rng}_{unit}", shown[f"tr_{what}_{rng}_{unit}"]))
    figures += [(key, value) for key, value in par.items() if key not in ("sw", "kf")]
    figures += [("white_nv", math.sqrt(par["sw"]) * 1e9), ("flicker_1k_nv",
                math.sqrt(par["kf"] / TONE_HZ) * 1e9)]
    figures += [(key, value) for key, value in shown.items() if not key.startswith("tr_")]
    figures.append(("start_set", float(first + 1)))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m model.bench (run through signoff)", file=sys.stderr)
        return 2
    try:
        figures = run()
    except (bench.BenchError, post.PostError, fit.FitError, m.MeasureError,
            TableError) as exc:
        print(f"model.bench: {exc}", file=sys.stderr)
        return 1
    for key, value in figures:
        if not math.isfinite(value):
            print(f"model.bench: figure {key} is not finite", file=sys.stderr)
            return 1
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
