# ---------------------------------------------------------------------------
# test_characterise.py  Model characterisation and agreement measures
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import agreement, characterise, converter, dither  # noqa: E402
from model.parameters import Parameters  # noqa: E402

PERIOD = characterise.CLOCK_PERIOD
T0 = characterise.FRAMES_T0
HIGH = 1.2


# ---------------------------------------------------------------------------
# Synthetic frames bench
# ---------------------------------------------------------------------------

def frames_waveform(phase1=0.28, remove=0.138, add=0.139, settle=0.0, sign=1, late=0.3):
    """Integrator difference and comparator strobe of the frames bench."""
    frame = 8 * PERIOD
    time = np.arange(0, T0 + 2 * frame + 4.45 * PERIOD, 1e-9)
    difference = np.zeros_like(time)
    strobe = np.zeros_like(time)
    value = 0.0
    events = []
    for index in (1, 2):
        start = T0 + index * frame
        if index == 2:
            value += sign * phase1
            events.append((start + 4 * PERIOD - 1e-9, value))
            break
        value += sign * phase1
        events.append((start + 4 * PERIOD - 1e-9, value))
        for clock, size in zip((4.5, 5.5, 6.5, 7.5), (-remove, add, -remove, -remove)):
            value += sign * size
            events.append((start + (clock + 0.5) * PERIOD, value))
    for instant, level in events:
        difference[time >= instant] = level
    # A share of each DAC step still to come at the strobe
    if settle:
        for instant, _ in events[1:]:
            window = (time >= instant) & (time < instant + late * PERIOD + 5e-9)
            difference[window] -= settle * sign * 0.138
    for index, clocks in ((0, range(4, 8)), (1, range(4, 8)), (2, [4])):
        for clock in clocks:
            edge = T0 + index * frame + clock * PERIOD
            strobe[(time >= edge + late * PERIOD) & (time < edge + 0.45 * PERIOD)] = HIGH
    return time, difference, strobe


def test_frame_steps_known_answer():
    time, difference, strobe = frames_waveform()
    steps = characterise.frame_steps(time, difference, strobe, HIGH)
    assert steps["phase1"] == pytest.approx([0.28, 0.28], abs=1e-6)
    assert np.all(steps["remove"] == pytest.approx(-0.138, abs=1e-6))
    assert np.all(steps["add"] == pytest.approx(0.139, abs=1e-6))


def test_frame_steps_negative_capacitance_mirrors():
    time, difference, strobe = frames_waveform(sign=-1)
    steps = characterise.frame_steps(time, difference, strobe, HIGH)
    assert steps["phase1"] == pytest.approx([-0.28, -0.28], abs=1e-6)
    assert np.all(steps["remove"] > 0)
    assert np.all(steps["add"] < 0)


def test_frame_steps_reads_settling_at_the_strobe():
    time, difference, strobe = frames_waveform(settle=0.01)
    steps = characterise.frame_steps(time, difference, strobe, HIGH)
    assert np.mean(np.abs(steps["settle"])) == pytest.approx(0.01, rel=0.05)


def test_frame_steps_missing_strobe_fails():
    time, difference, strobe = frames_waveform()
    strobe[time > T0 + 20 * PERIOD] = 0
    with pytest.raises(characterise.CharacterisationError):
        characterise.frame_steps(time, difference, strobe, HIGH)


def test_frame_steps_pulses_the_wrong_way_fail():
    time, difference, strobe = frames_waveform(add=-0.139)
    with pytest.raises(characterise.CharacterisationError):
        characterise.frame_steps(time, difference, strobe, HIGH)


# ---------------------------------------------------------------------------
# Printed values, decks and cell sizes
# ---------------------------------------------------------------------------

def test_printed_reads_each_name_once():
    log = "loss_per_frame      =  5.52e-05\nen_80k = 1.8e+01\nother text = x\n"
    values = characterise.printed(log, ["loss_per_frame", "en_80k"])
    assert values == {"loss_per_frame": 5.52e-05, "en_80k": 18.0}


def test_printed_missing_or_repeated_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.printed("a = 1\n", ["b"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.printed("a = 1\na = 2\n", ["a"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.printed("a = nan\n", ["a"])


def test_compose_puts_corner_after_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.param fdcap = 250\n.end\n")
    text = characterise.compose(str(deck), "/h.spice", "/n.spice", {"fdcap": -250})
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include /h.spice", ".include /n.spice"]
    assert ".param fdcap = -250" in lines


def test_compose_unknown_parameter_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.end\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.compose(str(deck), "/h", "/n", {"fdcap": 1})
    with pytest.raises(characterise.CharacterisationError):
        characterise.compose(str(tmp_path / "missing.sp"), "/h", "/n")


# ---------------------------------------------------------------------------
# Dither legs
# ---------------------------------------------------------------------------

DITHER_LOG = """\
dither_a0_v = -2.10e-02
dither_a1_v = -4.40e-02
dither_a2_v = -8.90e-02
dither_b0_v = -2.30e-02
dither_b1_v = 4.50e-02
dither_b2_v = -9.10e-02
count_v = -1.25e-01
"""


def test_dither_legs_scale_to_the_loop_count_and_keep_their_sign():
    legs = characterise.dither_legs(DITHER_LOG, 0.140)
    assert list(legs) == ["dither_a0", "dither_a1", "dither_a2", "dither_b0", "dither_b1", "dither_b2"]
    assert legs["dither_a0"] == pytest.approx(-0.021 / 0.125 * 0.140, rel=1e-12)
    assert legs["dither_a2"] == pytest.approx(-0.089 / 0.125 * 0.140, rel=1e-12)
    assert legs["dither_b1"] == pytest.approx(0.045 / 0.125 * 0.140, rel=1e-12)
    positive_count = characterise.dither_legs(DITHER_LOG.replace("-1.25e-01", "1.25e-01"), 0.140)
    assert positive_count == legs


@pytest.mark.parametrize("change", [("dither_b2_v = -9.10e-02\n", ""), ("count_v = -1.25e-01\n", ""),
                                    ("count_v = -1.25e-01", "count_v = 0"),
                                    ("dither_a1_v = -4.40e-02", "dither_a1_v = nan"),
                                    ("dither_a0_v = -2.10e-02", "dither_a0_v = -2.10e-02\ndither_a0_v = -2.1e-02")])
def test_dither_legs_missing_or_garbled_fail(change):
    with pytest.raises(characterise.CharacterisationError):
        characterise.dither_legs(DITHER_LOG.replace(*change), 0.140)


def test_missing_dither_deck_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError):
        characterise.compose(str(tmp_path / "dac_dither.sp"), "/h", "/n")


NETLIST = """\
.subckt preamp vdda vss inp inn exc rst swap chop pd ib vcm vcmi outp outn
X16 inp von cap_cmim l=20u w=21u
X2 tb1 bp1 cap_cmim l=25.8u w=25.8u
.ends
.subckt integrator vdda vss inp inn ph1 chop irst pd ib vcm sump sumn outp outn
XR5 outp sense vss rppd w=0.5e-6 l=7784.35e-6 m=1 b=0
XR1 resp sump vss rppd w=0.5e-6 l=1829.11e-6 m=1 b=0
XC1 sump outn cap_cmim w=61.05e-6 l=61.05e-6 m=1
.ends
"""


def test_cell_sizes_found_by_nodes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    sizes = characterise.cell_sizes(str(path))
    assert sizes == {"r_w": "0.5e-6", "r_l": "1829.11e-6", "ci_w": "61.05e-6", "ci_l": "61.05e-6",
                     "cf_w": "21u", "cf_l": "20u"}


def test_cell_sizes_missing_device_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("XC1 sump outn", "XC1 sump outp"))
    with pytest.raises(characterise.CharacterisationError):
        characterise.cell_sizes(str(path))


# ---------------------------------------------------------------------------
# Codes after the integrator reset
# ---------------------------------------------------------------------------

def write_codes(path, codes, reset_frames=1, second_reset=False):
    """A wrdata file with a STROBE and CODE per frame and irst falling after reset_frames."""
    frame = 8 * PERIOD
    frames = len(codes) + reset_frames
    time = np.arange(0, (frames + 2) * frame, 5e-9)
    columns = {name: np.zeros_like(time) for name in agreement.COLUMNS}
    columns["clk"] = HIGH * ((time % PERIOD) < PERIOD / 2)
    release = frame * (1 + reset_frames)
    columns["xdut.irst"] = HIGH * (time < release)
    if second_reset:
        columns["xdut.irst"][(time > release + 3 * frame) & (time < release + 4 * frame)] = HIGH
    stream = [0] * reset_frames + list(codes)
    for index, code in enumerate(stream):
        edge = frame * (2 + index)
        window = (time >= edge) & (time < edge + PERIOD)
        columns["strobe"][window] = HIGH
        bits = code & 0xF
        for position, name in enumerate(("code3", "code2", "code1", "code0")):
            level = HIGH * ((bits >> (3 - position)) & 1)
            columns[name][time >= edge] = level
    names = ["time", *agreement.COLUMNS]
    data = np.column_stack([time] + [columns[name] for name in agreement.COLUMNS])
    np.savetxt(path, data, header=" ".join(names), comments="")


def test_circuit_codes_start_after_the_reset(tmp_path):
    codes = [2, -2, 4, 0, 2, 2]
    path = tmp_path / "agreement.txt"
    write_codes(path, codes)
    assert list(agreement.circuit_codes(str(path), HIGH, count=6)) == codes


def test_circuit_codes_too_few_fail(tmp_path):
    path = tmp_path / "agreement.txt"
    write_codes(path, [2, 2, 2])
    with pytest.raises(characterise.CharacterisationError):
        agreement.circuit_codes(str(path), HIGH, count=4)


def test_circuit_codes_second_reset_fails(tmp_path):
    path = tmp_path / "agreement.txt"
    write_codes(path, [2, 2, 2, 2, 2], second_reset=True)
    with pytest.raises(characterise.CharacterisationError):
        agreement.circuit_codes(str(path), HIGH, count=4)


def test_circuit_codes_garbled_file_fails(tmp_path):
    path = tmp_path / "agreement.txt"
    path.write_text("time v(clk)\n1 2\nnot numbers\n")
    with pytest.raises(characterise.codes.WaveformError):
        agreement.circuit_codes(str(path), HIGH)


def test_model_codes_run_the_dither_from_the_seed():
    # 24 noiseless codes near +200 fF, where a sequence one frame late
    # changes the codes.
    params = Parameters.nominal()
    codes = agreement.model_codes(params, 197.0)
    expected, _ = converter.simulate(params, 197e-15, 24, noise=False, residue=0.0, dither=dither.SEED)
    late, _ = converter.simulate(params, 197e-15, 24, noise=False, residue=0.0,
                                 dither=dither.advance(dither.SEED, 1))
    assert list(codes) == list(expected)
    assert list(codes) != list(late)


# ---------------------------------------------------------------------------
# Whole-circuit decks
# ---------------------------------------------------------------------------

def whole_circuit_files(tmp_path, top_text):
    view = tmp_path / "Build" / "Sequencer.vvp"
    view.parent.mkdir()
    view.write_text("vvp\n")
    top = tmp_path / "arete_ramp.spice"
    top.write_text(top_text)
    deck = tmp_path / "bench.sp"
    deck.write_text("Bench title\n.include spice/arete_ramp.spice\n.param release = 4u\n.end\n")
    folder = tmp_path / "Run"
    folder.mkdir()
    return view, top, deck, folder


def test_whole_circuit_deck_links_the_sequencer_view(tmp_path, monkeypatch):
    view, top, deck, folder = whole_circuit_files(
        tmp_path, '.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]\n')
    monkeypatch.setattr(characterise, "SEQUENCER_VIEW", str(view))
    monkeypatch.setattr(characterise, "TOP", str(top))
    text = characterise.whole_circuit_deck(str(deck), "header.spice", "cells.spice", str(folder), {"release": "1u"})

    assert f".include {folder / 'arete_ramp.spice'}" in text
    assert ".param release = 1u" in text
    written = (folder / "arete_ramp.spice").read_text()
    assert 'sim_args=["./sequencer.vvp"]' in written
    assert "$ROOT" not in written
    assert os.path.realpath(folder / "sequencer.vvp") == os.path.realpath(view)

    # A second run in the same folder replaces the link
    characterise.whole_circuit_deck(str(deck), "header.spice", "cells.spice", str(folder))
    assert os.path.realpath(folder / "sequencer.vvp") == os.path.realpath(view)


@pytest.mark.parametrize("top_text, message", [
    ('.model seq d_cosim sim_args=["/elsewhere/sequencer.vvp"]\n', "not named once"),
    ('.model a d_cosim sim_args=["$ROOT/build/sequencer/sequencer.vvp"]\n'
     '.model b d_cosim sim_args=["$ROOT/build/sequencer/sequencer.vvp"]\n', "not named once"),
])
def test_whole_circuit_deck_needs_one_view(tmp_path, monkeypatch, top_text, message):
    view, top, deck, folder = whole_circuit_files(tmp_path, top_text)
    monkeypatch.setattr(characterise, "SEQUENCER_VIEW", str(view))
    monkeypatch.setattr(characterise, "TOP", str(top))
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.whole_circuit_deck(str(deck), "header.spice", "cells.spice", str(folder))


def test_whole_circuit_deck_needs_the_built_view(tmp_path, monkeypatch):
    view, top, deck, folder = whole_circuit_files(
        tmp_path, '.model seq d_cosim sim_args=["$ROOT/build/sequencer/sequencer.vvp"]\n')
    monkeypatch.setattr(characterise, "SEQUENCER_VIEW", str(tmp_path / "absent.vvp"))
    monkeypatch.setattr(characterise, "TOP", str(top))
    with pytest.raises(characterise.CharacterisationError, match="missing"):
        characterise.whole_circuit_deck(str(deck), "header.spice", "cells.spice", str(folder))
