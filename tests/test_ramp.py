# ---------------------------------------------------------------------------------------
# test_ramp.py  post script of the supply ramp and dip bench
# ---------------------------------------------------------------------------------------
"""Known answers from a synthetic ramp record written here, and records that must fail."""

import math
import os

import numpy as np
import pytest

from engafe import post

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")

VDD = 3.3
RAMP_END = 0.1
DIP_START = 0.35
DIP_END = 0.35102
T_STOP = 0.6011
COLUMNS = ["time", "v(out)", "supply", "fs", "cm1", "cm2", "cm3", "ref1", "ref2", "ref3"]


def _time():
    coarse = np.arange(0, T_STOP, 1e-3)
    fine = [np.arange(t0 + 0.13, min(t0 + 0.26, T_STOP), 10e-6) for t0 in (RAMP_END, DIP_END)]
    events = [DIP_START + 10e-6, DIP_END - 10e-6, DIP_END, T_STOP]
    return np.unique(np.round(np.concatenate([coarse, *fine, events]), 9))


def ramp_record(path, ramp_gain=10000.0, dip_gain=1000.0, rearm=True):
    """A record that ramps to 3.3 V in 100 ms and dips to 2.0 V for 1 ms at 350 ms.

    After the ramp OUT carries the 20 uV tone times ramp_gain, pair 1 sits 5 mV above its
    reference with one 12 mV excursion, and FS fell at 60 ms (VDD 1.98 V). After the dip
    the gain is dip_gain, pair 2 sits 30 mV below its reference, and FS, re-armed at the
    dip, falls 15 ms after the dip's end unless rearm is false."""
    t = _time()
    vdd = np.interp(t, [0, RAMP_END, DIP_START, DIP_START + 10e-6, DIP_END - 10e-6, DIP_END, 1],
                    [0, VDD, VDD, 2.0, 2.0, VDD, VDD])
    tone = 20e-6 * np.sin(2 * math.pi * 1000 * t + 0.4)
    gain = np.where(t < DIP_START, ramp_gain, dip_gain)
    out = 1.6 - gain * tone + 0.01 * (t - 0.3)
    fs = np.where((t > 0.01) & (t < 0.06), vdd, 0.0)
    if rearm:
        fs = np.where((t > DIP_START) & (t < DIP_END + 0.015), vdd, fs)
    ref = [0.5 * vdd + d for d in (0.6, 0.0, -0.6)]
    cm = [r.copy() for r in ref]
    cm[0] = ref[0] + np.where(t < DIP_START, 5e-3, 0.0)
    cm[0][np.argmin(np.abs(t - 0.3))] += 7e-3
    cm[1] = ref[1] - np.where(t > DIP_END, 30e-3, 0.0)
    cols = [t, out, vdd, fs, *cm, *ref]
    with open(path, "w") as fh:
        fh.write(" ".join(COLUMNS) + "\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def _figures(folder, capsys):
    assert post.main(["ramp", str(folder)]) == 0
    return {k: float(v) for k, v in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_ramp_record_gives_its_known_gains_and_common_mode_errors(tmp_path, capsys):
    ramp_record(tmp_path / "ramp.txt")
    out = _figures(tmp_path, capsys)
    assert out["ramp_gain_db"] == pytest.approx(80.0, abs=0.01)
    assert out["dip_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert out["ramp_cm1_err_mv"] == pytest.approx(12.0, abs=1e-6)
    assert out["ramp_cm2_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert out["ramp_cm_err_mv"] == pytest.approx(12.0, abs=1e-6)
    assert out["dip_cm1_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert out["dip_cm2_err_mv"] == pytest.approx(30.0, abs=1e-6)
    assert out["dip_cm_err_mv"] == pytest.approx(30.0, abs=1e-6)
    assert out["vdd_dip_v"] == pytest.approx(2.0)
    assert out["fs_ramp_end_ms"] == pytest.approx(-40.0, abs=1.0)
    assert out["fs_ramp_vdd_v"] == pytest.approx(1.98, abs=0.04)
    assert out["fs_rearmed"] == 1.0
    assert out["fs_dip_end_ms"] == pytest.approx(15.0, abs=1.0)


def test_a_dip_that_does_not_rearm_fast_settle_has_no_release_time(tmp_path, capsys):
    ramp_record(tmp_path / "ramp.txt", dip_gain=10000.0 / 12.6, rearm=False)
    out = _figures(tmp_path, capsys)
    assert out["dip_gain_db"] == pytest.approx(80.0 - 20 * math.log10(12.6), abs=0.01)
    assert out["fs_rearmed"] == 0.0
    assert "fs_dip_end_ms" not in out


def test_ramp_record_without_a_column_prints_no_figure(capsys):
    assert post.main(["ramp", os.path.join(CASES, "ramp_no_fs")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no column fs" in captured.err


def test_ramp_record_that_stops_in_the_dip_fails(tmp_path, capsys):
    ramp_record(tmp_path / "full.txt")
    with open(tmp_path / "full.txt") as fh:
        lines = fh.readlines()
    with open(tmp_path / "ramp.txt", "w") as fh:
        fh.writelines(ln for ln in lines if ln.startswith("time") or float(ln.split()[0]) < 0.3505)
    assert post.main(["ramp", str(tmp_path)]) == 1
    assert "does not return" in capsys.readouterr().err
