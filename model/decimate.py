# ---------------------------------------------------------------------------
# decimate.py  Sinc-squared decimation of the code stream
# ---------------------------------------------------------------------------

import numpy as np

RECORD = 3200
STAGE = RECORD // 2


class DecimationError(ValueError):
    pass


def taps():
    """Integer weights of two cascaded 1600-conversion averages (3199 taps)."""
    return np.convolve(np.ones(STAGE, dtype=np.int64), np.ones(STAGE, dtype=np.int64))


def decimate(codes):
    """One output per 3200 conversions (50 Hz), in counts per conversion.

    codes is one stream or one row per record. Trailing conversions that do
    not fill a whole 20 ms output are dropped.
    """
    stream = np.asarray(codes)
    if stream.ndim not in (1, 2) or stream.shape[-1] < RECORD:
        raise DecimationError(f"codes of shape {stream.shape} hold no whole {RECORD}-conversion output")
    if not np.issubdtype(stream.dtype, np.integer):
        if not np.all(np.isfinite(stream)) or np.any(stream != np.round(stream)):
            raise DecimationError("codes must be integers")
        stream = stream.astype(np.int64)
    outputs = stream.shape[-1] // RECORD
    blocks = stream[..., :outputs * RECORD].reshape(*stream.shape[:-1], outputs, RECORD)

    # Integer sums keep the DC gain at exactly one.
    weights = taps()
    sums = blocks[..., :len(weights)].astype(np.int64) @ weights
    return sums / weights.sum()


def to_farads(decimated, params):
    """Decimated counts per conversion as dC, through the model's gain."""
    return np.asarray(decimated, dtype=float) / params.gain
