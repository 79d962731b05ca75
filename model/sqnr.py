# ---------------------------------------------------------------------------
# sqnr.py  Ideal-front-end SQNR against the noise-shaping formula
# ---------------------------------------------------------------------------
# Formula: doctoral thesis on a capacitance-to-digital converter for
# capacitive MEMS sensors built on a self-compensated noise-shaped dual-slope
# converter, section 2.4.1 (equation 2) and section 3.2 (equations 10 to 12),
# with N = 2 for the M = 2^N = 4 phase II clocks.

import math
import sys
import time

import numpy as np
from scipy.signal import windows

from . import converter, dither
from .parameters import CLOCKS_PER_FRAME, DECISIONS, FULL_SCALE_COUNTS, Parameters

BITS = 2
BAND = 25.0
RECORD = 512_000
WINDOW_HALF_WIDTH = 3
DC_BINS = 4
AMPLITUDES_DBFS = (-2.0, -6.0, -12.0, -20.0)
TONES_HZ = (3.3, 11.3, 19.7)
REALISATIONS = 8
PIECE = 32_000

# The ideal first-order loop is tonal. A sine centred on a code level, or one
# whose peak dwells on a level, leaves limit cycles in band and misses the
# formula by 6 to 10 dB (at -6 dBFS the peak is 2.005 counts). The sine is
# therefore centred on an irrational offset, (sqrt(5) - 1) / 10 count, which
# moves the idle tone of the centre to 9.9 kHz, and the comparator is given
# 0.2 count rms of noise, which the loop shapes like the quantization error
# at a cost of 0.5 dB. Amplitudes below about -22 dBFS stay tonal even so.
DC_COUNTS = (math.sqrt(5) - 1) / 10
DITHER_COUNTS = 0.2

SEED = 20261221


class SqnrError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Formula and ideal converter
# ---------------------------------------------------------------------------

def sample_rate(params):
    return 1 / (CLOCKS_PER_FRAME * params.t_clk)


def oversampling(params):
    return sample_rate(params) / (2 * BAND)


def formula_db(params, bits=BITS):
    """SQNR of a full-scale sine, 6.02 N + 1.76 - 5.17 + 30 log10(OSR)."""
    return 6.02 * bits + 1.76 - 5.17 + 30 * math.log10(oversampling(params))


def ideal_parameters(dither_counts=DITHER_COUNTS):
    """Nominal gain and timing with no loss, offset, settling, kick or front-end noise."""
    nominal = Parameters.nominal()
    return nominal.with_values(
        "ideal front end",
        input_offset=0.0, dac_asymmetry=0.0, loss_per_frame=0.0, settle_fraction=0.0,
        comparator_offset=0.0, comparator_kick=0.0, temperature=0.0, preamp_noise=0.0,
        dac_noise_white=0.0, dac_noise_flicker=0.0, dither_noise_white=0.0,
        comparator_noise=dither_counts * nominal.dac_step,
    )


def dithered_parameters():
    """The ideal loop with the nominal threshold dither as its only dither."""
    return ideal_parameters(dither_counts=0.0)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def power_spectrum(streams):
    """One-sided power per bin of Blackman-Harris windowed streams, averaged over rows."""
    streams = np.atleast_2d(np.asarray(streams, dtype=float))
    length = streams.shape[1]
    window = windows.blackmanharris(length, sym=False)
    centred = streams - streams.mean(axis=1, keepdims=True)
    spectrum = np.fft.rfft(centred * window, axis=1)
    power = 2 * np.abs(spectrum) ** 2 / (length * np.sum(window ** 2))
    return power.mean(axis=0)


def sqnr_from_spectrum(power, tone_bin, band_bins):
    """Signal over in-band noise, in dB, for a tone on an exact bin.

    The window spreads a coherent tone over its own bin and three on each
    side. Those bins are given the mean noise of the bins around them, so that
    the noise is integrated over the whole band. The first bins, which hold
    the offset, are left out.
    """
    if not DC_BINS + WINDOW_HALF_WIDTH <= tone_bin <= band_bins - WINDOW_HALF_WIDTH:
        raise SqnrError(f"tone bin {tone_bin} is not inside the band of {band_bins} bins")
    tone = slice(tone_bin - WINDOW_HALF_WIDTH, tone_bin + WINDOW_HALF_WIDTH + 1)
    signal = power[tone].sum()

    band = power[:band_bins + 1].copy()
    excluded = np.zeros(band_bins + 1, dtype=bool)
    excluded[:DC_BINS] = True
    excluded[tone] = True
    around = np.zeros(band_bins + 1, dtype=bool)
    around[max(0, tone_bin - 4 * WINDOW_HALF_WIDTH):tone_bin + 4 * WINDOW_HALF_WIDTH + 1] = True
    around &= ~excluded
    band[tone] = band[around].mean()
    band[:DC_BINS] = 0.0
    noise = band[1:].sum()
    if not (signal > 0 and noise > 0):
        raise SqnrError("no signal or no noise in band")
    return 10 * math.log10(signal / noise)


def worst_case(errors):
    """Index of the largest absolute error."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise SqnrError("no finite error to judge")
    return int(np.argmax(np.abs(errors)))


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def cases(params, record=RECORD):
    resolution = sample_rate(params) / record
    return [(level, int(round(tone / resolution))) for level in AMPLITUDES_DBFS for tone in TONES_HZ]


def run(params=None, record=RECORD, realisations=REALISATIONS, seed=SEED, dithered=False):
    """Simulated and expected SQNR of every case.

    With dithered set, the records start at evenly spaced states of the LFSR
    cycle and run the converter's own threshold dither.
    """
    params = params or ideal_parameters()
    rng = np.random.default_rng(seed)
    band_bins = int(round(BAND * record / sample_rate(params)))
    chosen = cases(params, record)

    # Each case runs as several records that start from a random residue and
    # a random sine phase, so that their noise spectra can be averaged. The
    # records run in pieces, with the residue and any DAC drift carried from
    # one to the next, to keep the memory small.
    rows = len(chosen) * realisations
    amplitude = np.repeat([FULL_SCALE_COUNTS * 10 ** (level / 20) for level, _ in chosen], realisations)
    tone_bins = np.repeat([tone_bin for _, tone_bin in chosen], realisations)
    phase = rng.uniform(0, 2 * math.pi, rows)
    held = rng.uniform(-1, 1, rows) * params.dac_step
    state = dither.spaced_states(rows) if dithered else None
    flicker = converter.FlickerStream(params, rng, rows, record)
    codes = np.empty((rows, record), dtype=np.int8)
    for first in range(0, record, PIECE):
        frames = np.arange(first, min(first + PIECE, record))
        angle = 2 * math.pi * np.outer(tone_bins, frames) / record + phase[:, np.newaxis]
        dcap = (DC_COUNTS + amplitude[:, np.newaxis] * np.sin(angle)) / params.gain
        piece, residues = converter.simulate(params, dcap, len(frames), seed=rng, noise=True, residue=held,
                                             dither=state, flicker=flicker)
        if np.any(np.abs(piece) > DECISIONS):
            raise SqnrError("a code outside the four-decision range")
        codes[:, frames] = piece
        held = residues[:, -1]
        if dithered:
            state = dither.advance(state, len(frames))

    results = []
    for index, (level, tone_bin) in enumerate(chosen):
        streams = codes[index * realisations:(index + 1) * realisations]
        measured = sqnr_from_spectrum(power_spectrum(streams), tone_bin, band_bins)
        expected = formula_db(params) + level
        results.append({
            "level": level,
            "tone": tone_bin * sample_rate(params) / record,
            "sqnr": measured,
            "expected": expected,
            "error": measured - expected,
        })
    return results


def main():
    started = time.process_time()
    params = ideal_parameters()
    try:
        results = run(params)
        worst = results[worst_case([result["error"] for result in results])]
        dithered = run(dithered_parameters(), dithered=True)
    except (SqnrError, converter.InputError, dither.DitherError) as error:
        sys.exit(f"sqnr: {error}")

    print(f"osr = {oversampling(params):.6g}")
    print(f"dither_counts = {DITHER_COUNTS:.3g}")
    print(f"dc_counts = {DC_COUNTS:.4g}")
    for result in results:
        print(f"case {result['level']:+.0f} dBFS at {result['tone']:.2f} Hz: sqnr {result['sqnr']:.2f} dB, "
              f"formula {result['expected']:.2f} dB, error {result['error']:+.2f} dB")
    print(f"sqnr_formula = {formula_db(params):.3f}")
    print(f"sqnr_sim = {worst['sqnr'] - worst['level']:.3f}")
    print(f"sqnr_error = {abs(worst['error']):.3f}")

    # The converter's own threshold dither, for the datasheet
    losses = [ideal["sqnr"] - own["sqnr"] for ideal, own in zip(results, dithered)]
    for own, loss in zip(dithered, losses):
        print(f"dithered case {own['level']:+.0f} dBFS at {own['tone']:.2f} Hz: sqnr {own['sqnr']:.2f} dB, "
              f"loss {loss:+.2f} dB")
    print(f"sqnr_dither = {min(own['sqnr'] - own['level'] for own in dithered):.3f}")
    print(f"sqnr_dither_loss = {max(losses):.3f}")
    print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
