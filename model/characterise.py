# ---------------------------------------------------------------------------
# characterise.py  Model parameters from block simulations at one corner
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np

from . import noise_fit
from .parameters import BOLTZMANN, DITHER_LEGS, DITHER_SETS, Parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import codes  # noqa: E402

CLOCK_PERIOD = 781.25e-9
FRAME = 8 * CLOCK_PERIOD
FRAMES_T0 = 1e-6
FRAMES_DCAP = 250.0
V_EXC = 1.2

# Whole-circuit decks include the top level, whose sequencer view is a d_cosim
# model of the Icarus build
TOP = os.path.join(ROOT, "spice", "arete_ramp.spice")
TOP_INCLUDE = ".include spice/arete_ramp.spice"
TOP_VIEW = "$ROOT/build/sequencer/sequencer.vvp"
SEQUENCER_VIEW = os.path.join(ROOT, "build", "sequencer", "sequencer.vvp")
LOCAL_VIEW = "sequencer.vvp"

# The StrongARM's input-referred noise is taken as the kT/C of its two
# integration nodes, each about 10 fF with junctions, referred 1:1.
COMPARATOR_NODE_CAP = 10e-15

DITHER_NAMES = tuple(f"dither_{set_name}{leg}" for set_name in DITHER_SETS for leg in range(DITHER_LEGS))

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class CharacterisationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def compose(deck, header, netlist, params=None):
    """A deck with the corner's header and cells after its title line."""
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CharacterisationError(f"{deck}: {error.strerror}") from None
    if not lines:
        raise CharacterisationError(f"{deck}: empty deck")
    body = lines[1:]
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=")
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise CharacterisationError(f"{deck}: {len(hits)} lines set {name}, expected one")
        body[hits[0]] = f".param {name} = {value}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run(text, name, folder):
    """Runs one deck in folder and returns its log; any failure raises."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    trouble = [line for line in log.splitlines()
               if "Timestep too small" in line or line.startswith("Error") or "aborted" in line]
    if result.returncode != 0 or trouble:
        detail = trouble[0] if trouble else f"exit status {result.returncode}"
        raise CharacterisationError(f"{name}: {detail}")
    return log


def whole_circuit_deck(deck, header, netlist, folder, params=None):
    """A whole-circuit deck that includes the top level written into folder.

    Inside a subcircuit ngspice lowers the case of the path in d_cosim's
    sim_args, and Icarus then finds no file and the run hangs, so the
    sequencer view is linked into the run folder under a lower-case name and
    the top level points there.
    """
    if not os.path.isfile(SEQUENCER_VIEW):
        raise CharacterisationError(f"{SEQUENCER_VIEW} is missing, so build the sequencer view first")
    try:
        with open(TOP) as handle:
            top = handle.read()
    except OSError as error:
        raise CharacterisationError(f"{TOP}: {error.strerror}") from None
    if top.count(TOP_VIEW) != 1:
        raise CharacterisationError(f"{TOP}: the sequencer view {TOP_VIEW} is not named once")
    link = os.path.join(folder, LOCAL_VIEW)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(SEQUENCER_VIEW, link)
    local_top = os.path.join(folder, "arete_ramp.spice")
    with open(local_top, "w") as handle:
        handle.write(top.replace(TOP_VIEW, f"./{LOCAL_VIEW}"))

    text = compose(deck, header, netlist, params)
    if text.count(TOP_INCLUDE) != 1:
        raise CharacterisationError(f"{deck}: the top level is not included once")
    return text.replace(TOP_INCLUDE, f".include {local_top}")


def printed(log, wanted):
    """Values printed as 'name = number'; each wanted name exactly once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    values = {}
    for name in wanted:
        hits = found.get(name.lower(), [])
        if len(hits) != 1 or not math.isfinite(hits[0]):
            raise CharacterisationError(f"{len(hits)} values printed for {name}, expected one")
        values[name] = hits[0]
    return values


def cell_sizes(netlist):
    """Sizes of R and C_int (integrator) and C_f (preamplifier), found by their nodes."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacterisationError(f"{netlist}: {error.strerror}") from None

    def block(name):
        match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise CharacterisationError(f"{netlist}: no subckt {name}")
        return match.group(0).replace("\n+", " ").splitlines()

    def device(lines, model, nodes):
        for line in lines:
            words = line.split()
            if model in words and set(nodes) <= set(words[1:words.index(model)]):
                sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+[a-zA-Z]*)", line))
                if "w" in sizes and "l" in sizes:
                    return sizes["w"], sizes["l"]
        raise CharacterisationError(f"{netlist}: no {model} on {' '.join(nodes)}")

    integrator = block("integrator")
    preamp = block("preamp")
    r_w, r_l = device(integrator, "rppd", ("sump",))
    ci_w, ci_l = device(integrator, "cap_cmim", ("sump", "outn"))
    cf_w, cf_l = device(preamp, "cap_cmim", ("inp", "von"))
    return {"r_w": r_w, "r_l": r_l, "ci_w": ci_w, "ci_l": ci_l, "cf_w": cf_w, "cf_l": cf_l}


# ---------------------------------------------------------------------------
# Three frames with fixed decisions
# ---------------------------------------------------------------------------

def frame_steps(time, difference, strobe, logic_high, t0=FRAMES_T0, period=CLOCK_PERIOD):
    """Phase I steps, DAC steps and strobe settling of the frames bench.

    Frame 0 holds the integrator in reset. Frame 1 takes the pulses remove,
    add, remove, remove, where remove takes the residue towards zero from the
    side of the phase I step, and the run ends after the first strobe of
    frame 2. Returned steps are in volts of the differential output.
    """
    frame = 8 * period
    instants = codes.crossings(time, strobe, logic_high / 2)
    if len(instants) != 9:
        raise CharacterisationError(f"{len(instants)} comparator strobes, expected 9")
    edges = t0 + np.concatenate([index * frame + period * (4 + np.arange(4)) for index in (0, 1)]
                                + [[2 * frame + 4 * period]])
    late = instants - edges
    if np.any(late <= 0) or np.any(late >= period / 2):
        raise CharacterisationError("a strobe lies outside the half clock after its edge")
    seen = codes.sample(time, difference, instants - codes.BEFORE_STROBE)
    settled = codes.sample(time, difference, edges + period / 2 - 5e-9)

    start = codes.sample(time, difference, t0 + frame - 10e-9)
    frame1, next_frame = seen[4:8], seen[8]
    pulses = np.diff(frame1)
    remove = pulses[[0, 2]]
    add = pulses[[1]]
    if np.sign(np.mean(remove)) == np.sign(np.mean(add)):
        raise CharacterisationError("remove and add pulses moved the residue the same way")
    first = frame1[0] - start
    second = next_frame - frame1[3] - np.mean(remove)
    if np.sign(first) != np.sign(second) or np.sign(first) == np.sign(np.mean(remove)):
        raise CharacterisationError("the phase I steps do not oppose the remove pulses")
    after_pulse = (settled[5:8] - seen[5:8]) / pulses
    return {
        "phase1": np.array([first, second]),
        "remove": remove,
        "add": add,
        "settle": after_pulse,
    }


# ---------------------------------------------------------------------------
# Dither legs
# ---------------------------------------------------------------------------

def dither_legs(log, dac_step):
    """Signed step of each dither leg in volts, scaled to the loop's own count.

    The dac_dither bench prints each leg's change of the integrator output
    with its sign bit at 1 (dither_a0_v to dither_b2_v) and one main DAC count
    (count_v) on the same integrator. Each leg is taken as its share of that
    count times the frames bench's dac_step, and keeps its printed sign.
    """
    values = printed(log, [f"{name}_v" for name in DITHER_NAMES] + ["count_v"])
    count = abs(values["count_v"])
    if count == 0:
        raise CharacterisationError("dac_dither printed a count of 0 V")
    return {name: values[f"{name}_v"] / count * dac_step for name in DITHER_NAMES}


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

def characterise(folder, header, netlist, temperature_c):
    """Parameters of the model at the corner of header, from its own runs."""
    bench = os.path.join(ROOT, "benches")
    temperature = temperature_c + 273.15
    sources = {}

    # Frames at +-250 fF
    steps = {}
    logic_high = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(logic_high):
        raise CharacterisationError("SIGNOFF_VDD is not set")
    for sign in (1, -1):
        name = "frames_p" if sign > 0 else "frames_m"
        text = compose(os.path.join(bench, "model", "frames.sp"), header, netlist,
                       {"fdcap": sign * FRAMES_DCAP})
        run(text.replace("frames.txt", name + ".txt"), name, folder)
        time, columns = codes.read_wrdata(os.path.join(folder, name + ".txt"),
                                          ("xdut.intp", "xdut.intn", "xdut.xcmp.strobe"))
        steps[sign] = frame_steps(time, columns["xdut.intp"] - columns["xdut.intn"],
                                  columns["xdut.xcmp.strobe"], logic_high)
    plus, minus = np.mean(steps[1]["phase1"]), np.mean(steps[-1]["phase1"])
    dcap = 2 * FRAMES_DCAP * 1e-15
    step_per_farad = (plus - minus) / dcap
    input_offset = (plus + minus) / 2
    # dir high (a positive decision) is the remove pulse at +250 fF and the
    # add pulse at -250 fF.
    positive = np.concatenate([np.abs(steps[1]["remove"]), np.abs(steps[-1]["add"])])
    negative = np.concatenate([np.abs(steps[1]["add"]), np.abs(steps[-1]["remove"])])
    dac_step = (np.mean(positive) + np.mean(negative)) / 2
    dac_asymmetry = (np.mean(positive) - np.mean(negative)) / dac_step
    settle_measured = float(np.mean(np.concatenate([steps[1]["settle"], steps[-1]["settle"]])))
    settle_fraction = max(0.0, settle_measured)
    for name in ("step_per_farad", "input_offset", "dac_step", "dac_asymmetry", "settle_fraction"):
        sources[name] = "frames bench, analog core at +-250 fF"
    if settle_measured < 0:
        sources["settle_fraction"] += f", {settle_measured:.2g} measured (already settled), taken as 0"

    # Dither legs, from the first two frames of the bench, which hold them
    log = run(compose(os.path.join(bench, "dac_dither.sp"), header, netlist, {"legs_only": 1}),
              "dac_dither", folder)
    legs = dither_legs(log, dac_step)
    for name in DITHER_NAMES:
        sources[name] = "dac_dither bench (frames 0 and 1), share of its count times dac_step"

    # Integrator loss over held frames
    log = run(compose(os.path.join(bench, "integrator_step.sp"), header, netlist), "integrator_step", folder)
    loss = printed(log, ["loss_per_frame"])["loss_per_frame"]
    sources["loss_per_frame"] = "integrator_step bench, residue held over four frames"
    if loss < 0:
        sources["loss_per_frame"] += f", {loss:.2g} measured (a gain), taken as 0"

    # Preamplifier noise and input capacitance
    log = run(compose(os.path.join(bench, "preamp_noise.sp"), header, netlist), "preamp_noise", folder)
    noise = printed(log, ["en_80k", "noise_gain"])
    sources["preamp_noise"] = "preamp_noise bench, .noise at 80 kHz with static switches (an estimate)"

    # DAC noise and passive values
    text = compose(os.path.join(bench, "model", "passives.sp"), header, netlist, cell_sizes(netlist))
    log = run(text, "passives", folder)
    passive = printed(log, ["dac_current", "r_int", "c_int", "c_f"])
    fitted = noise_fit.fit_file(os.path.join(folder, "dac_noise.txt"))

    # Only the legs' white noise is kept, because their slow drift cancels
    # between the injection and the removal of a level in the same frame.
    dither_fitted = noise_fit.fit_file(os.path.join(folder, "dither_noise.txt"))
    for name in ("dac_current", "r_int", "c_int", "c_f"):
        sources[name] = "passives bench"
    sources["dac_noise_white"] = sources["dac_noise_flicker"] = (
        "passives bench, .noise of the DAC current with static switches (an estimate), fitted")
    sources["dither_noise_white"] = (
        "passives bench, .noise of dither set A at full weight with static switches (an estimate), fitted")
    c_in = (noise["noise_gain"] - 1) * passive["c_f"]
    sources["c_in"] = "noise gain of the preamp_noise bench times C_f, less C_f"

    comparator_noise = math.sqrt(2 * BOLTZMANN * temperature / COMPARATOR_NODE_CAP)
    sources["comparator_noise"] = "estimate, kT/C of the StrongARM's two 10 fF integration nodes"
    sources["comparator_offset"] = "no mismatch at a corner"
    sources["comparator_kick"] = "included in the measured DAC step"
    for name in ("t_clk", "v_exc", "temperature"):
        sources[name] = "bench and corner"

    return Parameters(
        t_clk=CLOCK_PERIOD, v_exc=V_EXC, temperature=temperature,
        step_per_farad=step_per_farad, input_offset=input_offset,
        dac_step=dac_step, dac_current=passive["dac_current"], dac_asymmetry=dac_asymmetry,
        loss_per_frame=max(0.0, loss), settle_fraction=settle_fraction,
        comparator_offset=0.0, comparator_noise=comparator_noise, comparator_kick=0.0,
        c_in=c_in, c_f=passive["c_f"], preamp_noise=noise["en_80k"] * 1e-9,
        r_int=passive["r_int"], c_int=passive["c_int"],
        dac_noise_white=fitted.white, dac_noise_flicker=fitted.flicker_1hz,
        dither_noise_white=dither_fitted.white, **legs,
        sources=sources)


def from_environment():
    """Parameters at the corner that signoff's environment names."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"not set: {', '.join(missing)}")
    return characterise(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))
