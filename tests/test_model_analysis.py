# ---------------------------------------------------------------------------
# test_model_analysis.py  Noise fit and SQNR measurement
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import noise_fit, sqnr  # noqa: E402
from model.parameters import Parameters  # noqa: E402

FREQUENCIES = np.logspace(0, 7, 71)


def write_spectrum(path, frequency, density):
    with open(path, "w") as handle:
        for point, value in zip(frequency, density):
            handle.write(f" {point:.6e}\t{value:.6e}\n")
    return path


# ---------------------------------------------------------------------------
# Noise fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("white, flicker", [(2e-25, 2e-22), (4e-18, 1e-13), (1e-24, 1e-19)])
def test_fit_returns_white_and_flicker(tmp_path, white, flicker):
    density = np.sqrt(white + flicker / FREQUENCIES)
    result = noise_fit.fit_file(write_spectrum(tmp_path / "spectrum.txt", FREQUENCIES, density))
    assert result.white == pytest.approx(white, rel=1e-3)
    assert result.flicker_1hz == pytest.approx(flicker, rel=1e-3)
    assert result.corner_hz == pytest.approx(flicker / white, rel=2e-3)


def test_fit_through_scatter(tmp_path):
    scatter = np.exp(0.1 * np.random.default_rng(6).standard_normal(len(FREQUENCIES)))
    density = np.sqrt((2e-25 + 2e-22 / FREQUENCIES) * scatter)
    result = noise_fit.fit_file(write_spectrum(tmp_path / "spectrum.txt", FREQUENCIES, density))
    assert result.white == pytest.approx(2e-25, rel=0.05)
    assert result.flicker_1hz == pytest.approx(2e-22, rel=0.05)


def test_fit_reads_density_not_power(tmp_path):
    density = np.full(len(FREQUENCIES), 3e-9)
    result = noise_fit.fit_file(write_spectrum(tmp_path / "spectrum.txt", FREQUENCIES, density))
    assert result.white == pytest.approx(9e-18, rel=1e-3)


def test_fit_within_a_frequency_range(tmp_path):
    density = np.sqrt(2e-25 + 2e-22 / FREQUENCIES)
    density[FREQUENCIES > 1e6] = 1e-20
    path = write_spectrum(tmp_path / "spectrum.txt", FREQUENCIES, density)
    result = noise_fit.fit_file(path, high=1e6)
    assert result.white == pytest.approx(2e-25, rel=1e-3)
    with pytest.raises(noise_fit.NoiseFitError):
        noise_fit.fit_file(path, low=2e6, high=3e6)


def test_fit_command_prints_figures(tmp_path, capsys):
    path = write_spectrum(tmp_path / "spectrum.txt", FREQUENCIES, np.sqrt(2e-25 + 2e-22 / FREQUENCIES))
    noise_fit.main([str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["white"]) == pytest.approx(2e-25, rel=1e-3)
    assert float(printed["flicker_1hz"]) == pytest.approx(2e-22, rel=1e-3)


GARBLED = {
    "empty": "",
    "blank": "\n\n  \n",
    "text": "frequency density\n1 2\n3 4\n5 6\n7 8\n",
    "three_columns": "".join(f"{f} 1e-9 0\n" for f in (1, 10, 100, 1000)),
    "one_column": "".join(f"{f}\n" for f in (1, 10, 100, 1000)),
    "too_few": "1 1e-9\n10 1e-9\n100 1e-9\n",
    "falling": "".join(f"{f} 1e-9\n" for f in (1000, 100, 10, 1)),
    "zero_frequency": "".join(f"{f} 1e-9\n" for f in (0, 10, 100, 1000)),
    "negative_density": "1 1e-9\n10 -1e-9\n100 1e-9\n1000 1e-9\n",
    "not_finite": "1 1e-9\n10 nan\n100 1e-9\n1000 1e-9\n",
    "truncated": "1 1e-9\n10 1e-9\n100 1e-9\n1000 1.0e\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_spectrum_fails(tmp_path, name):
    path = tmp_path / f"{name}.txt"
    path.write_text(GARBLED[name])
    with pytest.raises(noise_fit.NoiseFitError):
        noise_fit.fit_file(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise_fit.NoiseFitError):
        noise_fit.fit_file(tmp_path / "absent.txt")
    with pytest.raises(SystemExit) as stop:
        noise_fit.main([str(tmp_path / "absent.txt")])
    assert stop.value.code != 0


# ---------------------------------------------------------------------------
# SQNR
# ---------------------------------------------------------------------------

RECORD = 512_000
RATE = 160e3
BAND_BINS = 80


def tone(amplitude, tone_bin, phase=0.3):
    return amplitude * np.sin(2 * math.pi * tone_bin * np.arange(RECORD) / RECORD + phase)


def test_formula_value():
    params = Parameters.nominal()
    assert sqnr.oversampling(params) == pytest.approx(3200)
    assert sqnr.formula_db(params) == pytest.approx(113.78, abs=0.01)


def test_sine_in_white_noise_gives_its_snr():
    # SNR = (A^2 / 2) / (sigma^2 x 25 Hz / 80 kHz): 0.5 / (1e-4 / 3200) = 72.04 dB
    rng = np.random.default_rng(11)
    streams = [tone(1.0, 37, phase) + 0.01 * rng.standard_normal(RECORD) for phase in (0.1, 1.7, 2.9, 4.4)]
    measured = sqnr.sqnr_from_spectrum(sqnr.power_spectrum(streams), 37, BAND_BINS)
    assert measured == pytest.approx(72.04, abs=0.5)


def test_shaped_uniform_error_gives_the_formula():
    # A full-scale sine of 4 counts plus a first difference of a uniform error
    # two counts wide is what the formula assumes.
    rng = np.random.default_rng(12)
    streams = []
    for phase in (0.2, 1.1, 2.3, 3.7, 5.0, 5.9):
        error = rng.uniform(-1, 1, RECORD + 1)
        streams.append(tone(4.0, 61, phase) + np.diff(error))
    measured = sqnr.sqnr_from_spectrum(sqnr.power_spectrum(streams), 61, BAND_BINS)
    assert measured == pytest.approx(113.78, abs=1.0)


def test_signal_power_is_read_from_the_window():
    power = sqnr.power_spectrum([tone(2.0, 30) + 1e-3 * np.random.default_rng(13).standard_normal(RECORD)])
    assert power[27:34].sum() == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("tone_bin", [2, 6, 78, 90])
def test_tone_outside_the_band_fails(tone_bin):
    with pytest.raises(sqnr.SqnrError):
        sqnr.sqnr_from_spectrum(np.ones(RECORD // 2 + 1), tone_bin, BAND_BINS)


@pytest.mark.parametrize("errors, expected", [([1.0, -2.5], 1), ([-2.5, 1.0], 0), ([2.0, -1.0], 0),
                                              ([-1.0, 2.0], 1), ([0.2, 0.1, -0.3], 2)])
def test_worst_case_by_magnitude_in_either_order(errors, expected):
    assert sqnr.worst_case(errors) == expected


@pytest.mark.parametrize("errors", [[], [1.0, float("nan")]])
def test_worst_case_of_nothing_fails(errors):
    with pytest.raises(sqnr.SqnrError):
        sqnr.worst_case(errors)


def test_ideal_front_end_is_ideal():
    params = sqnr.ideal_parameters()
    for name in ("input_offset", "dac_asymmetry", "loss_per_frame", "settle_fraction", "comparator_offset",
                 "comparator_kick", "temperature", "preamp_noise", "dac_noise_white", "dac_noise_flicker",
                 "dither_noise_white"):
        assert getattr(params, name) == 0.0
    assert params.comparator_noise == pytest.approx(sqnr.DITHER_COUNTS * params.dac_step)
    assert params.gain == Parameters.nominal().gain


def test_dithered_loop_has_only_its_own_dither():
    params = sqnr.dithered_parameters()
    nominal = Parameters.nominal()
    assert params.comparator_noise == 0.0 and params.dither_noise_white == 0.0
    assert params.dither_legs("a") == nominal.dither_legs("a")
    assert params.dither_legs("b") == nominal.dither_legs("b")
    assert params.loss_per_frame == 0.0 and params.gain == nominal.gain
