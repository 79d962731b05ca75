# ---------------------------------------------------------------------------
# test_codes.py  Code, gain and residue readers
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import codes  # noqa: E402
import convert_post  # noqa: E402
import waveforms  # noqa: E402

CASES = os.path.join(HERE, "cases")


def convert_file(tmp_path, sequence, valid_from=3, residues=None):
    residues = residues if residues is not None else [0.25] * len(sequence)
    time, columns, difference = waveforms.frame_signals(sequence, valid_from, residues)
    columns["xdut.xcore.intp"] = difference / 2
    columns["xdut.xcore.intn"] = -difference / 2
    path = tmp_path / "convert.txt"
    waveforms.write(path, time, columns)
    return path


def test_decode_signed_codes(tmp_path):
    sequence = [0, 4, -4, 2, -2, 0]
    path = convert_file(tmp_path, sequence, valid_from=0)
    time, columns = codes.read_wrdata(path, convert_post.COLUMNS)
    _, decoded, valid = codes.decode(time, columns, waveforms.LOGIC)
    assert list(decoded) == sequence
    assert valid.all()


def test_valid_codes_start_with_valid(tmp_path):
    sequence = [-4, -4, -4, 2, 4, 0, -2, 2]
    path = convert_file(tmp_path, sequence, valid_from=3)
    time, columns = codes.read_wrdata(path, convert_post.COLUMNS)
    _, chosen = codes.valid_codes(time, columns, waveforms.LOGIC, 5)
    assert list(chosen) == [2, 4, 0, -2, 2]


def test_gain_known_answer_and_sign():
    assert codes.gain_counts_per_pf(np.array([2, 2, 2, 2]), 250) == pytest.approx(8.0)
    assert codes.gain_counts_per_pf(np.array([-2, -2, -2, 0]), -250) == pytest.approx(6.0)
    with pytest.raises(codes.WaveformError):
        codes.gain_counts_per_pf(np.array([0]), 0)


def test_report_of_convert_bench(tmp_path):
    sequence = [0, 0, 0] + [2, 2, 4, 2] * 6
    residues = [0.1] * 3 + [0.5, -0.75, 0.25, 0.0] * 6
    path = convert_file(tmp_path, sequence, valid_from=3, residues=residues)
    figures, chosen = convert_post.report(path, 250, waveforms.LOGIC)
    assert len(chosen) == 24
    assert figures["code_mean"] == pytest.approx(2.5)
    assert figures["gain"] == pytest.approx(10.0)
    assert figures["code_sum"] == 60
    # The residue is read before the frame end, where the test places 0.75 at most.
    assert figures["residue_peak"] == pytest.approx(0.75, abs=0.02)
    # VALID rises at the end of frame 3: clock 6 + 32, PD released at clock 2.5.
    assert figures["valid_delay"] == pytest.approx((38 - 2.5) * waveforms.PERIOD * 1e6, abs=0.05)


def test_too_few_valid_codes(tmp_path):
    path = convert_file(tmp_path, [2] * 10, valid_from=3)
    with pytest.raises(codes.WaveformError, match="valid codes"):
        convert_post.report(path, 250, waveforms.LOGIC)


def test_missing_column(tmp_path):
    time, columns, _ = waveforms.frame_signals([2] * 4, 0, [0] * 4)
    path = tmp_path / "convert.txt"
    waveforms.write(path, time, columns)
    with pytest.raises(codes.WaveformError, match="no column"):
        codes.read_wrdata(path, convert_post.COLUMNS)


def test_garbled_file():
    with pytest.raises(codes.WaveformError):
        codes.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), ("clk",))


def test_missing_file(tmp_path):
    with pytest.raises(codes.WaveformError):
        codes.read_wrdata(tmp_path / "absent.txt", ("clk",))


def test_post_fails_without_data(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_DCAP="250", SIGNOFF_VDDD="1.2")
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "convert_post.py")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain =" not in done.stdout


def test_repeated_breakpoint_kept_once(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n1e-9 1.1\n2e-9 0\n")
    time, columns = codes.read_wrdata(path, ("clk",))
    assert list(time) == [0, 1e-9, 2e-9]
    assert columns["clk"][1] == pytest.approx(1.1)


def test_time_running_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text("time v(clk)\n0 0\n2e-9 1.2\n1e-9 0\n")
    with pytest.raises(codes.WaveformError, match="backwards"):
        codes.read_wrdata(path, ("clk",))
