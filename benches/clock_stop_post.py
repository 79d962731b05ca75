# ---------------------------------------------------------------------------
# clock_stop_post.py  Integrator, VALID and codes across a stopped clock
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402

COUNT_FRAMES = 2
COLUMNS = ("clk", "strobe", "valid", *codes.CODE_BITS, "xdut.xcore.intp", "xdut.xcore.intn",
           *codes.control_columns())


def clock_hold(time, clock, logic_high, least=2 * codes.CLOCK_PERIOD):
    """Falling and rising CLK crossings around the one low time longer than least."""
    half = logic_high / 2
    falls = codes.crossings(time, clock, half, rising=False)
    rises = codes.crossings(time, clock, half)
    holds = []
    for fall in falls:
        later = rises[rises > fall]
        rise = later[0] if len(later) else None
        if (time[-1] if rise is None else rise) - fall > least:
            holds.append((fall, rise))
    if len(holds) != 1:
        raise codes.WaveformError(f"{len(holds)} CLK holds, one wanted")
    fall, rise = holds[0]
    if rise is None:
        raise codes.WaveformError("CLK does not restart after its hold")
    return fall, rise


def signed_peak(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise codes.WaveformError("no sample to take a peak from")
    return float(values[np.argmax(np.abs(values))])


def report(path, logic_high):
    time, columns = codes.read_wrdata(path, COLUMNS)
    half = logic_high / 2
    period = codes.CLOCK_PERIOD
    stop, restart = clock_hold(time, columns["clk"], logic_high)
    if codes.sample(time, columns["valid"], stop) < half:
        raise codes.WaveformError("VALID is low when CLK stops")

    # One count from the DAC steps of the first valid frames
    balance = codes.frame_balance(time, columns, logic_high, COUNT_FRAMES)
    if balance["starts"][-1] + (4 + codes.SETTLED) * period > stop:
        raise codes.WaveformError("CLK stops before the DAC step is measured")
    count_volts = balance["count_volts"]

    # Integrator and VALID while CLK is held
    during = (time >= stop) & (time <= restart)
    peak = signed_peak(codes.differential(columns)[during])
    held = bool(np.all(columns["valid"][during] > half))

    # VALID after the restart
    falls = codes.crossings(time, columns["valid"], half, rising=False)
    falls = falls[falls > stop]
    if len(falls) == 0:
        raise codes.WaveformError("VALID never falls after CLK stops")
    rises = codes.crossings(time, columns["valid"], half)
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise codes.WaveformError("VALID does not rise again before the run ends")

    # Codes after the restart, before VALID falls, while it is low and once it is back
    reads, read_codes, valid = codes.decode(time, columns, logic_high)
    after = reads > restart
    groups = {
        "before the drop": read_codes[after & valid & (reads < falls[0])],
        "VALID low": read_codes[after & ~valid & (reads < rises[0])],
        "VALID high again": read_codes[valid & (reads > rises[0])],
    }
    return {
        "hold_us": (restart - stop) * 1e6,
        "hold_peak_v": peak,
        "hold_peak_counts": peak / count_volts,
        "count_mv": count_volts * 1e3,
        "valid_held": int(held),
        "valid_fall_clocks": (falls[0] - restart) / period,
        "valid_rise_clocks": (rises[0] - restart) / period,
        "valid_rise_us": (rises[0] - restart) * 1e6,
        "codes_before_drop": len(groups["before the drop"]),
        "invalid_codes": len(groups["VALID low"]),
        "valid_codes_after": len(groups["VALID high again"]),
    }, groups


def main():
    (logic_high,) = codes.settings("clock_stop_post", "VDDD")
    figures, groups = codes.run_report("clock_stop_post", "clock_stop.txt", report, logic_high)
    for label, chosen in groups.items():
        print(f"codes after the restart, {label}:", " ".join(str(code) for code in chosen) or "none")
    codes.print_figures(figures)


if __name__ == "__main__":
    main()
