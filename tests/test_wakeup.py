# ---------------------------------------------------------------------------
# test_wakeup.py  Wakeup bench figures
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import codes  # noqa: E402
import wakeup_post  # noqa: E402
import waveforms  # noqa: E402

FRAMES = 24


def wakeup_file(tmp_path, reference_codes, woken_codes, woken_valid_from, cm_offset=0.0):
    time, reference, _ = waveforms.frame_signals(reference_codes, 0, [0] * FRAMES)
    _, woken, _ = waveforms.frame_signals(woken_codes, woken_valid_from, [0] * FRAMES, suffix="_b",
                                          release_clock=20.5)
    columns = {"clk": reference["clk"], "pd_b": woken["pd_b"]}
    for name in ("strobe", "valid", *codes.CODE_BITS):
        columns[name] = reference[name]
        columns[name + "_b"] = woken[name + "_b"]
    columns["xdut.xfirst.prep"] = np.full_like(time, 0.65)
    columns["xdut.xfirst.pren"] = np.full_like(time, 0.55)
    columns["xdut.xsecond.prep"] = np.full_like(time, 0.65 + cm_offset)
    columns["xdut.xsecond.pren"] = np.full_like(time, 0.55 + cm_offset)
    path = tmp_path / "wakeup.txt"
    waveforms.write(path, time, columns)
    return path


def test_equal_runs_agree(tmp_path):
    sequence = [2, 2, 0, 2] * 6
    path = wakeup_file(tmp_path, sequence, sequence, 4)
    figures = wakeup_post.report(path, waveforms.LOGIC)
    assert figures["sum16_error"] == 0
    assert figures["sum16"] == 24
    assert figures["cm_error"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", ["woken_high", "woken_low"])
def test_sum_error_either_order(tmp_path, order):
    low = [2, 0, 2, 2] * 6
    high = [2, 2, 2, 2] * 6
    woken, reference = (high, low) if order == "woken_high" else (low, high)
    path = wakeup_file(tmp_path, reference, woken, 4)
    figures = wakeup_post.report(path, waveforms.LOGIC)
    # Frames 4 to 19 hold four of the low sequence's zeros.
    assert figures["sum16_error"] == 8


def test_common_mode_error_in_millivolts(tmp_path):
    sequence = [2] * FRAMES
    path = wakeup_file(tmp_path, sequence, sequence, 4, cm_offset=-0.03)
    figures = wakeup_post.report(path, waveforms.LOGIC)
    assert figures["cm_error"] == pytest.approx(30.0, abs=0.1)


def test_valid_delay_from_release(tmp_path):
    sequence = [2] * FRAMES
    path = wakeup_file(tmp_path, sequence, sequence, 4)
    figures = wakeup_post.report(path, waveforms.LOGIC)
    # VALID of the woken circuit rises at clock 6 + 8 * 5, PD fell at clock 20.5.
    assert figures["valid_delay"] == pytest.approx((46 - 20.5) * waveforms.PERIOD * 1e6, abs=0.05)


def test_never_valid_fails(tmp_path):
    sequence = [2] * FRAMES
    path = wakeup_file(tmp_path, sequence, sequence, FRAMES + 1)
    with pytest.raises(codes.WaveformError):
        wakeup_post.report(path, waveforms.LOGIC)
