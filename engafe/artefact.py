# ---------------------------------------------------------------------------------------
# artefact.py  artefact recovery on transistors against the model
# ---------------------------------------------------------------------------------------
"""python3 -m engafe.artefact CARD [--corner tt]

Run with SIGNOFF_HEADER and SIGNOFF_NETLIST from a whole-circuit bench's run folder and
SIGNOFF_DIR at an empty folder. The result goes to doc/artefact.csv.
"""

import argparse
import datetime
import math
import os
import sys
import time as clock

import numpy as np

from engafe import bench
from engafe import measure as m
from engafe import records as r
from engafe.wrdata import TableError, column, read_table

DECK      = os.path.join(r.ROOT, "benches", "artefact.sp")
MODEL_RUN = os.path.join(r.RUNS, "comparison")
CSV_NAME  = "artefact.csv"

AT_S      = 5e-3
WINDOW_S  = 50e-3
HOLD_S    = 0.01

# the records' artefacts, each alone: (name, range, differential level, common-mode level)
CASES = (
    ("diff_low", "low",  r.DIFF_V, 0.0),
    ("cm_high",  "high", 0.0,      r.CM_V),
    ("cm_low",   "low",  0.0,      r.CM_V),
)

# agreement of every case, fixed before the first run: within 30% of the transistors'
# figure or 2 ms, whichever is larger
TOLERANCE_REL = 0.30
TOLERANCE_S   = 2e-3


# ---- measurements -----------------------------------------------------------------------

def figures(time, out, out_rest, go, go_mid, go_rest, band):
    """(recovery, peak |OUT - rest|, peak |GO - go_mid|, GO - its rest at the end) of the
    artefact at AT_S.

    out_rest and go_rest are the same run without the artefact, on the same grid; go_mid is
    GO's centre (VREF on transistors, 0 on the model's go node), an array or a number."""
    t, out = m._axis("time", time, out, "out")
    rest = m._as_array("out_rest", out_rest)
    go = m._as_array("go", go)
    go_rest = m._as_array("go_rest", go_rest)
    if np.ndim(go_mid) == 0:
        mid = np.full(t.size, m._as_array("go_mid", [go_mid])[0])
    else:
        mid = m._as_array("go_mid", go_mid)
    for name, values in (("out_rest", rest), ("go", go), ("go_rest", go_rest), ("go_mid", mid)):
        if values.size != t.size:
            raise m.MeasureError(f"time and {name} differ in length ({t.size} and {values.size})")
    if t[-1] < WINDOW_S * (1 - 1e-6):
        raise m.MeasureError(f"the record ends at {t[-1]} s, before {WINDOW_S} s")

    recovery = r.recovery_time(t, out, rest, r.artefact_end(AT_S), WINDOW_S, band, HOLD_S)
    after = t >= AT_S
    peak_out = float(np.max(np.abs(out[after] - rest[after])))
    peak_go = float(np.max(np.abs(go[after] - mid[after])))
    go_end = float(np.interp(WINDOW_S, t, go - go_rest))
    return recovery, peak_out, peak_go, go_end


def band_of(range_name):
    return r.BAND_IN_V * r.RANGES[range_name][0]


def pulse_points(level):
    """The records' pulse at AT_S, or a quiet line for a level of 0."""
    if level == 0:
        return [(0.0, 0.0), (WINDOW_S, 0.0)]
    return r.sparse_pulses([AT_S], [level], WINDOW_S)


# ---- transistors --------------------------------------------------------------------------

def _trace(folder, name):
    path = os.path.join(folder, name)
    table = read_table(path)
    t = column(table, "time", path).real
    keep = m.increasing_rows(t)
    out = {key: column(table, key, path).real[keep] for key in ("v(out)", "go", "vref")}
    out["time"] = t[keep]
    if out["time"][-1] < WINDOW_S * (1 - 1e-6):
        raise bench.BenchError(f"{path}: ends at {out['time'][-1]} s, before {WINDOW_S} s")
    return out


def run_case(env, raw, vdd, case):
    """(record, rest, start set) of one case's deck in its own folder, from the power-up raw."""
    name, range_name, dd, cm = case
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder)
    bench.write_spiceinit(folder, env["OSDI"])
    params = (f".param art_at={AT_S:g} art_dd={dd:g} art_cm={cm:g} "
              f"art_rng={r.RANGES[range_name][1]:g} art_pulse={r.PULSE_S:g} "
              f"art_edge={r.EDGE_S:g}")
    bench.compose(DECK, env, os.path.join(folder, "run.sp"), [params])
    k = bench.run_from_start(folder, raw, vdd, "run.sp", f"artefact {name}")
    return _trace(folder, "artefact.txt"), _trace(folder, "artefact_rest.txt"), k + 1


def transistor_figures(record, rest, band):
    t = record["time"]
    out_rest = np.interp(t, rest["time"], rest["v(out)"])
    go_rest = np.interp(t, rest["time"], rest["go"])
    return figures(t, record["v(out)"], out_rest, record["go"], record["vref"], go_rest, band)


# ---- model ------------------------------------------------------------------------------

def run_model(card, vdd, temp, case):
    name, range_name, dd, cm = case
    folder = os.path.join(MODEL_RUN, name)
    count = int(round(WINDOW_S / r.STEP_S)) + 1
    r.prepare(folder, card, vdd, temp, r.RANGES[range_name][1] * vdd, WINDOW_S)
    quiet = np.zeros(count)
    rec, seconds = r.run_record(folder, quiet, quiet, pulse_points(dd), pulse_points(cm),
                                f"model {name}, 50 ms")
    found = figures(rec["time"], rec["out"], rec["ref"], rec["go"], 0.0, rec["go_ref"],
                    band_of(range_name))
    return found, seconds


# ---- comparison -------------------------------------------------------------------------

def tolerance(transistors):
    return max(TOLERANCE_REL * transistors, TOLERANCE_S)


def agree(transistors, model):
    """True when the model's recovery is within the tolerance of the transistors'."""
    if math.isinf(transistors) or math.isinf(model):
        return math.isinf(transistors) and math.isinf(model)
    return abs(model - transistors) <= tolerance(transistors)


def figure_rows(name, who, found, note_go):
    recovery, peak_out, peak_go, go_end = found
    return [
        (f"{name}_{who}_recovery", r.recovery_value(recovery), "ms", r.recovery_state(recovery)),
        (f"{name}_{who}_peak_out", peak_out * 1e3, "mV", "largest |OUT - rest|"),
        (f"{name}_{who}_peak_go", peak_go, "V", note_go),
        (f"{name}_{who}_go_end", go_end * 1e3, "mV",
         f"GO minus its rest at {WINDOW_S * 1e3:g} ms"),
    ]


def verdict_rows(name, tr_recovery, model_recovery):
    rows = []
    if math.isfinite(tr_recovery) and math.isfinite(model_recovery):
        note = f"model - transistors = {(model_recovery - tr_recovery) * 1e3:.3g} ms"
        rows.append((f"{name}_tolerance", tolerance(tr_recovery) * 1e3, "ms",
                     "max(30% of the transistors' recovery; 2 ms)"))
    else:
        note = "a recovery that never comes agrees only with another"
    rows.append((f"{name}_agree", "yes" if agree(tr_recovery, model_recovery) else "no", "",
                 note))
    return rows


def case_text(case):
    name, range_name, dd, cm = case
    if dd and cm:
        level = f"{dd * 1e3:g} mV differential and {cm * 1e3:g} mV common mode"
    elif cm:
        level = f"{cm * 1e3:g} mV common mode"
    else:
        level = f"{dd * 1e3:g} mV differential"
    return f"{name} {level} in the {range_name} range"


def run(card, corner):
    text = r.read_card(card)
    r.check_osdi()
    vdd, temp = r.read_corner(corner)
    if not os.path.isfile(DECK):
        raise r.RecordError(f"{DECK}: no such deck")
    env = bench.environment()
    if abs(bench.vdd_of(env["SIGNOFF_HEADER"]) - vdd) > 1e-9:
        raise r.RecordError(f"{env['SIGNOFF_HEADER']} is not corner {corner}'s header")
    if os.listdir(env["SIGNOFF_DIR"]):
        raise r.RecordError(f"SIGNOFF_DIR {env['SIGNOFF_DIR']} is not empty")

    # model, every case
    model = {case[0]: run_model(card, vdd, temp, case) for case in CASES}

    # transistors, every case from one power-up
    began = clock.monotonic()
    raw, failure = None, None
    try:
        bench.write_spiceinit(env["SIGNOFF_DIR"], env["OSDI"])
        raw = bench.power_up(env, env["SIGNOFF_DIR"])
    except bench.BenchError as exc:
        failure = str(exc)
    rows = [("transistors_power_up_time", clock.monotonic() - began, "s",
             "one power-up for every case" if failure is None else failure)]

    failed = []
    for case in CASES:
        name, range_name = case[0], case[1]
        began = clock.monotonic()
        error = failure
        if error is None:
            try:
                record, rest, start_set = run_case(env, raw, vdd, case)
                found = transistor_figures(record, rest, band_of(range_name))
            except (bench.BenchError, TableError, m.MeasureError) as exc:
                error = str(exc)
        seconds = clock.monotonic() - began
        model_found, model_seconds = model[name]
        model_rows = figure_rows(name, "model", model_found,
                                 "largest |GO| (the model's go node)")
        model_rows.append((f"{name}_model_run_time", model_seconds, "s",
                           "one transient of 50 ms"))

        if error is None:
            rows += figure_rows(name, "transistors", found, "largest |GO - VREF|")
            rows.append((f"{name}_transistors_run_time", seconds, "s",
                         f"two transients of 50 ms; start set {start_set}"))
            rows += model_rows
            rows += verdict_rows(name, found[0], model_found[0])
        else:
            failed.append(f"{name}: {error}")
            rows += [(f"{name}_transistors_recovery", "failed", "", error),
                     (f"{name}_transistors_run_time", seconds, "s", "until the failure")]
            rows += model_rows
            rows.append((f"{name}_agree", "no", "", "the transistor run failed"))

    today = datetime.date.today().isoformat()
    bands = "; ".join(f"{band_of(name) * 1e3:g} mV in the {name} range" for name in r.RANGES)
    header = [
        "generated by engafe/artefact.py (make artefact); differential and common-mode "
        "artefacts on transistors against the behavioural model",
        f"run: transistors at {corner} from one power-up of their own (engafe/bench.py) on "
        f"{os.path.relpath(env['SIGNOFF_HEADER'], r.ROOT)} and "
        f"{os.path.relpath(env['SIGNOFF_NETLIST'], r.ROOT)} (the stack extracted); model "
        f"{r.card_source(card, text)}; {today}",
        f"artefact: monophasic for {r.PULSE_S * 1e6:g} us with {r.EDGE_S * 1e6:g} us edges "
        f"at {AT_S * 1e3:g} ms; no noise; {WINDOW_S * 1e3:g} ms; cases "
        + "; ".join(case_text(case) for case in CASES),
        f"recovery: from the artefact's end until OUT stays within {r.BAND_IN_V * 1e6:g} uV "
        f"at the input through the range's nominal gain ({bands}) of the same run without "
        f"the artefact, with at least {HOLD_S * 1e3:g} ms of the window left",
        f"tolerance of every case, fixed before the runs: agree when |model - transistors| "
        f"<= max({TOLERANCE_REL * 100:g}% of the transistors' recovery; "
        f"{TOLERANCE_S * 1e3:g} ms)",
    ]
    os.makedirs(r.DOC, exist_ok=True)
    tmp = os.path.join(r.DOC, f".{CSV_NAME}.tmp")
    try:
        r.write_csv(tmp, header, rows, "item,value,unit,note")
        os.replace(tmp, os.path.join(r.DOC, CSV_NAME))
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)
    if failed:
        raise r.RecordError(f"transistor runs failed (recorded in doc/{CSV_NAME}): "
                            + "; ".join(failed))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m engafe.artefact")
    parser.add_argument("card", help="file holding the corner's .model engafe eng_afe card")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        rows = run(args.card, args.corner)
    except (r.RecordError, bench.BenchError, m.MeasureError, TableError) as exc:
        print(f"engafe.artefact: {exc}", file=sys.stderr)
        return 1
    for row in rows:
        print("  ".join(r._cell(x) for x in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
