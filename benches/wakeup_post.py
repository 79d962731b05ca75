# ---------------------------------------------------------------------------
# wakeup_post.py  Valid delay, code sum and CMFB start of the wakeup bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402

SUMMED_CODES = 16
COLUMNS = ("clk", "pd_b", "strobe", "valid", *codes.CODE_BITS,
           "strobe_b", "valid_b", *(bit + "_b" for bit in codes.CODE_BITS),
           "xdut.xfirst.prep", "xdut.xfirst.pren", "xdut.xsecond.prep", "xdut.xsecond.pren")


def report(path, logic_high):
    time, columns = codes.read_wrdata(path, COLUMNS)
    return report_columns(time, columns, logic_high)


def report_columns(time, columns, logic_high):
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise codes.WaveformError(f"no column {', '.join(missing)}")
    half = logic_high / 2

    release = codes.crossings(time, columns["pd_b"], half, rising=False)
    valid_rise = codes.crossings(time, columns["valid_b"], half)
    if len(release) != 1 or len(valid_rise) == 0:
        raise codes.WaveformError("the circuit under test needs one PD release and a VALID rise")

    # Codes of the circuit under test, and the reference's codes at the same strobes
    reads, woken = codes.valid_codes(time, columns, logic_high, SUMMED_CODES, "_b")
    reference_reads, reference_codes, reference_valid = codes.decode(time, columns, logic_high)
    matched = [np.argmin(np.abs(reference_reads - read)) for read in reads]
    if np.max(np.abs(reference_reads[matched] - reads)) > codes.CLOCK_PERIOD / 2:
        raise codes.WaveformError("the two circuits strobe in different frames")
    if not np.all(reference_valid[matched]):
        raise codes.WaveformError("the reference is not valid over the summed frames")

    # Output common mode two clocks after the third frame's excitation edge
    strobes = codes.crossings(time, columns["strobe_b"], half)
    strobes = strobes[strobes > release[0]]
    if len(strobes) < 2:
        raise codes.WaveformError("fewer than two frames after release")
    instant = strobes[1] + 7.5 * codes.CLOCK_PERIOD
    woken_cm = codes.sample(time, (columns["xdut.xsecond.prep"] + columns["xdut.xsecond.pren"]) / 2, instant)
    steady_cm = codes.sample(time, (columns["xdut.xfirst.prep"] + columns["xdut.xfirst.pren"]) / 2, instant)

    return {
        "valid_delay": (valid_rise[0] - release[0]) * 1e6,
        "sum16": int(np.sum(woken)),
        "sum16_reference": int(np.sum(reference_codes[matched])),
        "sum16_error": abs(int(np.sum(woken)) - int(np.sum(reference_codes[matched]))),
        "cm_error": abs(woken_cm - steady_cm) * 1e3,
    }


def main():
    (logic_high,) = codes.settings("wakeup_post", "VDDD")
    codes.print_figures(codes.run_report("wakeup_post", "wakeup.txt", report, logic_high))


if __name__ == "__main__":
    main()
