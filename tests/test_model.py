# ---------------------------------------------------------------------------
# test_model.py  Converter model, decimator and resolution
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import converter, decimate, dither, resolution  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402

# Hand values below use the first cut's integrator (5.6 pF, 0.14 V a count),
# whose gain in counts per farad the 8.4 pF design keeps within 0.4 %.
DESIGN = Parameters.nominal()
NOMINAL = DESIGN.with_values(
    "hand reference", step_per_farad=1.13e12, dac_step=0.140, c_int=5.6e-12,
    dither_a0=-0.140 / 6, dither_a1=-0.280 / 6, dither_a2=-0.560 / 6,
    dither_b0=-0.140 / 6, dither_b1=-0.280 / 6, dither_b2=-0.560 / 6)
GAIN = 1.13e12 / 0.140
TRIANGLE_RMS = 0.020412
LEVELS = {-4, -2, 0, 2, 4}


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_nominal_listing_names_every_value_and_source():
    lines = DESIGN.lines()
    assert len(lines) == len(Parameters.names()) == 27
    assert lines[0] == "t_clk = 7.8125e-07 s  (design value)"
    assert "step_per_farad = 7.533e+11 V/F  (design value)" in lines
    assert "c_int = 8.4e-12 F  (design value)" in lines
    assert all(line.endswith("(design value)") for line in lines)


def test_changed_value_carries_its_source():
    changed = NOMINAL.with_values("integrator_step tt", loss_per_frame=14e-6)
    assert changed.loss_per_frame == 14e-6
    assert "loss_per_frame = 1.4e-05  (integrator_step tt)" in changed.lines()
    assert NOMINAL.loss_per_frame == 50e-6


@pytest.mark.parametrize("change", [{"c_f": -1e-12}, {"dac_step": 0.0}, {"r_int": float("nan")},
                                    {"loss_per_frame": 1.5}, {"temperature": -1.0},
                                    {"r_int": "940k"}, {"c_f": True}])
def test_bad_parameter_fails(change):
    with pytest.raises(ParameterError):
        NOMINAL.with_values("test", **change)


def test_unknown_parameter_fails():
    with pytest.raises(ParameterError):
        NOMINAL.with_values("test", c_int_typo=1e-12)


def test_nominal_dither_legs_pulse_like_a_positive_decision():
    # A leg with its sign bit at 1 takes charge off the held voltage, as the
    # main pulse of a +1 decision does, in steps of 1, 2 and 4 sixths of a count.
    for set_name in ("a", "b"):
        legs = DESIGN.dither_legs(set_name)
        assert legs == pytest.approx([-0.093 / 6, -0.186 / 6, -0.372 / 6], rel=1e-12)
    assert DESIGN.dither_noise_white == pytest.approx(7 / 6 * DESIGN.dac_noise_white, rel=1e-12)
    with pytest.raises(ParameterError):
        NOMINAL.dither_legs("c")
    with pytest.raises(ParameterError):
        NOMINAL.with_values("test", dither_noise_white=-1e-25)


def test_gain_in_counts_per_farad():
    assert NOMINAL.gain == pytest.approx(GAIN, rel=1e-12)
    assert NOMINAL.gain * 1e-12 == pytest.approx(8.07, abs=0.01)


# ---------------------------------------------------------------------------
# Noise referred to dC
# ---------------------------------------------------------------------------

def test_reset_ktc_hand_value():
    # sqrt(2 x 1.380649e-23 x 300.15 x 4.7e-12) / 1.2 = 164.47 aF
    assert converter.reset_noise(NOMINAL) == pytest.approx(164.47e-18, rel=1e-3)


def test_preamp_thermal_hand_value():
    # 23 nV x 5.3 pF / (1.2 V x sqrt(2 x 3.125 us)) = 40.63 aF
    assert converter.preamp_thermal_noise(NOMINAL) == pytest.approx(40.63e-18, rel=1e-3)


def test_resistor_hand_value():
    # sqrt(4 k T x 6.25 us / (940 kohm x (5.6 pF)^2)) = 59.28 uV, over 1.13e12 V/F
    assert converter.resistor_noise(NOMINAL) == pytest.approx(52.46e-18, rel=1e-3)


def test_dac_pulse_hand_value():
    # sqrt(2e-25 x 390.625 ns / 2) / (1 uA x 390.625 ns) = 5.06e-4
    assert converter.dac_pulse_noise(NOMINAL) == pytest.approx(5.0596e-4, rel=1e-3)


def test_dither_set_noise_hand_value():
    # 0.14 V x sqrt(2.333e-25 x 390.625 ns / 2) / (1 uA x 390.625 ns) = 76.5 uV
    assert converter.dither_set_noise(NOMINAL) == pytest.approx(76.51e-6, rel=1e-3)


def test_flicker_variance_follows_its_spectrum():
    params = NOMINAL.with_values("test", dac_noise_flicker=1e-22)
    frames = 3200
    drift = converter.dac_flicker(params, np.random.default_rng(1), 2000, frames)
    harmonic = sum(1 / k for k in range(1, frames // 2)) + 1 / frames
    expected = 1e-22 * harmonic / params.dac_current ** 2
    assert np.var(drift) == pytest.approx(expected, rel=0.05)


def window_variance(params, frames, record, windows):
    """Expected variance of record means about the mean of each window, per window length.

    A bin k of the N-point draw holds S(f_k) fs / N / I^2. A record of L
    frames passes |sin(pi k L / N) / (L sin(pi k / N))|^2 of it into the record
    mean, and the spread about the mean of n records keeps 1 - |D_n|^2, where
    D_n is the mean of the n phases exp(2 pi i k L r / N).
    """
    rate = 1 / params.frame_period
    bins = np.arange(1, frames // 2 + 1)
    power = params.dac_noise_flicker / (bins * rate / frames) * rate / frames / params.dac_current ** 2
    power[-1] /= 2
    record_gain = (np.sin(np.pi * bins * record / frames) / (record * np.sin(np.pi * bins / frames))) ** 2
    turn = np.pi * bins * record / frames
    expected = []
    for count in windows:
        with np.errstate(invalid="ignore", divide="ignore"):
            window_gain = (np.sin(count * turn) / (count * np.sin(turn))) ** 2
        window_gain = np.where(np.isclose(np.sin(turn), 0), 1.0, window_gain)
        expected.append(np.sum(power * record_gain * (1 - window_gain)))
    return np.array(expected)


def test_record_means_of_a_continuous_stream_spread_as_one_over_f():
    # Drift drawn afresh per record has record means of zero, so the spread
    # would vanish here.
    params = NOMINAL.with_values("test", dac_noise_flicker=1e-22)
    record, count = 3200, 64
    drift = converter.dac_flicker(params, np.random.default_rng(7), 64, record * count)
    means = drift.reshape(64, count, record).mean(axis=2, dtype=float)
    windows = (2, 8, 32)
    expected = window_variance(params, record * count, record, windows)
    assert expected[2] > 3 * expected[0]
    for window, value in zip(windows, expected):
        groups = means.reshape(64, -1, window)
        spread = np.mean((groups - groups.mean(axis=2, keepdims=True)) ** 2)
        assert spread == pytest.approx(value, rel=0.2)


def test_flicker_runs_on_across_a_record_boundary():
    params = NOMINAL.with_values("test", dac_noise_flicker=1e-22)
    stream = converter.FlickerStream(params, np.random.default_rng(2), 400, 6400)
    first, second = stream.take(400, 3200), stream.take(400, 3200)
    across = np.corrcoef(first[:, -1], second[:, 0])[0, 1]
    within = np.corrcoef(first[:, -2], first[:, -1])[0, 1]
    assert within > 0.5 and across == pytest.approx(within, abs=0.1)
    assert stream.taken == 6400


def quiet_but_flicker(params):
    return params.with_values("test", temperature=0.0, preamp_noise=0.0, comparator_noise=0.0,
                              dac_noise_white=0.0, dither_noise_white=0.0, dac_noise_flicker=1e-17)


def test_record_by_record_run_matches_one_call():
    params = quiet_but_flicker(NOMINAL)
    whole, whole_residues = converter.simulate(params, np.full((3, 1), 180e-15), 6400, seed=4,
                                               dither=dither.spaced_states(3))
    rng = np.random.default_rng(4)
    stream = converter.FlickerStream(params, rng, 3, 6400)
    first, residues = converter.simulate(params, np.full((3, 1), 180e-15), 3200, seed=rng,
                                         dither=dither.spaced_states(3), flicker=stream)
    second, _ = converter.simulate(params, np.full((3, 1), 180e-15), 3200, seed=rng, residue=residues[:, -1],
                                   dither=dither.advance(dither.spaced_states(3), 3200), flicker=stream)
    assert np.array_equal(whole, np.concatenate([first, second], axis=1))
    assert np.std(whole_residues) > 0


def test_warmup_records_share_the_stream():
    # With the flicker as the only noise, warm-up and measured records run
    # record by record must give exactly the outputs of one unbroken run.
    params = quiet_but_flicker(NOMINAL)
    dcaps, streams, warmup, records = [-250e-15, 250e-15], 2, 2, 3
    outputs = resolution.decimated(params, dcaps, records=records, seed=11, warmup=warmup, streams=streams)
    column = np.repeat(dcaps, streams)[:, np.newaxis]
    states = np.tile(resolution.stream_states(streams), len(dcaps))
    codes, _ = converter.simulate(params, column, (warmup + records) * 3200, seed=11, dither=states)
    expected = decimate.to_farads(decimate.decimate(codes)[:, warmup:], params)
    assert np.array_equal(outputs, expected.reshape(len(dcaps), streams, records))
    assert np.ptp(outputs) > 1e-18


@pytest.mark.parametrize("records, frames", [(0, 3200), (4, 0), (4, 2.5), (True, 3200), (4, float("nan"))])
def test_bad_flicker_stream_fails(records, frames):
    with pytest.raises(converter.InputError):
        converter.FlickerStream(NOMINAL, np.random.default_rng(1), records, frames)


def test_flicker_stream_of_the_wrong_shape_fails():
    stream = converter.FlickerStream(NOMINAL, np.random.default_rng(1), 2, 3200)
    with pytest.raises(converter.InputError):
        converter.simulate(NOMINAL, np.zeros((3, 1)), 100, flicker=stream)
    converter.simulate(NOMINAL, np.zeros((2, 1)), 3000, flicker=stream)
    with pytest.raises(converter.InputError):
        converter.simulate(NOMINAL, np.zeros((2, 1)), 201, flicker=stream)
    with pytest.raises(converter.InputError):
        converter.simulate(NOMINAL, 0.0, 100, flicker=np.zeros((1, 100)))


@pytest.mark.parametrize("density", [-1e-22, float("nan"), float("inf")])
def test_bad_flicker_density_fails(density):
    with pytest.raises(ParameterError):
        NOMINAL.with_values("test", dac_noise_flicker=density)


# ---------------------------------------------------------------------------
# Converter
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("dcap", [250e-15, -250e-15])
def test_noiseless_mean_code_is_gain_times_dcap(dcap):
    # Besides quantization, the loss and the comparator kick (kick / dac_step =
    # 1e-4 of the code) move the mean code.
    frames = 16000
    codes, _ = converter.simulate(NOMINAL, dcap, frames, noise=False)
    expected = GAIN * dcap
    assert abs(expected) == pytest.approx(2.018, abs=0.001)
    tolerance = 4 / frames + NOMINAL.loss_per_frame + 1e-4 * abs(expected)
    assert abs(codes.mean() - expected) <= tolerance
    assert np.sign(codes.mean()) == np.sign(dcap)


def test_kick_in_the_sense_of_the_decision_raises_the_gain():
    params = NOMINAL.with_values("test", comparator_kick=0.01 * NOMINAL.dac_step, loss_per_frame=0.0)
    codes, _ = converter.simulate(params, -250e-15, 16000, noise=False)
    assert codes.mean() == pytest.approx(1.01 * GAIN * -250e-15, abs=4 / 16000)


def test_codes_take_five_levels():
    codes, _ = converter.simulate(NOMINAL, np.array([[250e-15], [0.0], [-250e-15], [31e-15]]), 3200, seed=4)
    assert set(np.unique(codes)) <= LEVELS
    assert {-2, 2} <= set(np.unique(codes)) and 4 in codes[0] and -4 in codes[2]


def test_full_scale_input_saturates_at_four():
    codes, _ = converter.simulate(NOMINAL, 600e-15, 200, noise=False)
    assert np.all(codes[1:] == 4)


def test_residue_stays_within_one_count():
    ramp = np.linspace(-250e-15, 250e-15, 6400)
    _, residues = converter.simulate(NOMINAL, ramp, 6400, noise=False)
    assert np.max(np.abs(residues)) <= 1.02 * NOMINAL.dac_step


def test_input_offset_moves_the_mean_code_by_its_steps():
    params = NOMINAL.with_values("test", input_offset=0.5 * NOMINAL.dac_step, loss_per_frame=0.0)
    codes, _ = converter.simulate(params, 100e-15, 16000, noise=False)
    assert codes.mean() == pytest.approx(GAIN * 100e-15 + 0.5, abs=4 / 16000)


def test_records_run_side_by_side_match_single_runs():
    dcaps = np.array([[-180e-15], [3e-15], [77e-15]])
    together, residues = converter.simulate(NOMINAL, dcaps, 500, noise=False)
    for row, dcap in enumerate(dcaps[:, 0]):
        alone, alone_residues = converter.simulate(NOMINAL, dcap, 500, noise=False)
        assert np.array_equal(together[row], alone)
        assert np.array_equal(residues[row], alone_residues)


def test_fixed_seed_repeats():
    first = converter.simulate(NOMINAL, 120e-15, 400, seed=9)
    second = converter.simulate(NOMINAL, 120e-15, 400, seed=9)
    third = converter.simulate(NOMINAL, 120e-15, 400, seed=10)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert not np.array_equal(first[1], third[1])


@pytest.mark.parametrize("dcap, conversions", [(np.zeros(10), 12), (np.zeros((2, 3, 4)), 4),
                                               (float("nan"), 10), (1e-15, 0), (1e-15, 2.5)])
def test_bad_input_fails(dcap, conversions):
    with pytest.raises(converter.InputError):
        converter.simulate(NOMINAL, dcap, conversions)


# ---------------------------------------------------------------------------
# Threshold dither in the loop
# ---------------------------------------------------------------------------

def plain(params):
    """No loss, settling, kick or asymmetry, so that a frame can be traced by hand."""
    return params.with_values("test", loss_per_frame=0.0, settle_fraction=0.0, comparator_kick=0.0,
                              dac_asymmetry=0.0)


def flipped(params):
    names = [f"dither_{set_name}{leg}" for set_name in "ab" for leg in range(3)]
    return params.with_values("test", **{name: -getattr(params, name) for name in names})


def test_dithered_frames_known_answer():
    # Levels 7, 5, -3 then -7, 7, -1 units of 0.14 V / 6, a leg at sign bit 1
    # taking charge off. From 0.13 V the comparator sees 0.13, -0.1733, 0.0133
    # and 0.06 V (decisions + - + +, code 2, residue -0.15 V), then -0.15,
    # 0.0133, -0.1733 and 0.0133 V (- + - +, code 0, residue -0.15 V).
    codes, residues = converter.simulate(plain(NOMINAL), 0.0, 2, noise=False, residue=0.13,
                                         dither=dither.SEED)
    assert list(codes) == [2, 0]
    assert residues == pytest.approx([-0.15, -0.15], abs=1e-12)


def test_dither_of_the_wrong_sign_fails_the_known_answer():
    # The same frame with the legs' sign inverted sees 0.13, 0.1533, -0.0333
    # and -0.08 V, so its code is 0.
    codes, residues = converter.simulate(flipped(plain(NOMINAL)), 0.0, 1, noise=False, residue=0.13,
                                         dither=dither.SEED)
    assert list(codes) == [0]
    assert residues == pytest.approx([0.13], abs=1e-12)


@pytest.mark.parametrize("residue, expected", [(0.01, 2), (-0.01, 0)])
def test_first_decision_is_never_dithered(residue, expected):
    # Legs of 0.5 V force D1 to D3 to -1, +1, +1 from the states 0x0421,
    # 0x0210 and 0x0108, so the code shows D0, which must follow the residue
    # alone even where L1 (sign bit 1) would push it the other way.
    params = plain(NOMINAL).with_values("test", dither_a0=-0.5, dither_a1=0.0, dither_a2=0.0,
                                        dither_b0=-0.5, dither_b1=0.0, dither_b2=0.0)
    codes, _ = converter.simulate(params, 0.0, 1, noise=False, residue=residue, dither=0x0421)
    assert list(codes) == [expected]


def test_slots_of_a_frame_leave_no_dither_charge():
    params = NOMINAL.with_values("test", dither_a0=-0.021, dither_a1=-0.049, dither_a2=-0.090,
                                 dither_b0=-0.025, dither_b1=-0.045, dither_b2=-0.097)
    start = dither.positions(dither.spaced_states(64))
    shifts = converter.dither_shifts(params, start, 1000, 300)
    assert shifts.shape == (300, 4, 64)
    assert np.max(np.abs(shifts.sum(axis=1))) < 1e-15
    assert np.max(np.abs(shifts[:, 0])) == pytest.approx(0.021 + 0.049 + 0.090, rel=1e-12)


def test_slot_shifts_follow_the_level_sequence():
    shifts = converter.dither_shifts(NOMINAL, np.array([0]), 0, 2)[:, :, 0] / (0.140 / 6)
    assert shifts[0] == pytest.approx([-7, -5 + 7, 3 + 5, -3], abs=1e-9)
    assert shifts[1] == pytest.approx([7, -7 - 7, 1 + 7, -1], abs=1e-9)


def test_dithered_residue_keeps_the_charge_balance():
    params = NOMINAL.with_values("test", comparator_kick=0.0, loss_per_frame=0.0)
    dcap = np.linspace(-200e-15, 200e-15, 500)
    codes, residues = converter.simulate(params, dcap, 500, noise=False, residue=0.02, dither=dither.SEED)
    before = np.concatenate([[0.02], residues[:-1]])
    expected = before + params.step_per_farad * dcap - codes * params.dac_step
    assert residues == pytest.approx(expected, abs=1e-12)
    assert np.max(np.abs(residues)) <= (1 + 7 / 6) * params.dac_step * 1.02


def test_dither_set_noise_enters_six_set_slots_a_frame():
    # Set A is on in four slots and set B in two, so the frame's charge
    # error has six times the variance of one set in one slot.
    silent = NOMINAL.with_values("test", temperature=0.0, preamp_noise=0.0, comparator_noise=0.0,
                                 dac_noise_white=0.0, dac_noise_flicker=0.0, loss_per_frame=0.0,
                                 comparator_kick=0.0, dither_noise_white=1e-21)
    frames = 4000
    codes, residues = converter.simulate(silent, np.zeros((8, 1)), frames, seed=3, residue=0.0,
                                         dither=dither.spaced_states(8))
    before = np.concatenate([np.zeros((8, 1)), residues[:, :-1]], axis=1)
    error = residues - before + codes * silent.dac_step
    expected = 6 * converter.dither_set_noise(silent) ** 2
    assert np.var(error) == pytest.approx(expected, rel=0.05)


def test_undithered_loop_draws_no_dither_noise():
    loud = NOMINAL.with_values("test", dither_noise_white=1e-18)
    first = converter.simulate(NOMINAL, 20e-15, 300, seed=2)
    second = converter.simulate(loud, 20e-15, 300, seed=2)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])


def test_dither_states_per_record_match_single_runs():
    states = dither.spaced_states(3)
    dcaps = np.array([[-40e-15], [1e-18], [90e-15]])
    together, _ = converter.simulate(NOMINAL, dcaps, 300, noise=False, dither=states)
    for row in range(3):
        alone, _ = converter.simulate(NOMINAL, dcaps[row, 0], 300, noise=False, dither=int(states[row]))
        assert np.array_equal(together[row], alone)


def test_dither_runs_on_across_calls():
    whole, _ = converter.simulate(NOMINAL, 3e-18, 600, noise=False, dither=dither.SEED)
    first, residues = converter.simulate(NOMINAL, 3e-18, 250, noise=False, dither=dither.SEED)
    second, _ = converter.simulate(NOMINAL, 3e-18, 350, noise=False, residue=residues[-1],
                                   dither=dither.advance(dither.SEED, 250))
    assert np.array_equal(whole, np.concatenate([first, second]))


@pytest.mark.parametrize("states", [0, 70000, 1.5, [dither.SEED, dither.SEED], "seed"])
def test_bad_dither_state_fails(states):
    with pytest.raises(converter.InputError):
        converter.simulate(NOMINAL, np.zeros((3, 1)), 10, dither=states)


# ---------------------------------------------------------------------------
# Decimator
# ---------------------------------------------------------------------------

def test_decimator_length_and_dc_gain():
    taps = decimate.taps()
    assert len(taps) == 2 * 1600 - 1
    assert taps.sum() == 1600 ** 2
    for level in (-4, -2, 2, 3):
        output = decimate.decimate(np.full(3 * 3200 + 17, level))
        assert output.shape == (3,)
        assert np.all(output == level)


def test_decimator_weights_a_ramp_at_its_centre():
    output = decimate.decimate(np.arange(3200))
    assert output[0] == 1599.0


def test_decimator_works_per_record():
    codes = np.array([np.full(6400, 2), np.full(6400, -4)])
    assert np.array_equal(decimate.decimate(codes), [[2.0, 2.0], [-4.0, -4.0]])


def test_decimated_counts_to_farads():
    assert decimate.to_farads(GAIN * 250e-15, NOMINAL) == pytest.approx(250e-15, rel=1e-12)


@pytest.mark.parametrize("codes", [np.zeros(3199, dtype=int), np.full(3200, 0.5), np.zeros((2, 2, 3200))])
def test_decimator_rejects_bad_streams(codes):
    with pytest.raises(decimate.DecimationError):
        decimate.decimate(codes)


# ---------------------------------------------------------------------------
# Resolution and dead zone
# ---------------------------------------------------------------------------

def quiet(params):
    return params.with_values("test", temperature=0.0, preamp_noise=0.0, comparator_noise=0.0,
                              dac_noise_white=0.0, dac_noise_flicker=0.0)


def test_resolution_known_answer_from_reset_noise():
    # 16 x C_in makes kT/C 657.9 aF per frame, 13.43 aF through the decimator,
    # well above the quantization error.
    params = quiet(NOMINAL).with_values("test", temperature=300.15, c_in=16 * 4.7e-12)
    value = resolution.resolution(params, 250e-15, records=16, seed=1, warmup=1)
    assert value == pytest.approx(4 * 164.47 * TRIANGLE_RMS, rel=0.15)


# Each factor doubles the source's rms. The loop runs without its dither,
# whose share at +250 fF would hide the preamplifier's.
@pytest.mark.parametrize("name, factor", [("c_in", 4.0), ("preamp_noise", 2.0), ("dac_noise_white", 4.0),
                                          ("dac_noise_flicker", 4.0)])
def test_resolution_grows_with_a_noise_source(name, factor):
    base = resolution.resolution(NOMINAL, 250e-15, records=8, seed=3, warmup=1, dithered=False)
    louder = NOMINAL.with_values("test", **{name: factor * getattr(NOMINAL, name)})
    assert resolution.resolution(louder, 250e-15, records=8, seed=3, warmup=1, dithered=False) > 1.02 * base


def test_resolution_of_several_dcaps():
    values = resolution.resolution(NOMINAL, [250e-15, -250e-15], records=8, seed=5, warmup=1, streams=2)
    assert values.shape == (2,) and np.all((values > 1) & (values < 15))


@pytest.mark.parametrize("change", [{"records": 1}, {"streams": 0}, {"streams": 2.5}, {"warmup": -1}])
def test_resolution_needs_two_records_and_a_stream(change):
    with pytest.raises(resolution.ResolutionError):
        resolution.resolution(NOMINAL, 0.0, **{"records": 4, "streams": 2, **change})


def test_resolution_is_the_rms_within_each_stream(monkeypatch):
    # Sample variances of 1 and 4 aF^2 give sqrt(2.5) aF, where the spread of
    # all six outputs together would be far larger.
    outputs = np.array([[[0.0, 1.0, 2.0], [10.0, 12.0, 14.0]]]) * 1e-18
    monkeypatch.setattr(resolution, "decimated", lambda *arguments: outputs)
    value = resolution.resolution(NOMINAL, 0.0, records=3, streams=2)
    assert value == pytest.approx(math.sqrt(2.5), rel=1e-12)


@pytest.mark.parametrize("values, expected", [({"res_0": 1.0, "res_p250": 4.0}, ("res_p250", 4.0)),
                                              ({"res_p250": 4.0, "res_0": 1.0}, ("res_p250", 4.0)),
                                              ({"res_m250": 2.0, "res_p250": 3.0}, ("res_p250", 3.0)),
                                              ({"res_p250": 3.0, "res_m250": 2.0}, ("res_p250", 3.0))])
def test_worst_resolution_in_either_order(values, expected):
    assert resolution.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(resolution.ResolutionError):
        resolution.worst({})
    with pytest.raises(resolution.ResolutionError):
        resolution.worst({"res_0": float("nan"), "res_p250": 1.0})


def test_widest_still_run():
    outputs = np.array([[0.1, 0.1], [0.2, 0.3], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0], [0.3, 0.3],
                        [0.3, 0.3], [0.5, 0.4]])
    assert resolution.widest_still(outputs) == (2, 3)
    assert resolution.widest_still(outputs[::-1]) == (3, 3)


def test_moving_rows_are_never_still():
    outputs = np.array([[0.1, 0.0], [0.1, 0.0], [0.1, 0.0], [0.2, 0.2]])
    assert resolution.widest_still(outputs) == (3, 1)
    assert resolution.widest_still(outputs[:3]) == (0, 0)


@pytest.mark.parametrize("loss", [200e-6, 800e-6])
def test_dead_zone_known_answer(loss):
    # Half a zone is where loss x one count of residue equals the step: loss x dac_step / step_per_farad
    params = NOMINAL.with_values("test", loss_per_frame=loss)
    expected = 2 * loss * 0.140 / 1.13e12 * 1e18
    assert resolution.dead_zone(params, points=61, dithered=False) == pytest.approx(expected, rel=0.1)


def test_dead_zone_widens_with_loss():
    narrow = NOMINAL.with_values("test", loss_per_frame=400e-6)
    wide = NOMINAL.with_values("test", loss_per_frame=800e-6)
    narrow, wide = (resolution.dead_zone(params, points=41, dithered=False) for params in (narrow, wide))
    assert wide > 1.5 * narrow


def test_dither_opens_the_dead_zone():
    # The undithered zone at 800 ppm is 198 aF wide.
    params = NOMINAL.with_values("test", loss_per_frame=800e-6)
    plain_zone = resolution.dead_zone(params, points=41, dithered=False)
    assert resolution.dead_zone(params, points=41) < 0.1 * plain_zone


def test_streams_start_at_different_phases():
    states = resolution.stream_states(128)
    assert len(np.unique(states)) == 128 and states[0] == dither.SEED


def test_dither_brings_small_inputs_within_the_limit():
    # Without the dither the loop changes its code once in thousands of
    # frames at +10 aF, and a record's output jumps with where that falls.
    plain_rms = resolution.resolution(NOMINAL, 10e-18, records=8, seed=6, warmup=1, dithered=False)
    dithered_rms = resolution.resolution(NOMINAL, 10e-18, records=8, seed=6, warmup=1)
    assert plain_rms > 20 and dithered_rms < 12


def test_cases_cover_both_signs_near_zero_and_full_scale():
    values = sorted(resolution.CASES.values())
    assert values == pytest.approx([-250e-15, -3e-18, 0.0, 2e-18, 10e-18, 250e-15])
    assert list(resolution.CASES)[:3] == ["res_0", "res_p250", "res_m250"]


def test_resolution_command_needs_parameters():
    with pytest.raises(SystemExit) as stop:
        resolution.command([])
    assert stop.value.code != 0


def test_resolution_report_prints_every_case(capsys):
    resolution.main(NOMINAL, records=8)
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    for name in ("res_0", "res_p250", "res_m250", "res_p2a", "res_m3a", "res_p10a", "res", "dead_zone"):
        assert float(printed[name].split()[0]) >= 0
    worst = max(float(printed[name]) for name in resolution.CASES)
    assert float(printed["res"]) == worst
    assert printed["dither_a2"].startswith("-0.0933333 V")
