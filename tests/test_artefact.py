# ---------------------------------------------------------------------------------------
# test_artefact.py  known answers of the artefact comparison
# ---------------------------------------------------------------------------------------
"""Tests of engafe.artefact without ngspice: each known answer is computed here from its
formula, and the tolerances are far tighter than a factor of 2."""

import math
import os

import numpy as np
import pytest

from engafe import artefact, bench, records
from engafe import measure as m
from engafe.wrdata import TableError

STEP  = 10e-6
AT    = artefact.AT_S
END   = records.artefact_end(AT)
VREF  = 1.65


def grid(seconds=artefact.WINDOW_S, step=STEP):
    return np.arange(int(round(seconds / step)) + 1) * step


def decaying(t, peak, tau):
    """peak through the artefact, then decaying with tau from its end."""
    held = (t >= AT) & (t < END)
    after = t >= END
    shift = np.zeros_like(t)
    shift[held] = peak
    shift[after] = peak * np.exp(-(t[after] - END) / tau)
    return shift


def go_trace(t, swing, left):
    """GO about VREF: swing through the artefact, then a step of left that stays."""
    go = np.full_like(t, VREF)
    go[(t >= AT) & (t < END)] += swing
    go[t >= END] += left
    return go


# ---- figures of one artefact ------------------------------------------------------------

def test_common_mode_artefact_gives_its_figures():
    # 291 mV decaying with 2 ms into the high range's 5 mV band: 2 ms ln(58.2) = 8.128 ms
    t = grid()
    rest = 1.65 + 1e-3 * np.sin(2 * math.pi * 1e3 * t)
    out = rest + decaying(t, 0.291, 2e-3)
    go = go_trace(t, 0.32, 0.028)
    got = artefact.figures(t, out, rest, go, np.full_like(t, VREF), np.full_like(t, VREF),
                           artefact.band_of("high"))
    recovery, peak_out, peak_go, go_end = got
    assert artefact.band_of("high") == pytest.approx(5e-3)
    assert recovery == pytest.approx(2e-3 * math.log(0.291 / 5e-3), rel=2e-3)
    assert recovery == pytest.approx(8.128e-3, rel=2e-3)
    assert peak_out == pytest.approx(0.291, rel=1e-9)
    assert peak_go == pytest.approx(0.32, rel=1e-9)
    assert go_end == pytest.approx(0.028, rel=1e-9)


def test_model_go_node_is_measured_about_zero():
    # the model's go node rests at 0; a falling OUT into the low range's 0.5 mV band
    t = grid()
    out = 1.65 - decaying(t, 0.032, 1.87e-3)
    go = np.where((t >= AT) & (t < END), -0.3, 0.0)
    recovery, peak_out, peak_go, go_end = artefact.figures(t, out, 1.65 + 0 * t, go, 0.0,
                                                           np.zeros_like(t),
                                                           artefact.band_of("low"))
    assert recovery == pytest.approx(1.87e-3 * math.log(64.0), rel=2e-3)
    assert peak_out == pytest.approx(0.032, rel=1e-9)
    assert peak_go == pytest.approx(0.3, rel=1e-9)
    assert go_end == 0.0


def test_artefact_within_the_band_recovers_at_once():
    t = grid()
    out = 1.65 + decaying(t, 2e-3, 0.1e-3)
    got = artefact.figures(t, out, 1.65 + 0 * t, go_trace(t, 0.0, 0.0), VREF, go_trace(t, 0, 0),
                           artefact.band_of("high"))
    assert got[0] == 0.0


def test_recovery_later_than_the_hold_is_never():
    # 0.5 V decaying with 10 ms into 0.5 mV: 69 ms, past the 50 ms window
    t = grid()
    out = decaying(t, 0.5, 10e-3)
    got = artefact.figures(t, out, 0 * t, 0 * t, 0.0, 0 * t, artefact.band_of("low"))
    assert math.isinf(got[0])


def test_rest_on_its_own_grid_is_interpolated():
    t = grid()
    rest_t = grid(step=7e-6)
    rest = {"time": rest_t, "v(out)": 1.65 + 0.01 * rest_t, "go": np.full_like(rest_t, VREF)}
    record = {"time": t, "v(out)": 1.65 + 0.01 * t + decaying(t, 0.1, 1e-3),
              "go": go_trace(t, 0.2, 0.0), "vref": np.full_like(t, VREF)}
    recovery, peak_out, peak_go, go_end = artefact.transistor_figures(record, rest, 0.5e-3)
    assert recovery == pytest.approx(1e-3 * math.log(200.0), rel=2e-3)
    assert peak_out == pytest.approx(0.1, rel=1e-6)
    assert peak_go == pytest.approx(0.2, rel=1e-9)
    assert go_end == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda a: a.update(out_rest=a["out_rest"][:-1]), "differ in length"),
    (lambda a: a.update(go_rest=a["go_rest"][:10]), "differ in length"),
    (lambda a: a["go"].__setitem__(100, np.nan), "NaN"),
    (lambda a: a.update(go_mid="vref"), "not numeric"),
    (lambda a: a.update(go_mid=np.full((2, 2), VREF)), "1-D"),
    (lambda a: a.update(time=a["time"][::-1].copy()), "increasing"),
])
def test_garbled_traces_fail(change, message):
    t = grid()
    args = {"time": t, "out": 1.65 + decaying(t, 0.1, 1e-3), "out_rest": np.full_like(t, 1.65),
            "go": go_trace(t, 0.2, 0.0), "go_mid": VREF, "go_rest": go_trace(t, 0, 0),
            "band": 0.5e-3}
    change(args)
    with pytest.raises(m.MeasureError, match=message):
        artefact.figures(**args)


def test_record_shorter_than_the_window_fails():
    t = grid(0.03)
    with pytest.raises(m.MeasureError, match="before"):
        artefact.figures(t, 0 * t, 0 * t, 0 * t, 0.0, 0 * t, 0.5e-3)


# ---- transistor tables ------------------------------------------------------------------

def write_table(path, rows, names=("time", "v(out)", "go", "vref")):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in rows:
            fh.write(" ".join(f"{x:.8e}" for x in row) + "\n")


def test_table_with_repeated_time_stamps_is_read(tmp_path):
    t = grid()
    rows = [(x, 1.65, VREF, VREF) for x in t]
    rows.insert(10, rows[10])
    write_table(tmp_path / "artefact.txt", rows)
    trace = artefact._trace(str(tmp_path), "artefact.txt")
    assert trace["time"].size == t.size
    assert np.all(np.diff(trace["time"]) > 0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        artefact._trace(str(tmp_path), "artefact.txt")


def test_table_without_vref_fails(tmp_path):
    write_table(tmp_path / "artefact.txt", [(x, 1.65, VREF) for x in grid()],
                names=("time", "v(out)", "go"))
    with pytest.raises(TableError, match="no column vref"):
        artefact._trace(str(tmp_path), "artefact.txt")


def test_table_that_ends_early_fails(tmp_path):
    write_table(tmp_path / "artefact.txt", [(x, 1.65, VREF, VREF) for x in grid(0.02)])
    with pytest.raises(bench.BenchError, match="before"):
        artefact._trace(str(tmp_path), "artefact.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "artefact.txt"
    write_table(path, [(x, 1.65, VREF, VREF) for x in grid()])
    with open(path, "a") as fh:
        fh.write("0.06 1.65 garbled 1.65\n")
    with pytest.raises(TableError, match="not numeric"):
        artefact._trace(str(tmp_path), "artefact.txt")


# ---- cases ------------------------------------------------------------------------------

def test_cases_are_the_records_artefacts():
    cases = {name: (range_name, dd, cm) for name, range_name, dd, cm in artefact.CASES}
    assert cases["diff_low"] == ("low", records.DIFF_V, 0.0)
    assert cases["cm_high"] == ("high", 0.0, records.CM_V)
    assert cases["cm_low"] == ("low", 0.0, records.CM_V)


def test_pulse_points_follow_the_records():
    assert artefact.pulse_points(0.0) == [(0.0, 0.0), (artefact.WINDOW_S, 0.0)]
    points = artefact.pulse_points(records.CM_V)
    assert points[1:5] == records.pulse_corners(AT, records.CM_V)
    assert points[-1] == (artefact.WINDOW_S, 0.0)


# ---- a failed transistor case is recorded ----------------------------------------------

def test_failed_case_is_written_as_disagreeing(tmp_path, monkeypatch, capsys):
    card = tmp_path / "card.inc"
    card.write_text(".model engafe eng_afe\n")
    osdi = tmp_path / "eng_afe.osdi"
    osdi.write_text("")
    os.utime(osdi, (os.path.getmtime(records.VA) + 1,) * 2)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    monkeypatch.setattr(records, "OSDI", str(osdi))
    monkeypatch.setattr(records, "DOC", str(tmp_path / "doc"))
    monkeypatch.setattr(bench, "environment",
                        lambda: {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                 "SIGNOFF_DIR": str(run_dir), "OSDI": str(tmp_path)})
    model = {"diff_low": 1.5e-3, "cm_high": 3.4e-3, "cm_low": 3.4e-3}
    monkeypatch.setattr(artefact, "run_model",
                        lambda card, vdd, temp, case: ((model[case[0]], 0.3, 0.3, 0.0), 0.1))

    def power_up(env, folder):
        assert os.path.isfile(os.path.join(folder, ".spiceinit"))
        return "powerup.raw"

    monkeypatch.setattr(bench, "power_up", power_up)

    t = grid()
    record = {"time": t, "v(out)": 1.65 + decaying(t, 0.29, 0.02e-3), "go": go_trace(t, 0.3, 0.0),
              "vref": np.full_like(t, VREF)}
    rest = {"time": t, "v(out)": np.full_like(t, 1.65), "go": np.full_like(t, VREF)}

    def run_case(env, raw, vdd, case):
        if case[0] == "cm_low":
            raise bench.BenchError("artefact cm_low: ngspice exited with 1")
        return record, rest, 1

    monkeypatch.setattr(artefact, "run_case", run_case)
    assert artefact.main([str(card)]) == 1
    assert "cm_low: artefact cm_low: ngspice exited with 1" in capsys.readouterr().err
    lines = (tmp_path / "doc" / "artefact.csv").read_text().split("\n")
    rows = {ln.split(",")[0]: ln.split(",")[1] for ln in lines if ln and not ln.startswith("#")}
    assert rows["diff_low_agree"] == "yes"
    assert rows["cm_high_agree"] == "no"
    assert float(rows["cm_high_transistors_recovery"]) == pytest.approx(
        0.02 * math.log(0.29 / 5e-3), rel=1e-2)
    assert rows["cm_high_model_recovery"] == "3.4"
    assert rows["cm_low_transistors_recovery"] == "failed"
    assert rows["cm_low_agree"] == "no"
    assert rows["cm_low_model_recovery"] == "3.4"
    assert any("fixed before the runs" in ln for ln in lines if ln.startswith("#"))
