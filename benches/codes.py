# ---------------------------------------------------------------------------
# codes.py  Output codes and residues from whole-circuit waveforms
# ---------------------------------------------------------------------------

import numpy as np

CLOCK_PERIOD = 781.25e-9
DAC_CURRENT = 1.0e-6
INTEGRATING_CAPACITANCE = 5.6e-12

# One count on the differential integrator output, from the nominal DAC
# pulse charge I_DAC * T_clk / 2 on each C_int.
COUNT_VOLTS = 2 * DAC_CURRENT * CLOCK_PERIOD / 2 / INTEGRATING_CAPACITANCE

CODE_BITS = ("code3", "code2", "code1", "code0")


class WaveformError(ValueError):
    pass


def read_wrdata(path, wanted):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: no data under the header {header}")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    # ngspice writes a breakpoint twice, so keep the later of equal times.
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], {name: values[keep] for name, values in columns.items()}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def decode(time, columns, logic_high, suffix=""):
    """Code and VALID at every STROBE, read a quarter clock after it rises."""
    half = logic_high / 2
    strobes = crossings(time, columns["strobe" + suffix], half)
    reads = strobes + CLOCK_PERIOD / 4
    reads = reads[reads <= time[-1]]
    value = np.zeros(len(reads), dtype=int)
    for bit in CODE_BITS:
        value = 2 * value + (sample(time, columns[bit + suffix], reads) > half)
    codes = np.where(value > 7, value - 16, value)
    valid = sample(time, columns["valid" + suffix], reads) > half
    return reads, codes, valid


def valid_codes(time, columns, logic_high, count, suffix=""):
    """The first count codes read while VALID is high."""
    reads, codes, valid = decode(time, columns, logic_high, suffix)
    chosen = codes[valid][:count]
    if len(chosen) < count:
        raise WaveformError(f"only {len(chosen)} valid codes, {count} wanted")
    return reads[valid][:count], chosen


def residues(time, columns, instants, logic_high, before=3e-9):
    """Differential integrator output in counts just before each frame end.

    The frame end is the last CLK rising edge before each instant (a STROBE read).
    """
    clock_edges = crossings(time, columns["clk"], logic_high / 2)
    ends = []
    for instant in instants:
        earlier = clock_edges[clock_edges < instant - CLOCK_PERIOD / 8]
        if len(earlier) == 0:
            raise WaveformError(f"no CLK edge before {instant:.4g} s")
        ends.append(earlier[-1])
    difference = columns["xdut.xcore.intp"] - columns["xdut.xcore.intn"]
    return sample(time, difference, np.array(ends) - before) / COUNT_VOLTS


def gain_counts_per_pf(codes, dcap_ff):
    if dcap_ff == 0:
        raise WaveformError("the gain needs a non-zero dcap")
    return float(np.mean(codes)) / (dcap_ff * 1e-3)
