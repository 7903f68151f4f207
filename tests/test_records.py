# ---------------------------------------------------------------------------------------
# test_records.py  known answers of the records' measurements
# ---------------------------------------------------------------------------------------
"""Tests of engafe.records without ngspice: each known answer is computed here from its
formula, and the tolerances are far tighter than a factor of 2."""

import math
import os

import numpy as np
import pytest

from engafe import measure as m
from engafe import artefact, records

STEP = 10e-6


def grid(seconds):
    return np.arange(int(round(seconds / STEP)) + 1) * STEP


# ---- recovery -------------------------------------------------------------------------

def test_exponential_recovery_gives_its_time():
    # 0.7 V decaying with 2 ms into a 0.5 mV band: 2 ms ln(1400) = 14.489 ms
    t = grid(0.2)
    t_end, tau, peak, band = 0.05, 2e-3, 0.7, 0.5e-3
    ref = 1.65 + 1e-3 * np.sin(2 * math.pi * 1e3 * t)
    v = ref + np.where(t >= t_end, peak * np.exp(-(t - t_end) / tau), 0.0)
    got = records.recovery_time(t, v, ref, t_end, t[-1], band)
    assert got == pytest.approx(tau * math.log(peak / band), rel=2e-3)
    assert got == pytest.approx(14.489e-3, rel=2e-3)


def test_recovery_against_a_rest_level_and_a_falling_output():
    t = grid(0.1)
    v = 1.65 - np.where(t >= 0.01, 0.1 * np.exp(-(t - 0.01) / 5e-3), 0.0)
    got = records.recovery_time(t, v, 1.65, 0.01, 0.1, 1e-3)
    assert got == pytest.approx(5e-3 * math.log(100.0), rel=2e-3)


def test_recovery_that_never_comes_is_infinite():
    t = grid(0.1)
    v = np.where(t >= 0.01, 0.1 * np.exp(-(t - 0.01) / 0.05), 0.0)
    assert math.isinf(records.recovery_time(t, v, 0.0, 0.01, 0.1, 1e-3))


def test_recovery_inside_the_hold_counts_as_never():
    # the decay reaches the band 10 ms before the window's end, inside the 20 ms hold
    t = grid(0.1)
    tau = 0.08 / math.log(100.0)
    v = np.where(t >= 0.01, 0.1 * np.exp(-(t - 0.01) / tau), 0.0)
    assert math.isinf(records.recovery_time(t, v, 0.0, 0.01, 0.1, 1e-3, hold=0.02))
    assert records.recovery_time(t, v, 0.0, 0.01, 0.1, 1e-3, hold=0.005) == pytest.approx(0.08, rel=2e-3)


def test_output_that_stays_in_the_band_recovers_at_once():
    t = grid(0.05)
    assert records.recovery_time(t, 1e-4 * np.sin(t * 3e3), 0.0, 0.01, 0.05, 1e-3) == 0.0


@pytest.mark.parametrize("t_end, t_stop, band", [(0.2, 0.3, 1e-3), (0.02, 0.01, 1e-3),
                                                 (0.01, 0.05, 0.0), (0.01, 0.02, 1e-3)])
def test_recovery_window_or_band_that_cannot_be_used_fails(t_end, t_stop, band):
    t = grid(0.1)
    with pytest.raises(m.MeasureError):
        records.recovery_time(t, np.zeros_like(t), 0.0, t_end, t_stop, band)


def test_recovery_of_garbled_input_fails():
    t = grid(0.1)
    v = np.zeros_like(t)
    v[100] = np.nan
    with pytest.raises(m.MeasureError, match="NaN"):
        records.recovery_time(t, v, 0.0, 0.01, 0.1, 1e-3)
    with pytest.raises(m.MeasureError, match="differ in length"):
        records.recovery_time(t, np.zeros(t.size - 1), 0.0, 0.01, 0.1, 1e-3)


# ---- band power and SNR --------------------------------------------------------------

def test_tone_in_white_noise_gives_its_snr():
    # 2 uV at 1 kHz against 1.5 uVrms white noise sampled at 100 kHz: in 200 Hz-4 kHz the
    # noise holds 3800 / 50000 of its power, so SNR = 10 log10(2 / (2.25 x 0.076)) = 10.69 dB
    t = grid(2.0)
    noise = 1.5e-6 * np.random.default_rng(7).standard_normal(t.size)
    tone = 2e-6 * np.sin(2 * math.pi * 1e3 * t)
    expected = 10 * math.log10((2e-6 ** 2 / 2) / (1.5e-6 ** 2 * 3800 / 50000))
    assert expected == pytest.approx(10.69, abs=0.01)
    got = records.snr_db(t, tone + noise, noise, 200.0, 4000.0)
    assert got == pytest.approx(expected, abs=0.1)
    louder = records.snr_db(t, 2 * tone + noise, noise, 200.0, 4000.0)
    assert louder - got == pytest.approx(20 * math.log10(2), abs=0.01)


def test_tone_outside_the_band_is_not_counted():
    t = grid(1.0)
    noise = 1e-6 * np.random.default_rng(3).standard_normal(t.size)
    inside = 1e-6 * np.sin(2 * math.pi * 1e3 * t)
    outside = 1e-3 * np.sin(2 * math.pi * 10e3 * t)
    assert records.snr_db(t, inside + outside + noise, noise, 200.0, 4000.0) == pytest.approx(
        records.snr_db(t, inside + noise, noise, 200.0, 4000.0), abs=0.01)


def test_signal_power_over_windows():
    # a tone present in half the record: its power over its own span is A^2 / 2
    t = grid(1.0)
    tone = np.where(t < 0.5, 1e-6 * np.sin(2 * math.pi * 1e3 * t), 0.0)
    got = records.band_power(t, tone, 200.0, 4000.0, [(0.1, 0.4)])
    assert got == pytest.approx(0.5e-12, rel=0.01)
    assert records.band_power(t, tone, 200.0, 4000.0, [(0.6, 0.9)]) < 1e-4 * got


def test_window_in_the_tapered_ends_fails():
    t = grid(1.0)
    with pytest.raises(m.MeasureError, match="tapered"):
        records.band_power(t, np.sin(2 * math.pi * 1e3 * t), 200.0, 4000.0, [(0.0, 0.5)])


def test_band_power_needs_a_uniform_grid():
    t = np.sort(np.random.default_rng(1).uniform(0, 1, 1000))
    with pytest.raises(m.MeasureError, match="uniform"):
        records.band_power(t, np.sin(t), 200.0, 4000.0)


def test_noise_free_record_has_no_snr():
    t = grid(0.5)
    with pytest.raises(m.MeasureError, match="no noise"):
        records.snr_db(t, np.sin(2 * math.pi * 1e3 * t), np.zeros_like(t), 200.0, 4000.0)


# ---- the seeded noise ----------------------------------------------------------------

def test_seeded_noise_follows_white_plus_flicker_density():
    # 5 nV/rtHz white plus 1e-14 V^2 at 1 Hz of 1/f: 200 Hz-4 kHz holds
    # 2.5e-17 x 3800 + 1e-14 ln(20) = 1.2446e-13 V^2
    f = np.logspace(-1, 5, 121)
    density = np.sqrt(2.5e-17 + 1e-14 / f)
    count = int(round(2.0 / STEP)) + 1
    wave = records.noise_wave(f, density, count, STEP, seed=1)
    t = np.arange(count) * STEP
    expected = 2.5e-17 * 3800 + 1e-14 * math.log(20)
    assert records.band_power(t, wave, 200.0, 4000.0) == pytest.approx(expected, rel=0.05)
    assert np.array_equal(wave, records.noise_wave(f, density, count, STEP, seed=1))
    assert not np.array_equal(wave, records.noise_wave(f, density, count, STEP, seed=2))


def test_seeded_noise_outside_its_density_fails():
    f = np.logspace(1, 4, 31)
    with pytest.raises(m.MeasureError, match="outside"):
        records.noise_wave(f, np.full_like(f, 5e-9), 200001, STEP, seed=1)


# ---- clipping ------------------------------------------------------------------------

def test_clip_fraction_of_a_sine():
    # |sin| >= 0.95 for 1 - (2 / pi) arcsin(0.95) = 0.2022 of the time
    t = grid(0.1)
    got = records.clip_fraction(t, np.sin(2 * math.pi * 100 * t), -0.95, 0.95)
    assert got == pytest.approx(1 - 2 / math.pi * math.asin(0.95), rel=0.01)
    assert records.clip_fraction(t, 0.5 * np.sin(2 * math.pi * 100 * t), -0.95, 0.95) == 0.0


def test_clip_limits_out_of_order_fail():
    t = grid(0.01)
    with pytest.raises(m.MeasureError, match="order"):
        records.clip_fraction(t, np.zeros_like(t), 0.95, -0.95)


# ---- missing or garbled inputs -------------------------------------------------------

@pytest.fixture
def doc(tmp_path, monkeypatch):
    folder = tmp_path / "doc"
    monkeypatch.setattr(records, "DOC", str(folder))
    monkeypatch.setattr(records, "RUNS", str(tmp_path / "runs"))
    return folder


@pytest.fixture
def default_card(tmp_path, monkeypatch):
    """A card of the model's defaults and a compiled model newer than its source."""
    card = tmp_path / "card.inc"
    card.write_text(".model engafe eng_afe\n")
    osdi = tmp_path / "eng_afe.osdi"
    osdi.write_text("")
    os.utime(osdi, (os.path.getmtime(records.VA) + 1,) * 2)
    monkeypatch.setattr(records, "OSDI", str(osdi))
    return card


def test_missing_card_fails(doc, tmp_path, capsys):
    assert records.main([str(tmp_path / "none.inc")]) == 1
    assert "no such card" in capsys.readouterr().err
    assert not doc.exists()


@pytest.mark.parametrize("text, message", [
    ("", "empty card"),
    ("hello world\n", "exactly one"),
    (".model engafe eng_afe a_low=abc\n", "not a number"),
    (".model engafe eng_afe\n.model engafe eng_afe\n", "exactly one"),
    (".model other eng_afe\n", "exactly one"),
    (".model engafe eng_afe\nR1 a b 1k\n", "neither"),
])
def test_garbled_card_fails(doc, tmp_path, capsys, text, message):
    card = tmp_path / "card.inc"
    card.write_text(text)
    assert records.main([str(card)]) == 1
    assert message in capsys.readouterr().err
    assert not doc.exists()


def test_missing_osdi_fails(doc, tmp_path, monkeypatch, capsys):
    card = tmp_path / "card.inc"
    card.write_text("* tt\n.model engafe eng_afe a_low=26\n+ a_high=260\n")
    monkeypatch.setattr(records, "OSDI", str(tmp_path / "eng_afe.osdi"))
    assert records.main([str(card)]) == 1
    assert "no compiled model" in capsys.readouterr().err
    assert not doc.exists()


def test_unknown_corner_fails(doc, default_card, capsys):
    assert records.main([str(default_card), "--corner", "warm"]) == 1
    assert "no corner 'warm'" in capsys.readouterr().err
    assert not doc.exists()


def test_card_parameters_are_read():
    text = "* tt\n.model engafe eng_afe a_low=26.5 a_high=2.6e2\n+ v_go = 0.75\n"
    assert records.card_params(text) == {"a_low": 26.5, "a_high": 260.0, "v_go": 0.75}


def test_card_of_one_parameter_a_line_is_read(tmp_path):
    card = tmp_path / "model.inc"
    card.write_text("* model parameters from block decks\n.model engafe eng_afe\n"
                    "+ a_front    = 29.492\n+ a_high     = -291.953\n+ kf         = 3.33773e-14\n")
    text = records.read_card(str(card))
    assert records.card_params(text) == {"a_front": 29.492, "a_high": -291.953, "kf": 3.33773e-14}


@pytest.mark.parametrize("text, value", [("1.5e3", 1500.0), ("1.5k", 1500.0), ("2meg", 2e6),
                                         ("10u", 1e-5), ("-39", -39.0), ("3mV", 3e-3),
                                         (".5", 0.5)])
def test_spice_numbers_are_read(text, value):
    assert records.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.5.3", "", "e3"])
def test_garbled_numbers_are_refused(text):
    assert records.spice_number(text) is None


def test_model_defaults_are_read():
    defaults = records.va_defaults()
    for key in ("go_margin", "out_low", "out_high", "sw", "kf"):
        assert key in defaults


# ---- the transistor comparison's tolerance --------------------------------------------

@pytest.mark.parametrize("transistors, model, verdict", [
    (10e-3, 12.9e-3, True), (10e-3, 13.1e-3, False), (10e-3, 7.1e-3, True),
    (10e-3, 6.9e-3, False), (1e-3, 2.9e-3, True), (1e-3, 3.1e-3, False),
    (math.inf, math.inf, True), (math.inf, 5e-3, False), (5e-3, math.inf, False),
])
def test_agreement_within_30_percent_or_2_ms(transistors, model, verdict):
    assert artefact.agree(transistors, model) is verdict


def test_comparison_without_its_run_folder_fails(doc, default_card, monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert artefact.main([str(default_card)]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
    assert not doc.exists()
