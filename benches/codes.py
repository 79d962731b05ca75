# ---------------------------------------------------------------------------
# codes.py  Output codes and residues from whole-circuit waveforms
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

CLOCK_PERIOD = 781.25e-9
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


def differential(columns, prefix="xdut.xcore."):
    return columns[prefix + "intp"] - columns[prefix + "intn"]


def nearest_edges(edges, instants, window=CLOCK_PERIOD / 4):
    """The CLK rising edge nearest to each instant, which must lie within the window."""
    if len(edges) == 0:
        raise WaveformError("no CLK edge")
    index = np.clip(np.searchsorted(edges, instants), 1, len(edges) - 1)
    before, after = edges[index - 1], edges[index]
    nearest = np.where(np.abs(instants - before) <= np.abs(after - instants), before, after)
    if np.any(np.abs(nearest - instants) > window):
        raise WaveformError("a frame boundary lies off the CLK edges")
    return nearest


# The integrator is read 0.45 clock after a rising edge, settled and just
# before the DAC pulse that starts at the falling edge.
SETTLED = 0.45

# What the comparator sees is read 2 ns before its strobe crosses mid-supply,
# because its kickback moves the integrator from the strobe's rise on.
BEFORE_STROBE = 2e-9


# Lines that set each phase II slot's charge: the decision and both dither sets
CONTROL_LINES = ("dac_dir", "dith_on_a", "dith_a0", "dith_a1", "dith_a2",
                 "dith_on_b", "dith_b0", "dith_b1", "dith_b2")
SLOT_READ = 0.75


def control_columns(prefix="xdut."):
    return tuple(prefix + name for name in CONTROL_LINES)


def slot_units(time, columns, logic_high, instants, prefix="xdut."):
    """Signed charge of each slot in terms of its unknowns, read mid-slot.

    Returns the main pulse's sign (+1 for dir high) and the levels of set A and
    set B in dither units, each leg counted with its sign bit and weight, or 0
    where the set is off.
    """
    half = logic_high / 2

    def line(name):
        key = prefix + name
        if key not in columns:
            raise WaveformError(f"no column {key}")
        return sample(time, columns[key], instants) > half

    main = np.where(line("dac_dir"), 1.0, -1.0)
    levels = []
    for group in ("a", "b"):
        on = line(f"dith_on_{group}")
        level = sum(np.where(line(f"dith_{group}{bit}"), 1.0, -1.0) * 2 ** bit for bit in range(3))
        levels.append(np.where(on, level, 0.0))
    return main, levels[0], levels[1]


def dac_steps(time, columns, logic_high, starts, prefix="xdut.xcore."):
    """One count and the dither unit, in volts, from the phase II slots of each frame.

    Each settled step between phase II clocks is the slot's main pulse plus the
    dither legs that were on in it. A pulse with dir high, and a leg with its
    sign bit high, lower the differential output, so
    step = -(count * main + unit_a * level_a + unit_b * level_b),
    solved by least squares over the frames. A set never switched on has no
    unit (nan).
    """
    readings, rows = [], []
    top = prefix.rsplit("xcore.", 1)[0]
    difference = differential(columns, prefix)
    for start in starts:
        settled = sample(time, difference, start + (np.arange(4, 8) + SETTLED) * CLOCK_PERIOD)
        slots = start + (np.arange(4, 7) + SLOT_READ) * CLOCK_PERIOD
        main, level_a, level_b = slot_units(time, columns, logic_high, slots, top)
        readings.extend(np.diff(settled))
        rows.extend(zip(main, level_a, level_b))
    rows = -np.array(rows)
    readings = np.array(readings)
    used = np.any(rows != 0, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(rows[:, used], readings, rcond=None)
    if rank < np.count_nonzero(used):
        raise WaveformError("the slots do not separate the DAC step from the dither")
    values = np.full(3, np.nan)
    values[used] = solution
    count_volts, unit_a, unit_b = values
    if not count_volts > 0:
        raise WaveformError("the DAC never stepped the integrator against its decision")
    return count_volts, unit_a, unit_b


def frame_balance(time, columns, logic_high, frames, prefix="xdut.xcore."):
    """Charge balance over the first frames valid frames.

    Frame k's integrator value r[k] is read after its phase I, before its first
    DAC pulse, where no dither charge is held, so r[k + 1] = r[k] - code[k] +
    x[k + 1] for the input x in counts. One count is the DAC step of the phase
    II slots with the dither legs' charge taken out (dac_steps).
    """
    half = logic_high / 2
    reads, all_codes, valid = decode(time, columns, logic_high)
    strobe_rises = reads - CLOCK_PERIOD / 4
    edges = crossings(time, columns["clk"], half)
    ends = nearest_edges(edges, strobe_rises)
    difference = differential(columns, prefix)

    first = np.flatnonzero(valid)
    if len(first) == 0:
        raise WaveformError("no valid code")
    first = first[0]
    if first == 0:
        raise WaveformError("the first valid frame has no frame before it")
    chosen = np.arange(first, first + frames)
    if chosen[-1] >= len(ends) or not np.all(valid[chosen]):
        raise WaveformError(f"fewer than {frames} valid codes")

    # Start of frame k is the end of frame k - 1
    starts = ends[first - 1:first + frames]
    readings = starts + (4 + SETTLED) * CLOCK_PERIOD
    if readings[-1] > time[-1]:
        raise WaveformError("the run ends before the last frame's phase I")

    count_volts, unit_a, unit_b = dac_steps(time, columns, logic_high, starts[:-1], prefix)
    before = sample(time, difference, readings) / count_volts
    code_sum = int(np.sum(all_codes[chosen]))
    return {
        "codes": all_codes[chosen],
        "starts": starts,
        "count_volts": count_volts,
        "dither_unit_a": unit_a / count_volts,
        "dither_unit_b": unit_b / count_volts,
        "before_phase2": before,
        "increment": (code_sum + before[-1] - before[0]) / frames,
        "after_phase2": before[:-1] - all_codes[chosen],
    }


def strobe_swing(time, columns, logic_high, after, prefix="xdut.xcore."):
    """Largest single-ended integrator excursion from vcm at a comparator strobe, in volts."""
    strobes = crossings(time, columns[prefix + "xcmp.strobe"], logic_high / 2)
    strobes = strobes[strobes > after]
    if len(strobes) == 0:
        raise WaveformError("no comparator strobe to read the swing at")
    middle = sample(time, columns[prefix + "vcm"], strobes)
    sides = [sample(time, columns[prefix + side], strobes) - middle for side in ("intp", "intn")]
    return float(np.max(np.abs(sides)))


def settle_errors(time, columns, logic_high, begin, end, count_volts, prefix="xdut.xcore."):
    """Integrator movement between each comparator strobe from begin to end and its settled value, in counts."""
    half = logic_high / 2
    strobes = crossings(time, columns[prefix + "xcmp.strobe"], half)
    strobes = strobes[(strobes > begin) & (strobes < end)]
    if len(strobes) == 0:
        raise WaveformError("no comparator strobe inside the frames")
    edges = crossings(time, columns["clk"], half)
    launched = np.array([edges[edges <= instant][-1] for instant in strobes])
    if np.any(strobes - launched > SETTLED * CLOCK_PERIOD):
        raise WaveformError("a comparator strobe comes after the settled reading")
    difference = differential(columns, prefix)
    moved = (sample(time, difference, launched + SETTLED * CLOCK_PERIOD)
             - sample(time, difference, strobes - BEFORE_STROBE))
    return np.abs(moved) / count_volts


# ---------------------------------------------------------------------------
# Post-script plumbing
# ---------------------------------------------------------------------------

def settings(script, *names):
    """Values of SIGNOFF_<NAME> for a post script, which exits if one is missing."""
    values = [float(os.environ.get(f"SIGNOFF_{name}", "nan")) for name in names]
    if not all(np.isfinite(value) for value in values):
        wanted = " and ".join(f"SIGNOFF_{name}" for name in names)
        sys.exit(f"{script}: {wanted} must be set")
    return values


def run_report(script, filename, report, *arguments):
    """report() on a file of the run folder; a waveform fault ends the script."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        return report(os.path.join(folder, filename), *arguments)
    except WaveformError as error:
        sys.exit(f"{script}: {error}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
