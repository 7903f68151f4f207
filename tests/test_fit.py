# ---------------------------------------------------------------------------------------
# test_fit.py  known answers for the model's fit
# ---------------------------------------------------------------------------------------
import numpy as np
import pytest

from model import bench as model
from model import fit


def band_pass(f, gain, f_lo, f_hi):
    s = 1j * f
    return gain * (s / f_lo) / (1 + s / f_lo) / (1 + s / f_hi)


FREQ = np.logspace(-1, 6, 141)


# ---- block responses ------------------------------------------------------------------

@pytest.mark.parametrize("gain", [-250.0, 37.0])
def test_first_order_band_pass_gives_its_gain_and_edges(gain):
    got, lo, hi = fit.block_response(FREQ, band_pass(FREQ, gain, 50.0, 5000.0), 500.0)
    assert got == pytest.approx(gain, rel=0.02)
    assert lo == pytest.approx(50.0, rel=0.03)
    assert hi == pytest.approx(5000.0, rel=0.03)


def test_edges_come_back_in_order_and_a_factor_two_shows():
    _, lo, hi = fit.block_response(FREQ, band_pass(FREQ, 10.0, 20.0, 20e3), 630.0)
    assert lo < hi
    assert lo == pytest.approx(20.0, rel=0.03) and hi == pytest.approx(20e3, rel=0.03)
    assert not lo == pytest.approx(10.0, rel=0.1)
    assert not hi == pytest.approx(40e3, rel=0.1)


def test_a_peak_below_the_band_is_not_the_reference():
    h = band_pass(FREQ, 100.0, 50.0, 5000.0)
    h[:5] *= 3.0
    got, lo, _ = fit.block_response(FREQ, h, 500.0)
    assert got == pytest.approx(100.0, rel=0.02)
    assert lo == pytest.approx(50.0, rel=0.03)


def test_an_edge_outside_the_sweep_is_none():
    f = np.logspace(1, 4, 31)
    got, lo, hi = fit.block_response(f, band_pass(f, 5.0, 0.01, 1e7), 100.0)
    assert lo is None and hi is None
    with pytest.raises(fit.FitError):
        fit.require(lo, "edge")


def test_garbled_responses_fail():
    with pytest.raises(fit.FitError):
        fit.block_response(FREQ[:-1], band_pass(FREQ, 1.0, 1.0, 1e4), 100.0)
    bad = band_pass(FREQ, 1.0, 1.0, 1e4)
    bad[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.block_response(FREQ, bad, 100.0)
    with pytest.raises(fit.FitError):
        fit.block_response(FREQ, band_pass(FREQ, 1.0, 1.0, 1e4), 1e7)


# ---- noise ----------------------------------------------------------------------------

def test_white_and_flicker_density_give_back_their_parameters():
    f = np.logspace(2, 4, 21)
    sw, kf, err = fit.fit_noise(f, 3e-17 + 2e-14 / f)
    assert sw == pytest.approx(3e-17, rel=1e-6)
    assert kf == pytest.approx(2e-14, rel=1e-6)
    assert err < 1e-9


def test_a_white_density_gives_no_flicker():
    f = np.logspace(2, 4, 21)
    sw, kf, _ = fit.fit_noise(f, np.full_like(f, 5e-17))
    assert sw == pytest.approx(5e-17, rel=1e-6) and kf == pytest.approx(0.0, abs=1e-25)


def test_noise_fit_rejects_bad_input():
    f = np.logspace(2, 4, 21)
    with pytest.raises(fit.FitError):
        fit.fit_noise(f, -np.ones_like(f))
    with pytest.raises(fit.FitError):
        fit.fit_noise(f[:2], np.ones(2))
    with pytest.raises(fit.FitError):
        fit.fit_noise(f, np.ones(5))


def write_raw(path, freq, vectors, plot="Noise Spectral Density Curves", cut=0):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(freq)}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    lines.append("Values:")
    for i, fi in enumerate(freq):
        row = [fi] + [vectors[n][i] for n in vectors]
        lines.append(f" {i}\t{row[0]:.9e}")
        lines += [f"\t{v:.9e}" for v in row[1:]]
    text = "\n".join(lines) + "\n"
    path.write_text(text[:len(text) - cut] if cut else text)


def sample_vectors(freq):
    stack = 6e-9 * np.ones_like(freq)
    summer = 2e-9 * np.ones_like(freq)
    source = 2.6e-9 * np.ones_like(freq)
    onoise = np.sqrt(stack ** 2 + summer ** 2 + source ** 2) * 100
    return {
        "inoise_spectrum": onoise / 100,
        "onoise_n.xdut.xcore.xstk.xm1.nsg13_hv_nmos": stack * 100,
        "onoise_n.xdut.xcore.xstk.xm1.nsg13_hv_nmos_flicker": stack * 80,
        "onoise_n.xdut.xcore.xsum.xm2.nsg13_hv_pmos": summer * 100,
        "onoise_rsp": source * 100,
        "onoise_rsp_thermal": source * 100,
        "onoise_spectrum": onoise,
    }


def test_each_block_gets_its_own_devices_referred_to_the_input(tmp_path):
    freq = np.logspace(2, 4, 5)
    write_raw(tmp_path / "n.raw", freq, sample_vectors(freq))
    f, vectors = fit.read_noise_raw(str(tmp_path / "n.raw"))
    assert fit.device_totals(vectors) == ["onoise_n.xdut.xcore.xstk.xm1.nsg13_hv_nmos",
                                          "onoise_n.xdut.xcore.xsum.xm2.nsg13_hv_pmos",
                                          "onoise_rsp"]
    own, share = fit.own_noise(f, vectors, ("xdut.xcore.xstk.",))
    assert np.sqrt(own) == pytest.approx(6e-9 * np.ones(5), rel=1e-6)
    own, _ = fit.own_noise(f, vectors, ("xdut.xcore.xsum.",))
    assert np.sqrt(own) == pytest.approx(2e-9 * np.ones(5), rel=1e-6)


def test_shares_that_miss_the_total_fail(tmp_path):
    freq = np.logspace(2, 4, 5)
    vectors = sample_vectors(freq)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.2
    write_raw(tmp_path / "n.raw", freq, vectors)
    f, vec = fit.read_noise_raw(str(tmp_path / "n.raw"))
    with pytest.raises(fit.FitError, match="add up"):
        fit.own_noise(f, vec, ("xdut.xcore.xstk.",))


def test_missing_garbled_or_wrong_noise_files_fail(tmp_path):
    freq = np.logspace(2, 4, 5)
    with pytest.raises(fit.FitError, match="no such file"):
        fit.read_noise_raw(str(tmp_path / "none.raw"))
    write_raw(tmp_path / "cut.raw", freq, sample_vectors(freq), cut=40)
    with pytest.raises(fit.FitError):
        fit.read_noise_raw(str(tmp_path / "cut.raw"))
    write_raw(tmp_path / "int.raw", freq, sample_vectors(freq), plot="Integrated Noise")
    with pytest.raises(fit.FitError, match="not a noise spectrum"):
        fit.read_noise_raw(str(tmp_path / "int.raw"))
    (tmp_path / "text.raw").write_text("hello\n")
    with pytest.raises(fit.FitError):
        fit.read_noise_raw(str(tmp_path / "text.raw"))


# ---- the bench ------------------------------------------------------------------------

def test_model_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_block_figures_of_a_missing_run_fail(tmp_path):
    with pytest.raises(Exception) as info:
        model.block_figures(str(tmp_path))
    assert "no such file" in str(info.value)
