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


# ---------------------------------------------------------------------------
# Two single-circuit runs merged into the bench's columns
# ---------------------------------------------------------------------------

import wakeup_run  # noqa: E402


def single_run(path, sequence, valid_from, release_clock, cm=0.0, step=None):
    time, columns, _ = waveforms.frame_signals(sequence, valid_from, [0] * FRAMES, release_clock=release_clock)
    if step is not None:
        keep = np.arange(len(time)) % step == 0
        time = time[keep]
        columns = {name: values[keep] for name, values in columns.items()}
    columns["xdut.xcore.prep"] = np.full_like(time, 0.65 + cm)
    columns["xdut.xcore.pren"] = np.full_like(time, 0.55 + cm)
    waveforms.write(path, time, columns)
    return path


@pytest.mark.parametrize("woken_first", [True, False])
def test_merged_runs_give_the_sum_error(tmp_path, woken_first):
    # The two runs have different time grids, and their sums differ by the
    # four zeros of the low sequence in frames 4 to 19.
    low, high = [2, 0, 2, 2] * 6, [2, 2, 2, 2] * 6
    woken, reference = (low, high) if woken_first else (high, low)
    reference_path = single_run(tmp_path / "reference.txt", reference, 0, 2.5)
    woken_path = single_run(tmp_path / "woken.txt", woken, 4, 20.5, cm=-0.02, step=3)
    time, columns = wakeup_run.merge(reference_path, woken_path)
    figures = wakeup_post.report_columns(time, columns, waveforms.LOGIC)
    assert figures["sum16_error"] == 8
    assert figures["cm_error"] == pytest.approx(20.0, abs=0.1)
    assert figures["valid_delay"] == pytest.approx((46 - 20.5) * waveforms.PERIOD * 1e6, abs=0.05)


def test_merge_needs_both_runs(tmp_path):
    reference_path = single_run(tmp_path / "reference.txt", [2] * FRAMES, 0, 2.5)
    with pytest.raises(codes.WaveformError):
        wakeup_run.merge(reference_path, tmp_path / "absent.txt")


def test_merge_needs_the_preamplifier_outputs(tmp_path):
    reference_path = single_run(tmp_path / "reference.txt", [2] * FRAMES, 0, 2.5)
    time, columns, _ = waveforms.frame_signals([2] * FRAMES, 4, [0] * FRAMES, release_clock=20.5)
    waveforms.write(tmp_path / "woken.txt", time, columns)
    with pytest.raises(codes.WaveformError, match="no column"):
        wakeup_run.merge(reference_path, tmp_path / "woken.txt")


@pytest.mark.parametrize("log, expected", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", False),
    ("Warning: Dynamic gmin stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n", True),
    ("Warning: gmin stepping failed\nsource stepping completed\n", False),
])
def test_operating_point_fallback(log, expected):
    assert wakeup_run.fell_back(log) is expected


def test_merged_columns_need_every_line(tmp_path):
    reference_path = single_run(tmp_path / "reference.txt", [2] * FRAMES, 0, 2.5)
    woken_path = single_run(tmp_path / "woken.txt", [2] * FRAMES, 4, 20.5)
    time, columns = wakeup_run.merge(reference_path, woken_path)
    del columns["pd_b"]
    with pytest.raises(codes.WaveformError, match="no column pd_b"):
        wakeup_post.report_columns(time, columns, waveforms.LOGIC)
