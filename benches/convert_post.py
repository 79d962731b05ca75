# ---------------------------------------------------------------------------
# convert_post.py  Gain and residue of the convert bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402

CODES_AFTER_WAKEUP = 24
COLUMNS = ("clk", "pd", "strobe", "valid", *codes.CODE_BITS, "xdut.xcore.intp", "xdut.xcore.intn")


def report(path, dcap_ff, logic_high):
    time, columns = codes.read_wrdata(path, COLUMNS)
    reads, chosen = codes.valid_codes(time, columns, logic_high, CODES_AFTER_WAKEUP)
    residue = codes.residues(time, columns, reads, logic_high)
    release = codes.crossings(time, columns["pd"], logic_high / 2, rising=False)
    valid_rise = codes.crossings(time, columns["valid"], logic_high / 2)
    if len(release) == 0 or len(valid_rise) == 0:
        raise codes.WaveformError("no PD release or no VALID rise")
    return {
        "gain": codes.gain_counts_per_pf(chosen, dcap_ff),
        "code_mean": float(np.mean(chosen)),
        "code_sum": int(np.sum(chosen)),
        "residue_peak": float(np.max(np.abs(residue))),
        "valid_delay": (valid_rise[0] - release[0]) * 1e6,
    }, chosen


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    dcap = float(os.environ.get("SIGNOFF_DCAP", "nan"))
    logic_high = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if not np.isfinite(dcap) or not np.isfinite(logic_high):
        sys.exit("convert_post: SIGNOFF_DCAP and SIGNOFF_VDDD must be set")
    try:
        figures, chosen = report(os.path.join(folder, "convert.txt"), dcap, logic_high)
    except codes.WaveformError as error:
        sys.exit(f"convert_post: {error}")
    print("codes:", " ".join(str(code) for code in chosen))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
