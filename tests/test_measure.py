# ---------------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurements and post scripts
# ---------------------------------------------------------------------------------------
"""Each known answer is computed here from its formula, independently of the code under test."""

import cmath
import math
import os

import numpy as np
import pytest
from scipy.optimize import brentq

from engafe import measure as m
from engafe import post
from engafe.wrdata import TableError, read_table

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")


# ---- integrated noise and NEF ---------------------------------------------------------

def test_white_spectrum_integrates_to_density_times_root_band():
    f = np.logspace(1, 5, 81)
    e = 5e-9
    d = np.full_like(f, e)
    vrms = m.integrated_noise(f, d, 200.0, 4000.0)
    assert vrms == pytest.approx(e * math.sqrt(3800.0), rel=1e-9)


def test_white_spectrum_gives_the_known_nef():
    # 5 nV/rtHz over 200 Hz-4 kHz at 20 uA and 27 C. Expected: UT = 25.865 mV,
    # 4kT = 1.6576e-20 J, Vrms = 308.22 nV, NEF = Vrms sqrt(2 I / (pi UT 4kT BW)).
    k, q, temp = 1.380649e-23, 1.602176634e-19, 300.15
    vrms = 5e-9 * math.sqrt(3800.0)
    expected = vrms * math.sqrt(2 * 20e-6 / (math.pi * (k * temp / q) * 4 * k * temp * 3800.0))
    assert expected == pytest.approx(0.8616, rel=2e-3)
    f = np.logspace(1, 5, 41)
    got = m.nef(m.integrated_noise(f, np.full_like(f, 5e-9), 200.0, 4000.0), 20e-6, 3800.0, 27.0)
    assert got == pytest.approx(expected, rel=1e-6)


def test_flicker_spectrum_integrates_exactly():
    f = np.logspace(0, 5, 26)
    a = 1e-14                      # density^2 = a / f
    d = np.sqrt(a / f)
    vrms = m.integrated_noise(f, d, 200.0, 4000.0)
    assert vrms == pytest.approx(math.sqrt(a * math.log(20.0)), rel=1e-9)


def test_band_outside_the_data_fails():
    f = np.logspace(3, 5, 11)
    with pytest.raises(m.MeasureError, match="outside the data"):
        m.integrated_noise(f, np.full_like(f, 1e-9), 200.0, 4000.0)


def test_density_at_interpolates_on_log_axes():
    f = np.array([100.0, 10000.0])
    d = np.array([100e-9, 10e-9])   # a 1/sqrt(f) slope: 31.6 nV at 1 kHz
    assert m.density_at(f, d, 1000.0) == pytest.approx(math.sqrt(1000.0) * 1e-9, rel=1e-9)


# ---- -3 dB points ---------------------------------------------------------------------

def _bandpass(f, f1, f2, gain=1.0):
    s = 1j * f
    return gain * (s / f1) / (1 + s / f1) / (1 + s / f2)


def _exact_edges(f1, f2):
    mag2 = lambda f: abs(_bandpass(np.array([f]), f1, f2)[0]) ** 2
    fpk = math.sqrt(f1 * f2)
    half = mag2(fpk) / 2
    lo = brentq(lambda f: mag2(f) - half, f1 / 100, fpk)
    hi = brentq(lambda f: mag2(f) - half, fpk, f2 * 100)
    return lo, hi


@pytest.mark.parametrize("f1,f2", [(100.0, 6000.0), (68.0, 4500.0), (165.0, 12000.0)])
def test_highpass_times_lowpass_gives_both_edges_in_order(f1, f2):
    f = np.logspace(0, 6, 601)
    lo, hi = m.band_edges(f, _bandpass(f, f1, f2, gain=9900.0))
    want_lo, want_hi = _exact_edges(f1, f2)
    assert lo < hi
    assert lo == pytest.approx(want_lo, rel=2e-3)
    assert hi == pytest.approx(want_hi, rel=2e-3)
    # the edges are those of the two poles, not swapped
    assert lo == pytest.approx(f1, rel=0.05) and hi == pytest.approx(f2, rel=0.05)


def test_edges_come_back_lower_first_whatever_the_order_of_the_poles():
    # the same band from a low-pass at 100 Hz and a high-pass at 6 kHz: by magnitude the
    # edges are again 100 Hz and 6 kHz, and the lower one is returned first
    f = np.logspace(0, 6, 601)
    s = 1j * f
    h = 1 / (1 + s / 100.0) * (s / 6000.0) / (1 + s / 6000.0)
    lo, hi = m.band_edges(f, h)
    want_lo, want_hi = _exact_edges(100.0, 6000.0)
    assert (lo, hi) == (pytest.approx(want_lo, rel=2e-3), pytest.approx(want_hi, rel=2e-3))


def test_sweep_that_starts_in_band_fails():
    f = np.logspace(3, 6, 301)
    with pytest.raises(m.MeasureError, match="lower -3 dB"):
        m.band_edges(f, _bandpass(f, 100.0, 6000.0))


def test_gain_at_1k():
    f = np.logspace(0, 6, 601)
    h = _bandpass(f, 100.0, 6000.0, gain=10000.0)
    want = 20 * math.log10(abs(_bandpass(np.array([1000.0]), 100.0, 6000.0, 10000.0)[0]))
    assert m.gain_db_at(f, h, 1000.0) == pytest.approx(want, abs=1e-3)


# ---- phase margin and Tian's return ratio ---------------------------------------------

def _two_pole(f, t0, p1, p2):
    s = 1j * f
    return t0 / ((1 + s / p1) * (1 + s / p2))


@pytest.mark.parametrize("t0,p1,p2", [(1e4, 10.0, 2e5), (300.0, 1e3, 5e4), (50.0, 1e3, 2e3)])
def test_phase_margin_of_two_pole_loop(t0, p1, p2):
    f = np.logspace(-1, 8, 1801)
    fc = brentq(lambda x: abs(_two_pole(np.array([x]), t0, p1, p2)[0]) - 1, p1, 1e9)
    want = 180 - math.degrees(math.atan(fc / p1)) - math.degrees(math.atan(fc / p2))
    pm, got_fc = m.phase_margin(f, _two_pole(f, t0, p1, p2))
    assert pm == pytest.approx(want, abs=0.3)
    assert got_fc == pytest.approx(fc, rel=5e-3)


def test_phase_margin_rejects_positive_feedback_and_no_gain():
    f = np.logspace(0, 7, 701)
    with pytest.raises(m.MeasureError, match="not negative"):
        m.phase_margin(f, -_two_pole(f, 100.0, 10.0, 1e5))
    with pytest.raises(m.MeasureError, match="no loop gain"):
        m.phase_margin(f, _two_pole(f, 0.5, 10.0, 1e5))


def test_tian_recovers_a_known_return_ratio():
    rng = np.random.default_rng(7)
    for _ in range(20):
        a = complex(*rng.uniform(-50, 50, 2))
        za = complex(rng.uniform(1, 9), rng.uniform(-5, 5))
        zb = complex(rng.uniform(1, 9), rng.uniform(-5, 5))
        want = a * zb / (za + zb)
        d = 1 + a + za / zb
        v1, i1 = 1 / d, 1 / (d * zb)
        v2 = za / d
        i2 = v2 / zb - 1
        got = m.tian_return_ratio([v1], [i1], [v2], [i2])[0]
        assert cmath.isclose(got, want, rel_tol=1e-9)


# ---- tone, settling, worst ------------------------------------------------------------

def test_tone_amplitude_known_sine():
    t = np.linspace(0, 0.03, 30001)
    v = 1.6 + 0.2 * np.sin(2 * math.pi * 1000 * t + 0.3) + 0.01 * np.sin(2 * math.pi * 2000 * t) \
        + 0.5 * t
    assert m.tone_amplitude(t, v, 1000.0, 0.015, 0.025) == pytest.approx(0.2, rel=1e-3)
    assert m.tone_amplitude(t, 0.5 * v, 1000.0, 0.015, 0.025) == pytest.approx(0.1, rel=1e-3)


def test_tone_phase_known_sine_and_its_inverse():
    t = np.linspace(0, 0.03, 30001)
    v = 1.6 + 0.2 * np.sin(2 * math.pi * 1000 * t + 0.3) + 0.5 * t
    phi = math.degrees(0.3)
    assert m.tone_phase(t, v, 1000.0, 0.015, 0.025) == pytest.approx(phi, abs=0.05)
    assert m.tone_phase(t, 3.2 - v, 1000.0, 0.015, 0.025) == pytest.approx(180 + phi, abs=0.05)
    lag = np.sin(2 * math.pi * 1000 * t - math.radians(20))
    assert m.tone_phase(t, lag, 1000.0, 0.015, 0.025) == pytest.approx(340.0, abs=0.05)


def test_tone_phase_of_silence_fails():
    t = np.linspace(0, 0.03, 30001)
    with pytest.raises(m.MeasureError):
        m.tone_phase(t, np.full_like(t, 1.65), 1000.0, 0.015, 0.025)


def test_mean_over_a_window_of_whole_periods():
    t = np.linspace(0, 0.03, 30001)
    v = 1.65 + 0.2 * np.sin(2 * math.pi * 1000 * t)
    assert m.mean_over(t, v, 0.005, 0.015) == pytest.approx(1.65, abs=1e-6)
    ramp = 2.0 * t
    assert m.mean_over(t, ramp, 0.01, 0.02) == pytest.approx(0.03, rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.mean_over(t, v, 0.02, 0.04)


def test_repeated_time_stamps_keep_their_last_row_and_backward_time_fails():
    t = np.array([0.0, 1.0, 2.0, 2.0, 2.0, 3.0])
    assert list(m.increasing_rows(t)) == [True, True, False, False, True, True]
    with pytest.raises(m.MeasureError):
        m.increasing_rows(np.array([0.0, 2.0, 1.0, 3.0]))


def test_settling_distance_of_a_decay():
    t = np.linspace(0, 0.25, 25001)
    v = 1.65 + 0.03 * np.exp(-t / 0.02)
    want = 0.03 * (math.exp(-0.05 / 0.02) - math.exp(-0.2 / 0.02))
    assert m.settling_distance(t, v, 0.05, 0.2) == pytest.approx(want, rel=1e-3)


def test_max_abs_deviation_against_a_moving_reference():
    t = np.linspace(0, 0.2, 2001)
    ref = 1.5 + 0.1 * t
    v = ref + np.where(t > 0.1, -0.3, 0.2)
    assert m.max_abs_deviation(t, v, ref, 0.05, 0.2) == pytest.approx(0.3, rel=1e-9)
    assert m.max_abs_deviation(t, v, ref, 0.05, 0.09) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 2.0, 1.0], [2.0, 1.0, -3.0]])
def test_worst_picks_the_largest_magnitude_in_any_order(values):
    assert m.worst(values) == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(m.MeasureError):
        m.worst([])
    with pytest.raises(m.MeasureError):
        m.worst([1.0, float("nan")])


# ---- bad input ------------------------------------------------------------------------

def test_nan_and_unsorted_inputs_fail():
    f = np.logspace(1, 4, 10)
    d = np.full_like(f, 1e-9)
    d[3] = np.nan
    with pytest.raises(m.MeasureError, match="NaN"):
        m.integrated_noise(f, d, 200.0, 4000.0)
    with pytest.raises(m.MeasureError, match="increasing"):
        m.band_edges(f[::-1], np.ones_like(f))
    with pytest.raises(m.MeasureError, match="differ in length"):
        m.gain_db_at(f, np.ones(3), 1000.0)


def test_garbled_and_short_tables_fail_clearly():
    with pytest.raises(TableError, match="not numeric"):
        read_table(os.path.join(CASES, "garbled", "noise.txt"))
    with pytest.raises(TableError, match="fields"):
        read_table(os.path.join(CASES, "short_header", "noise.txt"))
    with pytest.raises(TableError, match="no such file"):
        read_table(os.path.join(CASES, "no_such_folder", "noise.txt"))


def _write_table(path, names, cols):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def test_post_noise_prints_known_figures(tmp_path, capsys):
    f = np.logspace(0, 5, 51)
    _write_table(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"],
                 [f, np.full_like(f, 8e-9)])
    assert post.main(["noise", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["in_1k_nv"]) == pytest.approx(8.0, rel=1e-4)
    assert float(out["in_int_uv"]) == pytest.approx(8e-3 * math.sqrt(3800.0), rel=1e-4)


def test_post_ac_reads_complex_columns(tmp_path, capsys):
    f = np.logspace(0, 6, 241)
    for rng, g in (("high", 10000.0), ("low", 1000.0)):
        h = _bandpass(f, 100.0, 6000.0, gain=g)
        _write_table(tmp_path / f"ac_{rng}.txt", ["frequency", "v(out)", "v(out)"],
                     [f, h.real, h.imag])
        hs = _supply_path(f, 1000.0, rising=True)
        _write_table(tmp_path / f"ac_{rng}_supply.txt", ["frequency", "v(out)", "v(out)"],
                     [f, hs.real, hs.imag])
    _write_table(tmp_path / "ac_op.txt", ["itop", "sn1", "sp2", "sn2", "sp3", "sn3", "go"],
                 [np.array([v]) for v in (2.85, 1.93, 1.83, 1.17, 1.07, 0.3, 1.65)])
    assert post.main(["ac", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["op_sn3_v"]) == pytest.approx(0.3)
    assert float(out["op_go_v"]) == pytest.approx(1.65)
    lo, hi = _exact_edges(100.0, 6000.0)
    assert float(out["flo_high_hz"]) == pytest.approx(lo, rel=3e-3)
    assert float(out["fhi_low_hz"]) == pytest.approx(hi, rel=3e-3)
    assert float(out["gain_high_db"]) - float(out["gain_low_db"]) == pytest.approx(20.0, abs=1e-3)
    f0 = np.array([4000.0])
    want = 20 * math.log10(abs(_bandpass(f0, 100.0, 6000.0, 1000.0)[0])
                           / abs(_supply_path(f0, 1000.0, rising=True)[0]))
    assert float(out["psrr_low_db"]) == pytest.approx(want, abs=0.02)
    assert float(out["psrr_low_hz"]) == pytest.approx(4000.0)
    assert float(out["psrr_high_db"]) - float(out["psrr_low_db"]) == pytest.approx(20.0, abs=1e-3)


def test_post_ac_without_its_supply_sweep_or_on_another_grid_fails(tmp_path, capsys):
    f = np.logspace(0, 6, 241)
    for rng in ("high", "low"):
        h = _bandpass(f, 100.0, 6000.0, gain=1000.0)
        _write_table(tmp_path / f"ac_{rng}.txt", ["frequency", "v(out)", "v(out)"],
                     [f, h.real, h.imag])
    _write_table(tmp_path / "ac_op.txt", ["itop", "sn1", "sp2", "sn2", "sp3", "sn3", "go"],
                 [np.array([1.0]) for _ in range(7)])
    assert post.main(["ac", str(tmp_path)]) == 1
    assert "ac_high_supply.txt: no such file" in capsys.readouterr().err
    for rng in ("high", "low"):
        _write_table(tmp_path / f"ac_{rng}_supply.txt", ["frequency", "v(out)", "v(out)"],
                     [f * 1.01, np.ones(f.size), np.zeros(f.size)])
    assert post.main(["ac", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "different frequency grids" in captured.err


def test_post_with_missing_or_garbled_input_prints_no_figure(tmp_path, capsys):
    assert post.main(["noise", str(tmp_path)]) == 1
    assert post.main(["noise", os.path.join(CASES, "garbled")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not numeric" in captured.err
    assert post.main(["nosuchbench", str(tmp_path)]) == 2


# ---- supply rejection -----------------------------------------------------------------

def _supply_path(f, corner_hz, rising):
    s = 1j * f
    if rising:
        return 0.5 * (1 + s / corner_hz)
    return 0.5 / (1 + s / corner_hz)


@pytest.mark.parametrize("rising,worst_hz", [(True, 4000.0), (False, 100.0)])
def test_supply_rejection_picks_the_worst_end_of_the_band(rising, worst_hz):
    f = np.logspace(-1, 6, 141)
    signal = _bandpass(f, 1.0, 1e5, gain=10000.0)
    supply = _supply_path(f, 1000.0, rising)
    want = 20 * math.log10(abs(_bandpass(np.array([worst_hz]), 1.0, 1e5, 10000.0)[0])
                           / abs(_supply_path(np.array([worst_hz]), 1000.0, rising)[0]))
    got, at = m.supply_rejection(f, signal, supply, 100.0, 4000.0)
    assert at == pytest.approx(worst_hz)
    assert got == pytest.approx(want, abs=0.02)


def test_supply_rejection_finds_a_peak_inside_the_band():
    f = np.logspace(-1, 6, 141)
    signal = np.full(f.size, 1000.0 + 0j)
    supply = 0.01 + 0.09 * np.exp(-np.log(f / 1000.0) ** 2)
    got, at = m.supply_rejection(f, signal, supply, 100.0, 4000.0)
    assert at == pytest.approx(1000.0, rel=1e-9)
    assert got == pytest.approx(20 * math.log10(1000.0 / 0.1), abs=1e-9)


def test_supply_rejection_of_bad_input_fails():
    f = np.logspace(-1, 6, 141)
    h = np.ones(f.size)
    with pytest.raises(m.MeasureError, match="differ in length"):
        m.supply_rejection(f, h, h[:-1], 100.0, 4000.0)
    with pytest.raises(m.MeasureError, match="NaN"):
        m.supply_rejection(f, h, np.where(f > 1e3, np.nan, 1.0), 100.0, 4000.0)
    with pytest.raises(m.MeasureError, match="not numeric"):
        m.supply_rejection(f, h, ["garbled"] * f.size, 100.0, 4000.0)
    with pytest.raises(m.MeasureError, match="supply response"):
        m.supply_rejection(f, h, None, 100.0, 4000.0)
    with pytest.raises(m.MeasureError, match="outside the data"):
        m.supply_rejection(f[f > 200], h[f > 200], h[f > 200], 100.0, 4000.0)
    with pytest.raises(m.MeasureError, match="zero magnitude"):
        m.supply_rejection(f, h, np.zeros(f.size), 100.0, 4000.0)


# ---- supply ramp and dip --------------------------------------------------------------

def _ramp_supply(t, vdd=3.3):
    return np.interp(t, [0, 0.1, 0.35, 0.35001, 0.35101, 0.35102, 1.0],
                     [0, vdd, vdd, 2.0, 2.0, vdd, vdd])


def test_supply_events_of_a_ramp_and_a_dip():
    t = np.unique(np.concatenate((np.linspace(0, 0.6, 6001),
                                  [0.35001, 0.35101, 0.35102])))
    ramp_end, dip_start, dip_end = m.supply_events(t, _ramp_supply(t))
    assert (ramp_end, dip_start, dip_end) == (pytest.approx(0.1), pytest.approx(0.35),
                                              pytest.approx(0.35102))


def test_supply_without_a_dip_or_a_return_fails():
    t = np.linspace(0, 0.6, 601)
    with pytest.raises(m.MeasureError, match="no dip"):
        m.supply_events(t, np.minimum(t / 0.1, 1) * 3.3)
    with pytest.raises(m.MeasureError, match="does not ramp"):
        m.supply_events(t, np.full(t.size, 3.3))
    with pytest.raises(m.MeasureError, match="does not return"):
        m.supply_events(t, np.where(t < 0.351, _ramp_supply(t), 2.0))


def test_crossings_both_ways_against_a_moving_reference():
    t = np.linspace(0, 1, 1001)
    ref = 0.5 * t
    v = np.where((t > 0.2) & (t < 0.6), t, 0.0)
    assert m.crossings(t, v, ref, rising=True) == [pytest.approx(0.2005, abs=1e-3)]
    assert m.crossings(t, v, ref, rising=False) == [pytest.approx(0.6, abs=1e-3)]
    assert m.crossings(t, np.zeros(t.size), 1.0, rising=True) == []
