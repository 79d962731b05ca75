# ---------------------------------------------------------------------------
# converter.py  Frame-by-frame model of the noise-shaped dual-slope loop
# ---------------------------------------------------------------------------

import functools
import math

import numpy as np

from . import dither as lfsr
from .parameters import BOLTZMANN, CLOCKS_PER_FRAME, DECISIONS, PHASE1_CLOCKS

NOISE_BLOCK = 256

# Sets of dither legs on in each slot: A in all four, B in the middle two
SETS_ON = np.array([1, 2, 2, 1])


class InputError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Noise referred to dC, per frame
# ---------------------------------------------------------------------------

def reset_noise(params):
    """Reset kT/C of both preamplifier inputs, in farads of dC per frame."""
    # sigma = sqrt(2 k T C_in) / V_exc
    charge = math.sqrt(2 * BOLTZMANN * params.temperature * params.c_in)
    return charge / params.v_exc


def preamp_thermal_noise(params):
    """Preamplifier white noise averaged by the integrator over phase I, in farads."""
    # output density en (C_in + C_f) / C_f, averaged over T1: / sqrt(2 T1)
    # referred back through C_f / V_exc: sigma = en (C_in + C_f) / (V_exc sqrt(2 T1))
    phase1 = PHASE1_CLOCKS * params.t_clk
    output_density = params.preamp_noise * (params.c_in + params.c_f) / params.c_f
    averaged = output_density / math.sqrt(2 * phase1)
    return averaged * params.c_f / params.v_exc


def resistor_noise(params):
    """Both integrator resistors over the whole frame, in farads of dC."""
    # current 4 k T / R into each summing node for T = 8 t_clk, so per side
    # var(V) = (4 k T / R) T / 2 / C_int^2, and differential var = 4 k T T / (R C_int^2)
    frame = CLOCKS_PER_FRAME * params.t_clk
    variance = 4 * BOLTZMANN * params.temperature * frame / (params.r_int * params.c_int ** 2)
    return math.sqrt(variance) / params.step_per_farad


def input_noise(params):
    """Every source that adds to dC, and their root sum of squares."""
    sources = {
        "reset_ktc":      reset_noise(params),
        "preamp_thermal": preamp_thermal_noise(params),
        "resistors":      resistor_noise(params),
    }
    sources["total"] = math.sqrt(sum(value ** 2 for value in sources.values()))
    return sources


def dac_pulse_noise(params):
    """Relative rms charge error of one DAC pulse from the white current noise."""
    # var(Q) = S_white t_pulse / 2 against Q = I_DAC t_pulse
    width = params.pulse_width
    return math.sqrt(params.dac_noise_white * width / 2) / (params.dac_current * width)


def dither_set_noise(params):
    """rms change of the held voltage from one set of dither legs in one slot."""
    width = params.pulse_width
    charge = math.sqrt(params.dither_noise_white * width / 2)
    return params.dac_step * charge / (params.dac_current * width)


def dac_flicker(params, rng, records, frames):
    """Relative DAC current error per frame from the 1/f part, one row per record.

    Each row is drawn whole over its frames, so the drift runs on through
    every frame of it. frames must cover the whole stream, because the
    spectrum's lowest bin is one over its length. The rows are float32.
    """
    _count("records", records)
    _count("frames", frames)
    drift = np.zeros((records, frames), dtype=np.float32)
    if params.dac_noise_flicker > 0:
        for row in drift:
            row[:] = _one_over_f(params, rng, frames)
    return drift


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise InputError(f"{name} must be a positive integer, not {value!r}")


def _one_over_f(params, rng, frames):
    # Random Fourier coefficients with E|X_k|^2 = S(f_k) fs N / 2 give a
    # sequence whose variance is the sum of S(f_k) df over the bins.
    if frames < 2:
        return np.zeros(frames)
    rate = 1 / params.frame_period
    bins = np.arange(1, frames // 2 + 1)
    density = params.dac_noise_flicker / (bins * rate / frames)
    scale = np.sqrt(density * rate * frames / 2)
    real, imaginary = rng.standard_normal((2, len(bins)))
    spectrum = np.zeros(frames // 2 + 1, dtype=complex)
    spectrum[1:] = scale * (real + 1j * imaginary) / math.sqrt(2)
    if frames % 2 == 0:
        spectrum[-1] = scale[-1] * real[-1]
    return np.fft.irfft(spectrum, n=frames) / params.dac_current


class FlickerStream:
    """The DAC's 1/f drift over a whole stream, handed out frame by frame.

    Calls of simulate that pass the same stream take its frames in turn, so
    the drift runs on from one call to the next as in a running converter.
    """

    def __init__(self, params, rng, records, frames):
        _count("records", records)
        _count("frames", frames)
        self.records = records
        self.frames = frames
        self.taken = 0
        self.drift = dac_flicker(params, rng, records, frames) if params.dac_noise_flicker > 0 else None

    def take(self, records, frames):
        """Drift of the next frames, records x frames, or None without 1/f noise."""
        if records != self.records:
            raise InputError(f"a flicker stream of {self.records} records for {records} records")
        if self.taken + frames > self.frames:
            raise InputError(f"the flicker stream has {self.frames - self.taken} frames left, not {frames}")
        first = self.taken
        self.taken += frames
        if self.drift is None:
            return None
        return self.drift[:, first:self.taken]


# ---------------------------------------------------------------------------
# Threshold dither
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=8)
def _slot_table(legs_a, legs_b):
    signs = lfsr.sign_table()
    set_a = signs @ np.array(legs_a)
    set_b = signs @ np.array(legs_b)
    first_level = set_a
    second_level = np.roll(set_b, -1)
    third_level = np.roll(set_a, -2)
    table = np.stack([first_level, second_level - first_level, third_level - second_level, -third_level])
    table.flags.writeable = False
    return table


def dither_shifts(params, start, first, frames):
    """Dither changes of the held voltage in the four slots of each frame.

    start holds each record's position in the LFSR cycle at frame 0, and the
    result is frames x slots x records for frames first onwards. Set A injects
    L1 in slot 1 and removes it in slot 2, set B injects L2 in slot 2 and
    removes it in slot 3, and set A injects L3 in slot 3 and removes it in
    slot 4, so the slots of a frame sum to zero.
    """
    table = _slot_table(params.dither_legs("a"), params.dither_legs("b"))
    frame_steps = lfsr.STEPS_PER_FRAME * np.arange(first, first + frames)
    position = (frame_steps[:, np.newaxis] + start[np.newaxis, :]) % lfsr.PERIOD
    shifts = np.empty((frames, DECISIONS, len(start)))
    for slot in range(DECISIONS):
        np.take(table[slot], position, out=shifts[:, slot])
    return shifts


def _dither_positions(states, records):
    try:
        values = np.broadcast_to(np.asarray(states), (records,))
        return lfsr.positions(values)
    except ValueError as error:
        raise InputError(f"dither states: {error}") from None


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def _inputs(dcap, conversions):
    if not isinstance(conversions, (int, np.integer)) or conversions < 1:
        raise InputError(f"conversions must be a positive integer, not {conversions!r}")
    values = np.asarray(dcap, dtype=float)
    if not np.all(np.isfinite(values)):
        raise InputError("dcap holds a value that is not finite")
    if values.ndim == 0:
        return np.full((1, conversions), float(values)), True
    if values.ndim == 1:
        if len(values) != conversions:
            raise InputError(f"dcap has {len(values)} frames, not {conversions}")
        return values[np.newaxis, :], True
    if values.ndim == 2 and values.shape[1] in (1, conversions) and values.shape[0] > 0:
        return np.broadcast_to(values, (values.shape[0], conversions)), False
    raise InputError(f"dcap of shape {values.shape} is neither a value, a record nor records "
                     f"of {conversions} frames")


def simulate(params, dcap, conversions, seed=None, noise=True, residue=0.0, dither=None, flicker=None):
    """Codes and held residues (volts) after every frame.

    dcap is in farads: one value, one value per frame, or one row per record
    (records x frames, or records x 1 for a constant per record). seed is an
    integer or a numpy Generator. The residue is the integrator's held
    differential voltage before the first frame. dither is None for a loop
    without threshold dither, or the LFSR state at the start of the first
    frame, one for all records or one per record. flicker is None to draw the
    DAC's 1/f drift over this call's frames alone, or a FlickerStream with one
    row per record, from which the call takes its next frames.
    """
    dcap_frames, single = _inputs(dcap, conversions)
    records = dcap_frames.shape[0]
    rng = np.random.default_rng(seed)

    try:
        held = np.broadcast_to(np.asarray(residue, dtype=float), (records,)).copy()
    except ValueError:
        raise InputError(f"a starting residue of shape {np.shape(residue)} for {records} records") from None
    if not np.all(np.isfinite(held)):
        raise InputError("the starting residue is not finite")
    start = None if dither is None else _dither_positions(dither, records)
    if flicker is not None and not isinstance(flicker, FlickerStream):
        raise InputError(f"flicker must be a FlickerStream, not {type(flicker).__name__}")

    # DAC drift, drawn before any other noise
    drift = None if flicker is None else flicker.take(records, conversions)
    if flicker is None and noise and params.dac_noise_flicker > 0:
        drift = dac_flicker(params, rng, records, conversions)

    if noise:
        input_sigma = params.step_per_farad * input_noise(params)["total"]
        pulse_sigma = dac_pulse_noise(params)
        compare_sigma = params.comparator_noise
        dither_sigma = dither_set_noise(params)
    half_asymmetry = params.dac_asymmetry / 2

    # Scalars as rows, because numpy takes a Python float more slowly than an array
    keep = np.full(records, 1 - params.loss_per_frame)
    lag = np.full(records, -params.settle_fraction)
    kick = np.full(records, params.comparator_kick) if params.comparator_kick else None

    multiply, copysign, subtract = np.multiply, np.copysign, np.subtract
    codes = np.empty((conversions, records), dtype=np.int64)
    residues = np.empty((conversions, records))
    previous = held
    seen = np.empty(records)
    change = np.empty(records)
    decision = np.empty(records)
    for first in range(0, conversions, NOISE_BLOCK):
        frames = min(NOISE_BLOCK, conversions - first)
        shape = (frames, DECISIONS, records)

        # Phase I steps, thresholds, pulse sizes and dither of the block
        steps = dcap_frames[:, first:first + frames].T * params.step_per_farad
        steps += params.input_offset
        if noise:
            steps += input_sigma * rng.standard_normal((frames, records))
            thresholds = params.comparator_offset + compare_sigma * rng.standard_normal(shape)
            sizes = 1 + pulse_sigma * rng.standard_normal(shape)
            if drift is not None:
                sizes += drift[:, first:first + frames].T[:, np.newaxis, :]
            sizes *= params.dac_step
        else:
            thresholds = np.full(shape, params.comparator_offset)
            sizes = np.full(shape, params.dac_step)
        shifts = np.zeros(shape) if start is None else dither_shifts(params, start, first, frames)
        if start is not None and noise and dither_sigma > 0:
            spread = dither_sigma * np.sqrt(SETS_ON)[:, np.newaxis]
            shifts += spread * rng.standard_normal(shape)

        # A pulse is copysign(size, seen), so the asymmetric part goes with the dither.
        shifts -= half_asymmetry * sizes
        pulses = np.empty(shape)

        # Frames run in sequence and records side by side, with in-place
        # updates, because the cost is numpy's call overhead, not arithmetic.
        frame_rows = zip(steps, thresholds, sizes, shifts, pulses, residues[first:first + frames])
        for step, threshold, size, shift, pulse, held in frame_rows:
            multiply(previous, keep, held)
            held += step
            last = step
            for limit, width, move, out in zip(threshold, size, shift, pulse):
                multiply(last, lag, seen)
                seen += held
                seen += limit
                copysign(width, seen, out)
                subtract(move, out, change)
                held += change
                if kick is not None:
                    copysign(1.0, seen, decision)
                    decision *= kick
                    held += decision
                last = change
            previous = held

        # Phase II count of each frame
        codes[first:first + frames] = (pulses / sizes).sum(axis=1)

    # Transposed views, so that a long run is not copied
    codes = codes.T
    residues = residues.T
    if single:
        return codes[0], residues[0]
    return codes, residues
