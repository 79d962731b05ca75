# ---------------------------------------------------------------------------
# resolution.py  Resolution and dead zone over 20 ms measurements
# ---------------------------------------------------------------------------

import argparse
import math
import sys
import time

import numpy as np

from . import characterise, converter, decimate, dither, noise_fit
from .parameters import ParameterError, Parameters

# Near zero an undithered loop holds its code while the noise moves only the
# residue, so the small cases are where the threshold dither must work.
# dead_zone gives the width of any range that the loop still cannot see.
CASES = {
    "res_0":    0.0,
    "res_p250": 250e-15,
    "res_m250": -250e-15,
    "res_p2a":  2e-18,
    "res_m3a":  -3e-18,
    "res_p10a": 10e-18,
}
RECORDS = 512
STREAMS = 8
WARMUP_LIMIT = 8
DITHERED_WARMUP = 1
SEED = 20261221

SWEEP_POINTS = 401
SWEEP_RECORDS = 4
SWEEP_WIDENINGS = 6


class ResolutionError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Resolution
# ---------------------------------------------------------------------------

def warmup_records(params, dithered=True):
    """Whole records run before the measured ones.

    An undithered loop needs two loss time constants, eight records at most,
    to drift to where the loss holds it when idle. A dithered loop changes its
    code every few frames near zero and forgets its start within a record.
    """
    if dithered:
        return DITHERED_WARMUP
    if params.loss_per_frame == 0:
        return WARMUP_LIMIT
    needed = math.ceil(2 / (params.loss_per_frame * decimate.RECORD))
    return max(1, min(WARMUP_LIMIT, needed))


def stream_states(streams):
    """LFSR state at the start of each stream.

    The circuit's LFSR runs on from wake-up, so a measurement can start
    anywhere in its cycle. Stream j of n starts floor(j 65535 / n) steps after
    the seed, the same phases for every dC, which spreads the streams evenly
    and repeats exactly.
    """
    return dither.spaced_states(streams)


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ResolutionError(f"{name} must be an integer of at least {least}, not {value!r}")


def stream_codes(params, dcaps, records, streams=STREAMS, seed=SEED, warmup=None, dithered=True):
    """Codes of each measured 20 ms record in turn, dCs x streams rows.

    Every stream starts from a reset integrator, runs its warm-up records and
    then its measured records back to back. The residue, the LFSR state and
    the DAC's 1/f drift run on from record to record, and the drift is drawn
    once over the whole stream, warm-up included. The streams of every dC run
    side by side, and row j x streams + i is stream i of dC j.
    """
    dcaps = np.atleast_1d(np.asarray(dcaps, dtype=float))
    _count("records", records, 1)
    _count("streams", streams, 1)
    warmup = warmup_records(params, dithered) if warmup is None else warmup
    _count("warm-up records", warmup, 0)
    column = np.repeat(dcaps, streams)[:, np.newaxis]
    rng = np.random.default_rng(seed)
    flicker = converter.FlickerStream(params, rng, len(column), (warmup + records) * decimate.RECORD)
    state = np.tile(stream_states(streams), len(dcaps)) if dithered else None

    held = np.zeros(len(column))
    for index in range(warmup + records):
        codes, residues = converter.simulate(params, column, decimate.RECORD, seed=rng, residue=held,
                                             dither=state, flicker=flicker)
        held = residues[:, -1]
        if dithered:
            state = dither.advance(state, decimate.RECORD)
        if index >= warmup:
            yield codes


def decimated(params, dcaps, records=RECORDS, seed=SEED, warmup=None, dithered=True, streams=STREAMS):
    """Consecutive 20 ms results in farads, dCs x streams x records."""
    dcaps = np.atleast_1d(np.asarray(dcaps, dtype=float))
    if records < 2:
        raise ResolutionError("an rms needs at least two records")
    outputs = [decimate.decimate(codes)[:, 0]
               for codes in stream_codes(params, dcaps, records, streams, seed, warmup, dithered)]
    results = decimate.to_farads(np.stack(outputs, axis=1), params)
    return results.reshape(len(dcaps), streams, records)


def resolution(params, dcap, records=RECORDS, seed=SEED, warmup=None, dithered=True, streams=STREAMS):
    """rms of consecutive 20 ms results in aF, for one dC or for each of several.

    The figure is the root of the mean over the streams of each stream's
    sample variance (ddof 1) of its consecutive outputs. A stream is what a
    user sees over that many consecutive outputs, and several streams only
    steady the estimate.
    """
    results = decimated(params, dcap, records, seed, warmup, dithered, streams)
    rms = np.sqrt(np.mean(np.var(results, axis=2, ddof=1), axis=1)) * 1e18
    if not np.all(np.isfinite(rms)):
        raise ResolutionError("the rms is not finite")
    return float(rms[0]) if np.ndim(dcap) == 0 else rms


def worst(values):
    """Name and value of the largest figure."""
    if not values:
        raise ResolutionError("no figure to judge")
    if not all(math.isfinite(value) for value in values.values()):
        raise ResolutionError("a figure is not finite")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# ---------------------------------------------------------------------------
# Dead zone
# ---------------------------------------------------------------------------

def idle_residue(params, dcap):
    """Held residue (V) at which the loss balances the input while the code stays 0.

    A code of 0 is the pattern + - + -, whose pulses leave 2 a dac_step per
    frame through the DAC asymmetry a. A residue beyond the comparator's
    thresholds is clipped to them, where the next frame changes the code.
    """
    drive = params.step_per_farad * np.asarray(dcap, dtype=float) + params.input_offset \
        - 2 * params.dac_asymmetry * params.dac_step
    low = -params.dac_step - params.comparator_offset
    high = params.dac_step - params.comparator_offset
    if params.loss_per_frame == 0:
        return np.where(drive > 0, high, np.where(drive < 0, low, 0.0))
    return np.clip(drive / params.loss_per_frame, low, high)


def widest_still(outputs):
    """First index and length of the longest run of rows that hold one value.

    A row is still when every record of it gives the same output, and a run
    is a set of adjacent still rows with the same output.
    """
    outputs = np.asarray(outputs)
    still = np.all(outputs == outputs[:, :1], axis=1)
    best_start, best_length, start = 0, 0, None
    for index in range(len(outputs)):
        if not still[index]:
            start = None
            continue
        if start is None or not np.array_equal(outputs[index], outputs[index - 1]):
            start = index
        if index - start + 1 > best_length:
            best_start, best_length = start, index - start + 1
    return best_start, best_length


def dead_zone(params, points=SWEEP_POINTS, dithered=True):
    """Widest dC range (aF) over which the noiseless decimated output stays put.

    Every point of the sweep starts from its idle residue, as if the input had
    been there for long, because the undithered loop itself would take several
    loss time constants (70,000 frames each at 14 ppm) to get there. With the
    dither every point starts at the seed, as after wake-up.
    """
    centre = (2 * params.dac_asymmetry * params.dac_step - params.input_offset) / params.step_per_farad
    half_span = max(3 * params.loss_per_frame * params.dac_step / params.step_per_farad, 2e-18)
    for _ in range(SWEEP_WIDENINGS):
        sweep = centre + np.linspace(-half_span, half_span, points)
        held = idle_residue(params, sweep)
        state = dither.SEED if dithered else None
        outputs = np.empty((points, SWEEP_RECORDS))
        for record in range(SWEEP_RECORDS):
            codes, residues = converter.simulate(params, sweep[:, np.newaxis], decimate.RECORD,
                                                 noise=False, residue=held, dither=state)
            held = residues[:, -1]
            if dithered:
                state = dither.advance(state, decimate.RECORD)
            outputs[:, record] = decimate.decimate(codes)[:, 0]
        start, length = widest_still(outputs)
        if length == 0:
            return 0.0
        if start > 0 and start + length < points:
            return length * (sweep[1] - sweep[0]) * 1e18
        half_span *= 2
    raise ResolutionError(f"the still zone reaches the end of a {2 * half_span * 1e15:.3g} fF sweep")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main(params, records=RECORDS, seed=SEED):
    started = time.process_time()
    params.show()
    values = dict(zip(CASES, resolution(params, list(CASES.values()), records, seed)))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    name, value = worst(values)
    print(f"res = {value:.4g}")
    print(f"res_case = {list(CASES).index(name)}  ({name})")
    print(f"dead_zone = {dead_zone(params):.4g}")
    print(f"records = {records}")
    print(f"cpu_s = {time.process_time() - started:.1f}")


def command(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.resolution")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--nominal", action="store_true", help="use the nominal design values")
    source.add_argument("--measured", action="store_true",
                        help="measure the parameters on the blocks at signoff's corner")
    parser.add_argument("--records", type=int, default=RECORDS)
    arguments = parser.parse_args(argv)
    try:
        params = characterise.from_environment() if arguments.measured else Parameters.nominal()
        main(params, records=arguments.records)
    except (ResolutionError, converter.InputError, dither.DitherError,
            characterise.CharacterisationError, characterise.codes.WaveformError,
            noise_fit.NoiseFitError, ParameterError) as error:
        sys.exit(f"resolution: {error}")


if __name__ == "__main__":
    command()
