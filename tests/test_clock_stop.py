# ---------------------------------------------------------------------------
# test_clock_stop.py  Stopped-clock readers
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import clock_stop_post  # noqa: E402
import codes  # noqa: E402
import waveforms  # noqa: E402

PERIOD = waveforms.PERIOD
COUNT_VOLTS = 0.14
STOP = 52.5
RESTART = 66.0
VALID_RETURN = RESTART + 36


def stopped_run(tmp_path, excursions=(7.0, -3.0), valid_drop_in_hold=False, restart=True,
                second_hold=False, valid_from=3):
    """A loop run whose CLK is held low from clock 52.5 to 66.

    The integrator swings through the excursions (counts) during the hold, VALID
    falls 2 clocks after the restart and rises again 36 clocks after it.
    """
    time, columns, truth_codes, _ = waveforms.loop_signals(1.61, 12, valid_from=valid_from,
                                                           count_volts=COUNT_VOLTS)
    difference = columns["xdut.xcore.intp"] - columns["xdut.xcore.intn"]
    cut = (STOP + 0.25) * PERIOD
    gap = (RESTART - STOP - 0.5) * PERIOD
    before = time < cut
    gap_time = np.arange(cut, cut + gap, PERIOD / 64)

    held = {name: np.full(len(gap_time), values[before][-1]) for name, values in columns.items()}
    held["clk"] = np.zeros(len(gap_time))
    shares = np.linspace(0, 1, len(excursions) + 2)
    start_level = difference[before][-1]
    levels = [start_level, *(COUNT_VOLTS * np.array(excursions)), start_level]
    held_difference = np.interp(gap_time, cut + shares * gap, levels)
    held["xdut.xcore.intp"] = held_difference / 2
    held["xdut.xcore.intn"] = -held_difference / 2
    if valid_drop_in_hold:
        held["valid"] = np.where(gap_time > cut + gap / 2, 0.0, held["valid"])

    if restart:
        new_time = np.concatenate([time[before], gap_time, time[~before] + gap])
        new_columns = {name: np.concatenate([values[before], held[name], values[~before]])
                       for name, values in columns.items()}
        clock_position = new_time / PERIOD
        new_columns["valid"] = np.where((clock_position >= RESTART + 2) & (clock_position < VALID_RETURN),
                                        0.0, new_columns["valid"])
    else:
        new_time = np.concatenate([time[before], gap_time])
        new_columns = {name: np.concatenate([values[before], held[name]]) for name, values in columns.items()}

    if second_hold:
        clock_position = new_time / PERIOD
        new_columns["clk"] = np.where((clock_position > 110.5) & (clock_position < 115), 0.0, new_columns["clk"])

    path = tmp_path / "clock_stop.txt"
    waveforms.write(path, new_time, new_columns)
    return path, truth_codes


def test_known_stopped_clock(tmp_path):
    path, truth_codes = stopped_run(tmp_path)
    figures, groups = clock_stop_post.report(path, waveforms.LOGIC)
    assert figures["hold_us"] == pytest.approx(13.5 * PERIOD * 1e6, abs=0.02)
    assert figures["count_mv"] == pytest.approx(140, rel=0.02)
    assert figures["hold_peak_counts"] == pytest.approx(7.0, rel=0.03)
    assert figures["hold_peak_v"] == pytest.approx(7.0 * COUNT_VOLTS, rel=0.01)
    assert figures["valid_held"] == 1
    assert figures["valid_fall_clocks"] == pytest.approx(2, abs=0.05)
    assert figures["valid_rise_clocks"] == pytest.approx(36, abs=0.05)
    assert figures["valid_rise_us"] == pytest.approx(36 * PERIOD * 1e6, abs=0.05)

    # Strobes after the restart at 67 with VALID still high, 75 to 99 with VALID
    # low, then 107 to 123
    assert figures["codes_before_drop"] == 1
    assert figures["invalid_codes"] == 4
    assert figures["valid_codes_after"] == 3
    assert list(groups["before the drop"]) == list(truth_codes[-8:-7])
    assert list(groups["VALID low"]) == list(truth_codes[-7:-3])
    assert list(groups["VALID high again"]) == list(truth_codes[-3:])


@pytest.mark.parametrize("excursions, peak", [((7.0, -3.0), 7.0), ((-3.0, 7.0), 7.0),
                                              ((-7.0, 3.0), -7.0), ((3.0, -7.0), -7.0)])
def test_hold_peak_keeps_its_sign(tmp_path, excursions, peak):
    path, _ = stopped_run(tmp_path, excursions=excursions)
    figures, _ = clock_stop_post.report(path, waveforms.LOGIC)
    assert figures["hold_peak_counts"] == pytest.approx(peak, rel=0.03)


def test_signed_peak_either_order():
    assert clock_stop_post.signed_peak(np.array([0.2, -0.9, 0.5])) == -0.9
    assert clock_stop_post.signed_peak(np.array([0.5, 0.9, -0.2])) == 0.9


def test_valid_falling_in_the_hold(tmp_path):
    path, _ = stopped_run(tmp_path, valid_drop_in_hold=True)
    figures, _ = clock_stop_post.report(path, waveforms.LOGIC)
    assert figures["valid_held"] == 0
    assert figures["valid_fall_clocks"] < 0


def test_clock_that_never_restarts(tmp_path):
    path, _ = stopped_run(tmp_path, restart=False)
    with pytest.raises(codes.WaveformError, match="does not restart"):
        clock_stop_post.report(path, waveforms.LOGIC)


def test_run_without_a_hold(tmp_path):
    time, columns, _, _ = waveforms.loop_signals(2.08, 12)
    path = tmp_path / "clock_stop.txt"
    waveforms.write(path, time, columns)
    with pytest.raises(codes.WaveformError, match="0 CLK holds"):
        clock_stop_post.report(path, waveforms.LOGIC)


def test_two_holds(tmp_path):
    path, _ = stopped_run(tmp_path, second_hold=True)
    with pytest.raises(codes.WaveformError, match="2 CLK holds"):
        clock_stop_post.report(path, waveforms.LOGIC)


def test_valid_low_when_the_clock_stops(tmp_path):
    path, _ = stopped_run(tmp_path, valid_from=6)
    with pytest.raises(codes.WaveformError, match="VALID is low"):
        clock_stop_post.report(path, waveforms.LOGIC)


def test_missing_integrator_column(tmp_path):
    path, _ = stopped_run(tmp_path)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(xdut.xcore.intp)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(codes.WaveformError, match="no column"):
        clock_stop_post.report(path, waveforms.LOGIC)


def test_garbled_file():
    with pytest.raises(codes.WaveformError):
        clock_stop_post.report(os.path.join(HERE, "cases", "garbled_wrdata.txt"), waveforms.LOGIC)


def test_post_fails_without_data(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDD="1.2")
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "clock_stop_post.py")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
