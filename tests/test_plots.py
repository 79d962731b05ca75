# ---------------------------------------------------------------------------
# test_plots.py  Inputs and figures of the datasheet plots
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import plots  # noqa: E402
import test_wakeup  # noqa: E402
import waveforms  # noqa: E402
from model import converter, decimate  # noqa: E402
from model.parameters import Parameters  # noqa: E402

NOMINAL = Parameters.nominal()

LIMITS = """
[[corner]]
name   = "tt"
params = { vddd = 1.2 }

[[corner]]
name   = "ss_cold"
params = { vddd = 1.08 }

[[spec]]
name   = "resolution"
max    = 15
unit   = "aF"

[[spec]]
name   = "resolution_stretch"
max    = 6
unit   = "aF"
"""


def write(path, text):
    path.write_text(text)
    return str(path)


def log_lines(params=NOMINAL):
    return ["resolution run", *params.lines(), "res_0 = 0", "res = 8.4"]


# ---------------------------------------------------------------------------
# Parameters from a run's log
# ---------------------------------------------------------------------------

def test_parameters_read_back(tmp_path):
    path = write(tmp_path / "command.log", "\n".join(log_lines()) + "\n")
    params = plots.read_parameters(path)
    # The listing keeps six digits, so compare what it prints.
    assert params.lines() == NOMINAL.lines()
    assert params.step_per_farad == 0.7533e12
    assert params.sources["c_in"] == "design value"


def test_measured_lines_with_nested_source_and_sign(tmp_path):
    changed = NOMINAL.with_values("frames bench, analog core at +-250 fF", input_offset=-3.43888e-05)
    lines = [line for line in log_lines(changed) if not line.startswith(("preamp_noise", "comparator_noise"))]
    lines += [
        "preamp_noise = 1.82404e-08 V/rtHz  (preamp_noise bench, .noise at 80 kHz with static switches (an estimate))",
        "comparator_noise = 0.000910387 V rms  (estimate, kT/C of the StrongARM's two 10 fF integration nodes)",
    ]
    params = plots.read_parameters(write(tmp_path / "command.log", "\n".join(lines)))
    assert params.input_offset == -3.43888e-05
    assert params.preamp_noise == 1.82404e-08
    assert params.comparator_noise == 0.000910387
    assert params.sources["preamp_noise"].endswith("static switches (an estimate)")


def test_missing_parameter_fails(tmp_path):
    lines = [line for line in log_lines() if not line.startswith("loss_per_frame")]
    with pytest.raises(plots.PlotError, match="loss_per_frame"):
        plots.read_parameters(write(tmp_path / "command.log", "\n".join(lines)))


@pytest.mark.parametrize("garbled", [
    "dac_step = 0.14O V  (design value)",
    "dac_step = 0.14 mV  (design value)",
    "dac_step = 0.14 V (design value)",
    "dac_step = 0.14 V",
    "dac_step 0.14 V  (design value)",
])
def test_garbled_parameter_line_fails(tmp_path, garbled):
    lines = [garbled if line.startswith("dac_step") else line for line in log_lines()]
    with pytest.raises(plots.PlotError, match="dac_step"):
        plots.read_parameters(write(tmp_path / "command.log", "\n".join(lines)))


def test_repeated_parameter_fails(tmp_path):
    lines = log_lines() + ["c_f = 7e-13 F  (design value)"]
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_parameters(write(tmp_path / "command.log", "\n".join(lines)))


def test_parameter_out_of_range_fails(tmp_path):
    lines = ["dac_step = -0.14 V  (design value)" if line.startswith("dac_step") else line for line in log_lines()]
    with pytest.raises(plots.PlotError, match="positive"):
        plots.read_parameters(write(tmp_path / "command.log", "\n".join(lines)))


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.read_parameters(str(tmp_path / "command.log"))


def test_one_file_needs_exactly_one_match(tmp_path):
    for name in ("tt", "tt_1"):
        (tmp_path / name).mkdir()
    write(tmp_path / "tt" / "command.log", "")
    assert plots.one_file(str(tmp_path / "tt*" / "command.log")).endswith("tt/command.log")
    write(tmp_path / "tt_1" / "command.log", "")
    with pytest.raises(plots.PlotError, match="2 files"):
        plots.one_file(str(tmp_path / "tt*" / "command.log"))
    with pytest.raises(plots.PlotError, match="no file"):
        plots.one_file(str(tmp_path / "ff*" / "command.log"))


# ---------------------------------------------------------------------------
# Limits and corners
# ---------------------------------------------------------------------------

def test_limits_known_answers(tmp_path):
    limits = plots.read_limits(write(tmp_path / "limits.toml", LIMITS))
    assert plots.spec_maximum(limits, "resolution") == (15.0, "aF")
    assert plots.spec_maximum(limits, "resolution_stretch") == (6.0, "aF")
    assert plots.logic_high(limits, "tt") == 1.2
    assert plots.logic_high(limits, "ss_cold") == 1.08


def test_unknown_rows_fail(tmp_path):
    limits = plots.read_limits(write(tmp_path / "limits.toml", LIMITS))
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.logic_high(limits, "ff_hot")
    with pytest.raises(plots.PlotError, match="dead_zone"):
        plots.spec_maximum(limits, "dead_zone")
    with pytest.raises(plots.PlotError):
        plots.read_limits(write(tmp_path / "broken.toml", "[[corner]\nname = tt\n"))


# ---------------------------------------------------------------------------
# Whole-circuit transfer points
# ---------------------------------------------------------------------------

def convert_runs(tmp_path, gains):
    for name, text in gains.items():
        folder = tmp_path / name
        folder.mkdir()
        if text is not None:
            write(folder / "post.log", text)
    return str(tmp_path)


def test_circuit_points_from_gain(tmp_path):
    folder = convert_runs(tmp_path, {
        "tt_dcap_250": "codes: 2 2 2 2\ngain = 8.0\ncode_mean = 2\n",
        "tt_dcap_-250": "gain = 7.6\n",
        "ss_cold_dcap_250": "gain = 6.9\n",
    })
    points = plots.circuit_transfer(folder, "tt")
    assert points[:, 0].tolist() == [-250.0, 250.0]
    assert points[:, 1] == pytest.approx([-1.9, 2.0])


@pytest.mark.parametrize("text, message", [
    (None, "post.log"),
    ("gain = 8.0\ngain = 8.1\n", "2 values"),
    ("code_mean = 2\n", "0 values"),
    ("gain = lots\n", "0 values"),
])
def test_bad_convert_log_fails(tmp_path, text, message):
    folder = convert_runs(tmp_path, {"tt_dcap_250": "gain = 8.0\n", "tt_dcap_-250": text})
    with pytest.raises(plots.PlotError, match=message):
        plots.circuit_transfer(folder, "tt")


def test_no_convert_run_fails(tmp_path):
    folder = convert_runs(tmp_path, {"ss_cold_dcap_250": "gain = 6.9\n"})
    with pytest.raises(plots.PlotError, match="tt_dcap_"):
        plots.circuit_transfer(folder, "tt")


# ---------------------------------------------------------------------------
# Sinc-squared over any length
# ---------------------------------------------------------------------------

def test_taps_known_answer():
    assert plots.sinc2_taps(4).tolist() == [1, 2, 1]
    assert plots.sinc2_taps(8).tolist() == [1, 2, 3, 4, 3, 2, 1]


def test_same_as_the_model_at_3200():
    rng = np.random.default_rng(5)
    stream = rng.choice([-4, -2, 0, 2, 4], size=(3, 2 * decimate.RECORD))
    assert np.array_equal(plots.sinc2(stream, decimate.RECORD), decimate.decimate(stream))


def test_constant_and_single_code():
    assert plots.sinc2(np.full(800, 2), 400).tolist() == [2.0, 2.0]
    impulse = np.zeros(8, dtype=int)
    impulse[2] = 4
    assert plots.sinc2(impulse, 8)[0] == 4 * 3 / 16
    impulse = -impulse
    assert plots.sinc2(impulse, 8)[0] == -4 * 3 / 16


@pytest.mark.parametrize("stream, length", [
    (np.zeros(400, dtype=int), 401),
    (np.zeros(400, dtype=int), 0),
    (np.zeros(399, dtype=int), 400),
    (np.zeros(400), 400),
    (np.zeros((2, 2, 400), dtype=int), 400),
])
def test_bad_streams_fail(stream, length):
    with pytest.raises(plots.PlotError):
        plots.sinc2(stream, length)


# ---------------------------------------------------------------------------
# Model figures
# ---------------------------------------------------------------------------

def test_white_input_noise_through_the_filter():
    # Input noise passes the loop unshaped, so the rms is its sigma times
    # the filter's noise gain, which halves from 400 to 1600 conversions.
    # Legs of no size leave the loop undithered, whose shaped error is far
    # below this input noise.
    legs = {f"dither_{group}{bit}": 0.0 for group in "ab" for bit in range(3)}
    params = NOMINAL.with_values("test", preamp_noise=0.6e-6, comparator_noise=0.0,
                                 dac_noise_white=0.0, dac_noise_flicker=0.0,
                                 dither_noise_white=0.0, **legs)
    sigma = converter.input_noise(params)["total"] * 1e18
    assert 800 < sigma < 1200
    table = plots.resolution_by_length(params, (200e-15, -100e-15), (400, 1600), records=16)
    for column, length in enumerate((400, 1600)):
        weights = plots.sinc2_taps(length).astype(float)
        expected = sigma * math.sqrt(np.sum(weights ** 2)) / np.sum(weights)
        assert table[:, column] == pytest.approx([expected, expected], rel=0.2)


def test_too_few_records_fail():
    with pytest.raises(plots.PlotError):
        plots.resolution_by_length(NOMINAL, (250e-15,), (400,), records=1)
    with pytest.raises(plots.PlotError, match="fewer than two outputs"):
        plots.resolution_by_length(NOMINAL, (250e-15,), (12800,), records=4, streams=1)


def test_transfer_follows_the_gain():
    dcaps = np.array([-100e-15, 0.0, 150e-15])
    outputs = plots.model_transfer(NOMINAL, dcaps, records=2)
    assert outputs == pytest.approx(NOMINAL.gain * dcaps, abs=2e-3)
    assert outputs[2] > 1.2


# ---------------------------------------------------------------------------
# Wakeup codes
# ---------------------------------------------------------------------------


def test_wakeup_codes_known_answer(tmp_path):
    path = test_wakeup.wakeup_file(tmp_path, [2] * 24, [0, 2, 2, 2] * 6, 4)
    run = plots.wakeup_codes(str(path), waveforms.LOGIC)
    assert run["release"] == pytest.approx(20.5 * waveforms.PERIOD, abs=waveforms.STEP)
    assert run["valid_rise"] > run["release"] + 8 * waveforms.PERIOD
    assert len(run["summed"]) == 16
    assert run["summed"][0] > run["valid_rise"]
    assert (run["sum"], run["sum_reference"]) == (24, 32)
    assert run["woken"][1][:2].tolist() == [0, 2]


def test_short_wakeup_run_fails(tmp_path):
    path = test_wakeup.wakeup_file(tmp_path, [2] * 24, [2] * 24, 12)
    with pytest.raises(plots.PlotError, match="valid codes"):
        plots.wakeup_codes(str(path), waveforms.LOGIC)
    with pytest.raises(plots.PlotError, match="missing.txt"):
        plots.wakeup_codes(str(tmp_path / "missing.txt"), waveforms.LOGIC)
