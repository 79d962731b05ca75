# ---------------------------------------------------------------------------
# wakeup_run.py  Wakeup bench, reference and circuit under test
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)

import codes  # noqa: E402
import wakeup_post  # noqa: E402
from model import characterise  # noqa: E402

DECK = os.path.join(BENCHES, "wakeup.sp")
RUN_COLUMNS = ("clk", "pd", "strobe", "valid", *codes.CODE_BITS, "xdut.xcore.prep", "xdut.xcore.pren")

# The two circuits run as separate single-circuit simulations, one after the
# other, because in one simulation each takes the time points of both.
RUNS = {"reference": 0.6e-6, "under_test": 4e-6}


def fell_back(log):
    """True where the operating point was only reached by the transient fallback."""
    return "gmin stepping failed" in log.lower() and "transient op" in log.lower()


def simulate(folder, header, netlist):
    """Both runs of the deck; returns each run's waveforms and whether its op fell back."""
    paths = {}
    for name, release in RUNS.items():
        text = characterise.whole_circuit_deck(DECK, header, netlist, folder, {"release": release})
        text = text.replace("wrdata wakeup_run.txt", f"wrdata wakeup_{name}.txt")
        log = characterise.run(text, f"wakeup_{name}", folder)
        paths[name] = (os.path.join(folder, f"wakeup_{name}.txt"), fell_back(log))
    return paths


def merge(reference_path, woken_path):
    """Time and columns of wakeup_post, on the union of both time grids.

    The reference keeps the plain names and the circuit under test takes the
    suffix _b, as two circuits in one simulation would write them. The merged
    waveforms stay in memory, because a file of them takes about 35 MB.
    """
    time_a, reference = codes.read_wrdata(reference_path, RUN_COLUMNS)
    time_b, woken = codes.read_wrdata(woken_path, RUN_COLUMNS)
    end = min(time_a[-1], time_b[-1])
    time = np.union1d(time_a, time_b)
    time = time[time <= end]
    columns = {"clk": np.interp(time, time_a, reference["clk"]),
               "pd_b": np.interp(time, time_b, woken["pd"])}
    for name in ("strobe", "valid", *codes.CODE_BITS):
        columns[name] = np.interp(time, time_a, reference[name])
        columns[name + "_b"] = np.interp(time, time_b, woken[name])
    for side in ("prep", "pren"):
        columns["xdut.xfirst." + side] = np.interp(time, time_a, reference["xdut.xcore." + side])
        columns["xdut.xsecond." + side] = np.interp(time, time_b, woken["xdut.xcore." + side])
    return time, columns


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"wakeup_run: {error} must be set")
    (logic_high,) = codes.settings("wakeup_run", "VDDD")
    try:
        runs = simulate(folder, header, netlist)
        time, columns = merge(runs["reference"][0], runs["under_test"][0])
        figures = wakeup_post.report_columns(time, columns, logic_high)
    except (characterise.CharacterisationError, codes.WaveformError) as error:
        sys.exit(f"wakeup_run: {error}")
    figures["op_fallbacks"] = sum(fallback for _, fallback in runs.values())
    codes.print_figures(figures)


if __name__ == "__main__":
    main()
