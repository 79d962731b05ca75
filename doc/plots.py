#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  Datasheet plots from the model and signoff runs
# ---------------------------------------------------------------------------

import argparse
import glob
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import characterise, converter, decimate, dither, resolution  # noqa: E402
from model.parameters import ParameterError, Parameters, UNITS  # noqa: E402
import codes  # noqa: E402
import wakeup_post  # noqa: E402

SPEC = os.path.join("build", "signoff", "arete_ramp", "spec")
LIMITS = os.path.join("signoff", "arete_ramp.limits.toml")
PLOTS = ("resolution", "transfer", "wakeup")

LENGTHS            = 400 * 2 ** np.arange(6)
RESOLUTION_DCAPS   = (0.0, 250e-15, -250e-15)
RECORDS            = resolution.RECORDS
STREAMS            = resolution.STREAMS
SEED               = resolution.SEED
TICKS_AF           = (0.5, 1, 2, 3, 5, 10, 15, 20, 30, 50, 100, 200)

TRANSFER_POINTS    = 51
TRANSFER_SPAN      = 250e-15
TRANSFER_RECORDS   = 16

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100

PARAMETER_LINE = re.compile(
    r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)(?: (?P<unit>.+?))?  \((?P<source>.+)\)$")


class PlotError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def one_file(pattern):
    """The single file that a glob pattern names."""
    found = sorted(glob.glob(pattern))
    if not found:
        raise PlotError(f"no file matches {pattern}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} files match {pattern}: {', '.join(found)}")
    return found[0]


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None


def read_parameters(path):
    """Model parameters from the 'name = value unit  (source)' lines of a run's log.

    Every parameter must appear exactly once with its own unit. Other lines
    of the log are passed over.
    """
    values, sources = {}, {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or words[0] not in UNITS:
            continue
        where = f"{path}:{number}"
        match = PARAMETER_LINE.match(line.rstrip())
        if not match or match["name"] != words[0]:
            raise PlotError(f"{where}: unreadable parameter line {line!r}")
        name = match["name"]
        if name in values:
            raise PlotError(f"{where}: {name} is given twice")
        unit = match["unit"] or ""
        if unit != UNITS[name]:
            raise PlotError(f"{where}: {name} is in {unit or 'no unit'!r}, not {UNITS[name] or 'no unit'!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise PlotError(f"{where}: {name} = {match['value']!r} is not a number") from None
        values[name] = value
        sources[name] = match["source"]

    missing = [name for name in Parameters.names() if name not in values]
    if missing:
        raise PlotError(f"{path}: no line for {', '.join(missing)}")
    try:
        return Parameters(**values, sources=sources)
    except ParameterError as error:
        raise PlotError(f"{path}: {error}") from None


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def spec_maximum(limits, name):
    """Upper limit and unit of one specification row."""
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise PlotError(f"{len(rows)} specification rows named {name} with a max, expected one")
    return float(rows[0]["max"]), rows[0].get("unit", "")


def logic_high(limits, corner):
    """Sequencer supply (vddd) of a corner."""
    rows = [row for row in limits.get("corner", []) if row.get("name") == corner]
    if len(rows) != 1:
        raise PlotError(f"{len(rows)} corners named {corner}, expected one")
    value = rows[0].get("params", {}).get("vddd")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PlotError(f"corner {corner} gives no vddd")
    return float(value)


def circuit_transfer(folder, corner):
    """dC (fF) and code per conversion of the whole-circuit convert runs of a corner."""
    runs = sorted(glob.glob(os.path.join(folder, f"{corner}_dcap_*")))
    if not runs:
        raise PlotError(f"no convert run {corner}_dcap_* in {folder}")
    points = []
    for run in runs:
        label = os.path.basename(run).removeprefix(f"{corner}_dcap_")
        try:
            dcap_ff = float(label)
        except ValueError:
            raise PlotError(f"{run}: no dC in the folder name") from None
        log = os.path.join(run, "post.log")
        try:
            gain = characterise.printed(read_text(log), ["gain"])["gain"]
        except characterise.CharacterisationError as error:
            raise PlotError(f"{log}: {error}") from None
        points.append((dcap_ff, gain * dcap_ff * 1e-3))
    return np.array(sorted(points))


# ---------------------------------------------------------------------------
# Decimation over any length
# ---------------------------------------------------------------------------

def sinc2_taps(length):
    """Integer weights of two cascaded length/2 averages (length - 1 taps)."""
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < 2 or length % 2:
        raise PlotError(f"a sinc-squared length must be an even number of conversions, not {length!r}")
    stage = np.ones(length // 2, dtype=np.int64)
    return np.convolve(stage, stage)


def sinc2(stream, length):
    """One output per whole block of length conversions, in counts per conversion."""
    weights = sinc2_taps(length)
    stream = np.asarray(stream)
    if stream.ndim not in (1, 2) or stream.shape[-1] < length:
        raise PlotError(f"codes of shape {stream.shape} hold no whole {length}-conversion output")
    if not np.issubdtype(stream.dtype, np.integer):
        raise PlotError("codes must be integers")
    outputs = stream.shape[-1] // length
    blocks = stream[..., :outputs * length].reshape(*stream.shape[:-1], outputs, length)
    return (blocks[..., :len(weights)].astype(np.int64) @ weights) / weights.sum()


# ---------------------------------------------------------------------------
# Model figures
# ---------------------------------------------------------------------------

def resolution_by_length(params, dcaps, lengths, records=RECORDS, seed=SEED, streams=STREAMS):
    """rms of the sinc-squared result (aF), one row per dC and one column per length.

    Every length decimates the same streams of records x 20 ms of codes, as
    the 20 ms figure runs them, into consecutive outputs. The rms is the
    root of the mean over the streams of each stream's sample variance.
    """
    if records < 2:
        raise PlotError("an rms needs at least two records")
    dcaps = np.atleast_1d(np.asarray(dcaps, dtype=float))
    codes = np.concatenate([record.astype(np.int8) for record in
                            resolution.stream_codes(params, dcaps, records, streams, seed)], axis=1)

    table = np.empty((len(dcaps), len(lengths)))
    for index, length in enumerate(lengths):
        outputs = sinc2(codes, int(length)).reshape(len(dcaps), streams, -1)
        if outputs.shape[-1] < 2:
            raise PlotError(f"{records} records hold fewer than two outputs of {length} conversions")
        variance = np.var(outputs / params.gain, axis=2, ddof=1)
        table[:, index] = np.sqrt(np.mean(variance, axis=1)) * 1e18
    return table


def model_transfer(params, dcaps, records=TRANSFER_RECORDS):
    """Mean noiseless 20 ms output (counts per conversion) at each dC.

    Each point starts from its idle residue and runs one record of warm-up.
    Near dC = 0 the loop changes its code only every few thousand conversions,
    so a single 20 ms output there is off by tens of aF, and several are averaged.
    """
    dcaps = np.asarray(dcaps, dtype=float)
    column = dcaps[:, np.newaxis]
    lfsr = np.full(len(dcaps), dither.SEED)
    _, residues = converter.simulate(params, column, decimate.RECORD, noise=False,
                                     residue=resolution.idle_residue(params, dcaps), dither=lfsr)
    held = residues[:, -1]
    lfsr = dither.advance(lfsr, decimate.RECORD)
    outputs = []
    for _ in range(records):
        stream, residues = converter.simulate(params, column, decimate.RECORD, noise=False, residue=held,
                                              dither=lfsr)
        held = residues[:, -1]
        lfsr = dither.advance(lfsr, decimate.RECORD)
        outputs.append(decimate.decimate(stream)[:, 0])
    return np.mean(outputs, axis=0)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def new_figure(rows=1, heights=None):
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (make plots installs it)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.style.use("default")
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True,
                                   gridspec_kw={"height_ratios": heights} if heights else None)
    return pyplot, figure, axes


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path}")


def plot_resolution(params, limits, corner, path):
    limit, unit = spec_maximum(limits, "resolution")
    table = resolution_by_length(params, RESOLUTION_DCAPS, LENGTHS)
    times = LENGTHS * params.frame_period * 1e3

    print(f"{'time (ms)':>10} {'conversions':>12}" + "".join(f" {f'{d * 1e15:+.0f} fF (aF)':>14}"
                                                     for d in RESOLUTION_DCAPS))
    for index, length in enumerate(LENGTHS):
        print(f"{times[index]:10.2f} {length:12d}" + "".join(f" {value:14.3f}" for value in table[:, index]))

    pyplot, figure, axes = new_figure()
    for row, dcap in enumerate(RESOLUTION_DCAPS):
        axes.loglog(times, table[row], marker="o", label=f"dC = {dcap * 1e15:+.0f} fF")
    record_ms = decimate.RECORD * params.frame_period * 1e3
    axes.plot([record_ms], [limit], marker="v", linestyle="none", color="red", markersize=9,
              label=f"specification's limit, {limit:g} {unit} at {record_ms:g} ms")
    axes.axvline(record_ms, color="red", linewidth=0.6, linestyle=":")
    stream_s = RECORDS * decimate.RECORD * params.frame_period
    axes.text(0.98, 0.97, f"Consecutive outputs of {STREAMS} streams of {stream_s:.3g} s,\n"
              "the DAC's 1/f noise carried through each stream.", transform=axes.transAxes, fontsize=7,
              horizontalalignment="right", verticalalignment="top")
    axes.set_xticks(times, [f"{value:g}" for value in times])
    low, high = min(table.min(), limit) / 1.5, max(table.max(), limit) * 1.5
    ticks = [value for value in TICKS_AF if low <= value <= high]
    axes.set_ylim(low, high)
    axes.set_yticks(ticks, [f"{value:g}" for value in ticks])
    axes.minorticks_off()
    axes.set_xlabel("Measurement time (ms)")
    axes.set_ylabel("Resolution (aF rms)")
    axes.set_title(f"Resolution, sinc\u00b2 decimation (model, parameters of the {corner} run)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(pyplot, figure, path)


def plot_transfer(params, circuit, corner, path):
    dcaps = np.linspace(-TRANSFER_SPAN, TRANSFER_SPAN, TRANSFER_POINTS)
    outputs = model_transfer(params, dcaps)
    dcap_ff = dcaps * 1e15
    slope, intercept = np.polyfit(dcap_ff, outputs, 1)
    deviation = (outputs - (slope * dcap_ff + intercept)) / slope * 1e3
    circuit_deviation = (circuit[:, 1] - (slope * circuit[:, 0] + intercept)) / slope * 1e3

    print(f"model slope = {slope * 1e3:.5g} counts/pF, offset = {intercept / slope * 1e3:.4g} aF, "
          f"deviation from the line = {np.max(np.abs(deviation)):.3g} aF at most")
    for (dcap, output), error in zip(circuit, circuit_deviation):
        print(f"circuit at {dcap:+g} fF: {output:.5g} counts per conversion, {error:+.4g} aF from the model's line")

    pyplot, figure, (upper, lower) = new_figure(2, heights=(3, 2))
    upper.plot(dcap_ff, slope * dcap_ff + intercept, color="gray", linewidth=0.8,
               label=f"best-fit line, {slope * 1e3:.4g} counts/pF")
    upper.plot(dcap_ff, outputs, marker=".", linestyle="none", label=f"model, parameters of the {corner} run")
    upper.plot(circuit[:, 0], circuit[:, 1], marker="s", linestyle="none", color="red", fillstyle="none",
               label=f"schematic with extracted preamplifier, {corner}")
    upper.set_ylabel("Output (counts\nper conversion)")
    upper.set_title(f"Transfer, mean of {TRANSFER_RECORDS} noiseless 20 ms outputs "
                    f"(model, parameters of the {corner} run)",
                    fontsize=10)
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)

    lower.plot(dcap_ff, deviation, marker=".")
    lower.plot(circuit[:, 0], circuit_deviation, marker="s", linestyle="none", color="red", fillstyle="none")
    lower.axhline(0.0, color="gray", linewidth=0.8)
    lower.set_xlabel("dC (fF)")
    lower.set_ylabel("Deviation (aF)")
    lower.grid(True, linewidth=0.3)
    save(pyplot, figure, path)


def wakeup_codes(path, high):
    """Codes of both circuits, PD release, VALID rise and the summed frames of a wakeup run."""
    try:
        figures = wakeup_post.report(path, high)
        time, columns = codes.read_wrdata(path, wakeup_post.COLUMNS)
        summed, _ = codes.valid_codes(time, columns, high, wakeup_post.SUMMED_CODES, "_b")
        woken_reads, woken, _ = codes.decode(time, columns, high, "_b")
        reference_reads, reference, _ = codes.decode(time, columns, high)
        return {
            "release": codes.crossings(time, columns["pd_b"], high / 2, rising=False)[0],
            "valid_rise": codes.crossings(time, columns["valid_b"], high / 2)[0],
            "summed": summed,
            "woken": (woken_reads, woken),
            "reference": (reference_reads, reference),
            "sum": figures["sum16"],
            "sum_reference": figures["sum16_reference"],
        }
    except codes.WaveformError as error:
        raise PlotError(f"{path}: {error}") from None


def plot_wakeup(run, corner, path):
    release, valid_rise, summed = run["release"], run["valid_rise"], run["summed"]
    woken_reads, woken = run["woken"]
    reference_reads, reference = run["reference"]
    print(f"PD release at {release * 1e6:.3f} us, VALID at {valid_rise * 1e6:.3f} us, "
          f"sum of {len(summed)} codes {run['sum']} against {run['sum_reference']} for the reference")

    # Shade whole frames, from the strobe before the first summed code to the last one
    frame = codes.CLOCK_PERIOD * 8
    pyplot, figure, axes = new_figure()
    axes.axvspan((summed[0] - frame / 2) * 1e6, (summed[-1] + frame / 2) * 1e6, color="gold", alpha=0.3,
                 label=f"{len(summed)} summed codes")
    axes.plot(reference_reads * 1e6, reference, linestyle="none", marker="o", markersize=8, fillstyle="none",
              color="gray", label=f"reference, never powered down (sum {run['sum_reference']})")
    axes.plot(woken_reads * 1e6, woken, linestyle="none", marker="o", markersize=4, color="tab:blue",
              label=f"circuit under test (sum {run['sum']})")
    axes.axvline(release * 1e6, color="black", linestyle="--", linewidth=0.8, label="PD released")
    axes.axvline(valid_rise * 1e6, color="red", linestyle="--", linewidth=0.8, label="VALID rises")
    axes.set_xlabel("Time (\u00b5s)")
    axes.set_ylabel("Code (counts)")
    axes.set_yticks(range(-4, 5, 2))
    axes.set_ylim(-4.6, 4.6)
    axes.set_title(f"Wake-up codes (schematic with extracted preamplifier, {corner})", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(pyplot, figure, path)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def command(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    # argparse rejects an empty list against choices, so the names are checked below.
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to make, any of {', '.join(PLOTS)} (all by default)")
    parser.add_argument("--spec", default=SPEC, help="signoff's spec folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", help="command.log that lists the model parameters "
                        "(default: SPEC/resolution/CORNER*/command.log)")
    parser.add_argument("--wakeup", help="waveform of the wakeup run (default: SPEC/wakeup/CORNER*/wakeup.txt)")
    parser.add_argument("--convert", help="folder of the convert runs (default: SPEC/convert)")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    chosen = arguments.plots or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    corner = arguments.corner

    # Every input is read before the first plot is written.
    try:
        if not os.path.isdir(arguments.out):
            raise PlotError(f"no folder {arguments.out} for the plots")
        limits = read_limits(arguments.limits)
        if {"resolution", "transfer"} & set(chosen):
            log = one_file(arguments.parameters or os.path.join(arguments.spec, "resolution", f"{corner}*",
                                                                "command.log"))
            print(f"parameters from {log}")
            params = read_parameters(log)
        if "transfer" in chosen:
            circuit = circuit_transfer(arguments.convert or os.path.join(arguments.spec, "convert"), corner)
        if "wakeup" in chosen:
            waveform = one_file(arguments.wakeup or os.path.join(arguments.spec, "wakeup", f"{corner}*",
                                                                 "wakeup.txt"))
            print(f"wakeup waveform from {waveform}")
            run = wakeup_codes(waveform, logic_high(limits, corner))

        if "resolution" in chosen:
            plot_resolution(params, limits, corner, os.path.join(arguments.out, "resolution_time.png"))
        if "transfer" in chosen:
            plot_transfer(params, circuit, corner, os.path.join(arguments.out, "transfer.png"))
        if "wakeup" in chosen:
            plot_wakeup(run, corner, os.path.join(arguments.out, "wakeup_codes.png"))
    except (PlotError, converter.InputError, decimate.DecimationError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    command()
