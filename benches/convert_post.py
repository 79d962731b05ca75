# ---------------------------------------------------------------------------
# convert_post.py  Gain, residue and strobe settling of the convert bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402

BALANCED_FRAMES = 4
COLUMNS = ("clk", "pd", "strobe", "valid", *codes.CODE_BITS,
           "xdut.xcore.intp", "xdut.xcore.intn", "xdut.xcore.vcm", "xdut.xcore.xcmp.strobe",
           *codes.control_columns())


def report(path, dcap_ff, logic_high):
    if dcap_ff == 0:
        raise codes.WaveformError("the gain needs a non-zero dcap")
    time, columns = codes.read_wrdata(path, COLUMNS)
    balance = codes.frame_balance(time, columns, logic_high, BALANCED_FRAMES)
    release = codes.crossings(time, columns["pd"], logic_high / 2, rising=False)
    valid_rise = codes.crossings(time, columns["valid"], logic_high / 2)
    if len(release) == 0 or len(valid_rise) == 0:
        raise codes.WaveformError("no PD release or no VALID rise")

    # Every strobe after the release, since the discarded frames' slots carry
    # dither levels as large as the counted ones
    last_settled = time[-1] - (1 - codes.SETTLED) * codes.CLOCK_PERIOD
    settling = codes.settle_errors(time, columns, logic_high, release[0], last_settled,
                                   balance["count_volts"])
    swing = codes.strobe_swing(time, columns, logic_high, release[0])
    return {
        "gain": balance["increment"] / (dcap_ff * 1e-3),
        "code_mean": float(np.mean(balance["codes"])),
        "code_sum": int(np.sum(balance["codes"])),
        "residue_peak": float(np.max(np.abs(balance["after_phase2"]))),
        "residue_mean": float(np.mean(balance["after_phase2"])),
        "settle_error": float(np.max(settling)),
        "count_mv": balance["count_volts"] * 1e3,
        "dither_unit_a": balance["dither_unit_a"],
        "dither_unit_b": balance["dither_unit_b"],
        "strobe_swing_mv": swing * 1e3,
        "valid_delay": (valid_rise[0] - release[0]) * 1e6,
    }, balance["codes"]


def main():
    dcap, logic_high = codes.settings("convert_post", "DCAP", "VDDD")
    figures, chosen = codes.run_report("convert_post", "convert.txt", report, dcap, logic_high)
    print("codes:", " ".join(str(code) for code in chosen))
    codes.print_figures(figures)


if __name__ == "__main__":
    main()
