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

FRAME_COLUMNS = ("clk", "strobe", "valid", *codes.CODE_BITS)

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
    time, columns = codes.read_wrdata(path, FRAME_COLUMNS)
    _, decoded, valid = codes.decode(time, columns, waveforms.LOGIC)
    assert list(decoded) == sequence
    assert valid.all()


def test_valid_codes_start_with_valid(tmp_path):
    sequence = [-4, -4, -4, 2, 4, 0, -2, 2]
    path = convert_file(tmp_path, sequence, valid_from=3)
    time, columns = codes.read_wrdata(path, FRAME_COLUMNS)
    _, chosen = codes.valid_codes(time, columns, waveforms.LOGIC, 5)
    assert list(chosen) == [2, 4, 0, -2, 2]


def loop_file(tmp_path, increment, frames=10, **options):
    time, columns, truth_codes, truth_residues = waveforms.loop_signals(increment, frames, **options)
    path = tmp_path / "convert.txt"
    waveforms.write(path, time, columns)
    return path, truth_codes, truth_residues


def test_gain_from_charge_balance(tmp_path):
    path, truth_codes, truth_residues = loop_file(tmp_path, 2.08)
    figures, chosen = convert_post.report(path, 250, waveforms.LOGIC)
    assert list(chosen) == list(truth_codes[3:7])
    assert figures["residue_mean"] == pytest.approx(np.mean(truth_residues[3:7]), abs=0.02)
    assert figures["gain"] == pytest.approx(8.32, rel=0.005)
    assert figures["count_mv"] == pytest.approx(140, rel=0.02)
    # The plain mean carries up to a count of residue over four frames.
    assert figures["code_mean"] == pytest.approx(np.mean(truth_codes[3:7]))


def test_gain_sign_follows_dcap(tmp_path):
    path, _, _ = loop_file(tmp_path, -2.08)
    negative, _ = convert_post.report(path, -250, waveforms.LOGIC)
    swapped, _ = convert_post.report(path, 250, waveforms.LOGIC)
    assert negative["gain"] == pytest.approx(8.32, rel=0.005)
    assert swapped["gain"] == pytest.approx(-8.32, rel=0.005)


@pytest.mark.parametrize("increment", [1.37, -1.37])
def test_residue_peak_either_sign(tmp_path, increment):
    path, _, truth_residues = loop_file(tmp_path, increment)
    figures, _ = convert_post.report(path, 250, waveforms.LOGIC)
    assert figures["residue_peak"] == pytest.approx(np.max(np.abs(truth_residues[3:7])), abs=0.03)


def test_settle_error_of_a_lagging_integrator(tmp_path):
    # A one-count ramp over half a clock into a 100 ns lag leaves 0.2509 count
    # behind at its end, seen 150 ns later against the reading at 0.45 clock.
    path, _, _ = loop_file(tmp_path, 2.08, tau=100e-9, strobe_delay=150e-9)
    figures, _ = convert_post.report(path, 250, waveforms.LOGIC)
    period = waveforms.PERIOD * 1e9
    expected = 0.2509 * (np.exp(-150 / 100) - np.exp(-0.45 * period / 100))
    assert figures["settle_error"] == pytest.approx(expected, rel=0.1)

    path, _, _ = loop_file(tmp_path, 2.08, tau=100e-9, strobe_delay=300e-9)
    later, _ = convert_post.report(path, 250, waveforms.LOGIC)
    assert later["settle_error"] < figures["settle_error"] / 4


def test_strobe_after_the_settled_reading_fails(tmp_path):
    path, _, _ = loop_file(tmp_path, 2.08, strobe_delay=360e-9)
    with pytest.raises(codes.WaveformError, match="after the settled"):
        convert_post.report(path, 250, waveforms.LOGIC)


def test_run_too_short_for_the_balance(tmp_path):
    path, _, _ = loop_file(tmp_path, 2.08, frames=5)
    with pytest.raises(codes.WaveformError):
        convert_post.report(path, 250, waveforms.LOGIC)


def test_zero_dcap_has_no_gain(tmp_path):
    path, _, _ = loop_file(tmp_path, 0.5)
    with pytest.raises(codes.WaveformError, match="non-zero"):
        convert_post.report(path, 0, waveforms.LOGIC)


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


# ---------------------------------------------------------------------------
# Dither legs in the phase II slots
# ---------------------------------------------------------------------------

UNIT = 1 / 6
DITHER_LEVELS = [(7, 5, -3), (-7, 7, -1), (-3, -7, -1), (-3, -5, 1), (5, -5, -7), (5, -1, 1),
                 (3, -1, 3), (-3, -3, -5), (7, -5, -5), (3, 7, 1), (1, 5, -7), (-1, 3, 5)]


def dither_file(tmp_path, increment, unit=UNIT, levels=DITHER_LEVELS, frames=10):
    time, columns, truth_codes, truth_residues = waveforms.loop_signals(
        increment, frames, dither_unit=unit, levels=levels)
    path = tmp_path / "convert.txt"
    waveforms.write(path, time, columns)
    return path, time, columns, truth_codes, truth_residues


@pytest.mark.parametrize("increment", [2.08, -2.08])
def test_gain_with_dither_levels(tmp_path, increment):
    path, _, _, truth_codes, truth_residues = dither_file(tmp_path, increment)
    figures, chosen = convert_post.report(path, 250 if increment > 0 else -250, waveforms.LOGIC)
    assert list(chosen) == list(truth_codes[3:7])
    assert figures["gain"] == pytest.approx(8.32, rel=0.005)
    assert figures["count_mv"] == pytest.approx(140, rel=0.01)
    assert figures["dither_unit_a"] == pytest.approx(UNIT, rel=0.02)
    assert figures["dither_unit_b"] == pytest.approx(UNIT, rel=0.02)
    assert figures["residue_peak"] == pytest.approx(np.max(np.abs(truth_residues[3:7])), abs=0.03)


def test_dither_lines_ignored_give_a_wrong_count(tmp_path):
    # The same run with the dither lines held low reads each slot's level
    # change as DAC step, so one count comes out far from 140 mV.
    path, time, columns, _, _ = dither_file(tmp_path, 2.08)
    for name in codes.CONTROL_LINES[1:]:
        columns["xdut." + name] = np.zeros_like(time)
    waveforms.write(path, time, columns)
    figures, _ = convert_post.report(path, 250, waveforms.LOGIC)
    assert abs(figures["count_mv"] - 140) > 10


def test_inverted_leg_polarity_shows_in_the_unit(tmp_path):
    path, time, columns, _, _ = dither_file(tmp_path, 2.08)
    for name in ("dith_a0", "dith_a1", "dith_a2"):
        columns["xdut." + name] = waveforms.LOGIC - columns["xdut." + name]
    waveforms.write(path, time, columns)
    figures, _ = convert_post.report(path, 250, waveforms.LOGIC)
    assert figures["dither_unit_a"] == pytest.approx(-UNIT, rel=0.05)
    assert figures["dither_unit_b"] == pytest.approx(UNIT, rel=0.05)


def test_strobe_swing_holds_the_level(tmp_path):
    # The D0 strobe sees the residue plus the frame's input, half of it on
    # each side, and the dithered strobes add the injected level.
    path, _, _, _, residues = dither_file(tmp_path, 2.08, unit=1e-3)
    small, _ = convert_post.report(path, 250, waveforms.LOGIC)
    first_strobe = np.max(np.abs(np.concatenate([[0.0], residues[:-1]]) + 2.08)) * 140 / 2
    assert small["strobe_swing_mv"] == pytest.approx(first_strobe, rel=0.03)

    path, _, _, _, _ = dither_file(tmp_path, 2.08, unit=0.5)
    large, _ = convert_post.report(path, 250, waveforms.LOGIC)
    assert large["strobe_swing_mv"] > small["strobe_swing_mv"] + 0.5 * 140 / 2


def test_missing_dither_line_fails(tmp_path):
    path, time, columns, _, _ = dither_file(tmp_path, 2.08)
    del columns["xdut.dith_on_b"]
    waveforms.write(path, time, columns)
    with pytest.raises(codes.WaveformError, match="no column"):
        convert_post.report(path, 250, waveforms.LOGIC)


def test_settle_error_leaves_out_the_kickback(tmp_path):
    # A settled loop with a 0.03-count kick from 1 ns before each strobe's
    # midpoint, gone 50 ns later
    grid, signals, _, _ = waveforms.loop_signals(2.08, 10, tau=1e-9)
    strobes = codes.crossings(grid, signals["xdut.xcore.xcmp.strobe"], waveforms.LOGIC / 2)
    time = np.union1d(grid, np.concatenate([strobes - 1e-9, strobes - 0.9e-9, strobes + 50e-9]))
    columns = {name: np.interp(time, grid, values) for name, values in signals.items()}
    kicked = np.zeros_like(time)
    for instant in strobes:
        kicked[(time >= instant - 0.9e-9) & (time < instant + 50e-9)] = 1
    for side, sign in (("intp", 1), ("intn", -1)):
        columns["xdut.xcore." + side] = columns["xdut.xcore." + side] + sign * kicked * 0.03 * 0.14 / 2
    path = tmp_path / "convert.txt"
    waveforms.write(path, time, columns)
    figures, _ = convert_post.report(path, 250, waveforms.LOGIC)
    assert figures["settle_error"] < 0.003


def test_settle_error_reads_the_discarded_frames_too(tmp_path):
    # A step of 0.05 count between the second frame's first strobe and its
    # settled reading, two frames before the first valid code
    time, columns, _, _ = waveforms.loop_signals(2.08, 10, tau=1e-9)
    strobes = codes.crossings(time, columns["xdut.xcore.xcmp.strobe"], waveforms.LOGIC / 2)
    early = strobes[4]
    moved = (time > early + 20e-9) & (time < early + 300e-9)
    for side, sign in (("intp", 1), ("intn", -1)):
        columns["xdut.xcore." + side] = columns["xdut.xcore." + side] + sign * moved * 0.05 * 0.14 / 2
    path = tmp_path / "convert.txt"
    waveforms.write(path, time, columns)
    figures, _ = convert_post.report(path, 250, waveforms.LOGIC)
    assert figures["settle_error"] == pytest.approx(0.05, rel=0.05)
