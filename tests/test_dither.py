# ---------------------------------------------------------------------------
# test_dither.py  LFSR and threshold dither levels
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import dither  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "dither_levels.txt")
FIRST_LEVELS = [7, 5, -3, -7, 7, -1, -3, -7, -1, -3, -5, 1, 5, -5, -7, 5,
                -1, 1, 3, -1, 3, -3, -3, -5, 7, -5, -5, 3, 7, 1, 1, 5]
COMMAND = [sys.executable, "-m", "model.dither", "--levels", "32"]


class CaseError(ValueError):
    pass


def read_levels(text, where="levels"):
    """Levels of a listing whose first line is a comment naming the command that made it."""
    lines = text.splitlines()
    if not lines or not re.match(r"^\s*(#|//)", lines[0]):
        raise CaseError(f"{where}: the first line is not a comment")
    if "python3 -m model.dither --levels 32" not in lines[0]:
        raise CaseError(f"{where}: the first line does not name the command that made it")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if re.match(r"^\s*(#|//)", line):
            continue
        for word in line.split():
            if not re.fullmatch(r"[+-]?\d+", word):
                raise CaseError(f"{where}:{number}: {word!r} is not a level")
            value = int(word)
            if value not in range(-7, 8, 2):
                raise CaseError(f"{where}:{number}: {value} is not one of -7, -5, ..., 7")
            values.append(value)
    if not values:
        raise CaseError(f"{where}: no levels")
    return values


# ---------------------------------------------------------------------------
# LFSR step and level
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("state, expected", [(0xACE1, 0x5670), (0x0001, 0x8000), (0x0002, 0x0001),
                                             (0x0004, 0x8002), (0x0008, 0x8004), (0x0010, 0x0008),
                                             (0x0020, 0x8010), (0x8000, 0x4000), (0x0009, 0x0004)])
def test_step_taps_bits_0_2_3_and_5(state, expected):
    assert dither.step(state) == expected


@pytest.mark.parametrize("state, expected", [(0x0002, -7), (0x0001, -5), (0x0020, -3),
                                             (0x0400, 1), (0x0421, 7), (0x0420, 5), (0x0021, -1),
                                             (0x0401, 3), (0xFBDE, -7)])
def test_level_weights_bits_0_5_and_10(state, expected):
    assert dither.level(state) == expected


def test_first_frame_from_the_seed():
    levels, following = dither.frame_levels(dither.SEED)
    assert levels == (7, 5, -3)
    state = dither.SEED
    for _ in range(4):
        state = dither.step(state)
    assert following == state


def test_first_levels_known_answer():
    rows = dither.levels(dither.SEED, 11)
    assert [value for row in rows for value in row][:32] == FIRST_LEVELS


def test_cycle_is_maximal():
    states, positions = dither.cycle()
    assert len(states) == 65535 and states[0] == dither.SEED
    assert len(np.unique(states)) == 65535 and 0 not in states
    assert positions[dither.SEED] == 0 and positions[dither.step(dither.SEED)] == 1


def test_advance_by_frames():
    assert dither.advance(dither.SEED, 0) == dither.SEED
    assert dither.advance(dither.SEED, 1) == dither.frame_levels(dither.SEED)[1]
    assert dither.advance(dither.SEED, 3) == dither.advance(dither.advance(dither.SEED, 1), 2)
    # Four steps a frame and a period of 65535 steps bring it back after 65535 frames only
    assert dither.advance(dither.SEED, 65535) == dither.SEED
    assert dither.advance(dither.SEED, 16384) != dither.SEED
    moved = dither.advance(np.array([dither.SEED, 0x0001]), 2)
    assert list(moved) == [dither.advance(dither.SEED, 2), dither.advance(0x0001, 2)]


def test_spaced_states_are_distinct_and_start_at_the_seed():
    states = dither.spaced_states(128)
    assert states[0] == dither.SEED
    assert len(np.unique(states)) == 128
    gaps = np.diff(dither.positions(states))
    assert np.all((gaps == 511) | (gaps == 512))


@pytest.mark.parametrize("state", [0, 65536, -1, 1.5, True, "0xACE1"])
def test_bad_state_fails(state):
    with pytest.raises(dither.DitherError):
        dither.levels(state, 1)


@pytest.mark.parametrize("states", [np.array([0, 1]), np.array([1, 70000]), np.array([1.0, 2.0])])
def test_bad_states_fail(states):
    with pytest.raises(dither.DitherError):
        dither.advance(states, 1)


def test_sign_table_matches_the_levels():
    table = dither.sign_table()
    states = dither.cycle()[0]
    for index in (0, 1, 2, 12345, 65534):
        signs = table[index]
        assert signs @ np.array([1, 2, 4]) == dither.level(int(states[index]))


# ---------------------------------------------------------------------------
# Command and the sequencer's test case
# ---------------------------------------------------------------------------

def command_output():
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True, check=True)
    return result.stdout


def test_command_prints_the_first_levels():
    assert read_levels(command_output(), "command") == FIRST_LEVELS


def test_command_matches_the_case_file():
    # The file is written by the sequencer's side, so a missing file fails here.
    with open(CASE) as handle:
        text = handle.read()
    assert read_levels(text, CASE) == read_levels(command_output(), "command")


@pytest.mark.parametrize("text", ["", "7 5 -3\n", "# made by hand\n7 5 -3\n",
                                  "# python3 -m model.dither --levels 32\n",
                                  "# python3 -m model.dither --levels 32\n7 5 x\n",
                                  "# python3 -m model.dither --levels 32\n7 5 4\n",
                                  "# python3 -m model.dither --levels 32\n7 5 9\n"])
def test_garbled_listing_fails(text):
    with pytest.raises(CaseError):
        read_levels(text)


def test_command_needs_a_count():
    with pytest.raises(SystemExit) as stop:
        dither.main(["--levels", "0"])
    assert stop.value.code != 0
