# ---------------------------------------------------------------------------
# waveforms.py  Synthetic whole-circuit waveforms with known codes
# ---------------------------------------------------------------------------

import numpy as np

PERIOD = 781.25e-9
LOGIC = 1.2
STEP = PERIOD / 16


def frame_signals(codes, valid_from, residues, first_frame=6, suffix="", release_clock=2.5):
    """Columns of a circuit whose frame k ends at clock first_frame + 8 (k + 1).

    codes[k] is the code loaded at that frame end, VALID rises with code valid_from,
    and residues[k] (counts) is the integrator output in the last clock before it.
    The integrator is then driven far away right after each frame end, so a read
    taken after the edge instead of before it gives a wrong answer.
    """
    frames = len(codes)
    clocks = first_frame + 8 * (frames + 1) + 4
    # Coarse grid plus points beside every clock edge, where the signals step
    edges = np.arange(1, clocks) * PERIOD
    time = np.unique(np.concatenate([np.arange(0, clocks * PERIOD, STEP), edges - 0.5e-9, edges + 0.5e-9]))
    clock_index = np.floor(time / PERIOD + 1e-9).astype(int)
    phase = time / PERIOD - clock_index

    columns = {"clk": np.where(phase < 0.5, LOGIC, 0.0)}
    columns["pd" + suffix] = np.where(time < release_clock * PERIOD, LOGIC, 0.0)
    strobe = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in ("code3", "code2", "code1", "code0")}
    difference = np.zeros_like(time)
    count_volts = 2 * 1e-6 * PERIOD / 2 / 5.6e-12

    for k, code in enumerate(codes):
        end = first_frame + 8 * (k + 1)
        after = clock_index >= end
        strobe = np.where(clock_index == end, LOGIC, strobe)
        word = code & 0xF
        for position, name in enumerate(("code3", "code2", "code1", "code0")):
            level = LOGIC if (word >> (3 - position)) & 1 else 0.0
            bits[name] = np.where(after, level, bits[name])
        valid = np.where(after, LOGIC if k >= valid_from else 0.0, valid)
        difference = np.where(clock_index == end - 1, residues[k] * count_volts, difference)
        difference = np.where(clock_index == end, 5 * count_volts, difference)

    columns["strobe" + suffix] = strobe
    columns["valid" + suffix] = valid
    for name, values in bits.items():
        columns[name + suffix] = values
    return time, columns, difference


def write(path, time, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *(f"v({name})" for name in names)]) + "\n")
        np.savetxt(handle, np.column_stack([time, *(columns[name] for name in names)]), fmt="%.9e")


def level_bits(level):
    """Sign bits of a dither level in units (-7 to 7, odd), bit i of weight 2^i."""
    word = (level + 7) // 2
    return [(word >> bit) & 1 for bit in range(3)]


def loop_signals(increment, frames, valid_from=3, first_frame=6, tau=100e-9, strobe_delay=150e-9,
                 count_volts=0.14, release_clock=2.5, dither_unit=0.0, levels=None):
    """A first-order loop with an ideal quantizer, seen through a lagging integrator.

    Phase I ramps the integrator by increment counts over clocks 0 to 4 of a frame,
    each phase II clock n decides at n + strobe_delay and ramps one count against
    the decision from n + 0.5 to n + 1. The output lags the ideal state by tau.
    With levels (L1, L2, L3 per frame, in units of dither_unit counts) the
    dither sets inject and remove them in the slots the sequencer uses, set A
    carrying L1 and L3 and set B carrying L2, and a leg with its bit high
    lowers the output as a pulse with dir high does.
    Returns the columns, the differential output and the ideal codes and residues.
    """
    clocks = first_frame + 8 * (frames + 1) + 6
    step = PERIOD / 64
    time = np.arange(0, clocks * PERIOD, step)
    position = time / PERIOD

    state = np.zeros_like(time)
    strobe_cmp = np.zeros_like(time)
    lines = {name: np.zeros_like(time) for name in
             ("dac_dir", "dith_on_a", "dith_a0", "dith_a1", "dith_a2",
              "dith_on_b", "dith_b0", "dith_b1", "dith_b2")}
    level = 0.0
    codes, residues = [], []
    for k in range(frames + 1):
        start = first_frame + 8 * k
        phase1 = (position >= start) & (position < start + 4)
        state = np.where(phase1, level + increment * (position - start) / 4, state)
        level += increment
        first, second, third = levels[k] if levels is not None else (0, 0, 0)
        slots_a = [first, -first, third, -third]
        slots_b = [0, second, -second, 0]
        code = 0
        for n in range(4, 8):
            decision = 1 if level > 0 else -1
            code += decision
            edge = start + n
            hold = (position >= edge) & (position < edge + 0.5)
            ramp = (position >= edge + 0.5) & (position < edge + 1)
            registered = (position >= edge + 0.5) & (position < edge + 1.5)
            charge = decision + dither_unit * (slots_a[n - 4] + slots_b[n - 4])
            state = np.where(hold, level, state)
            state = np.where(ramp, level - charge * (position - edge - 0.5) * 2, state)
            level -= charge
            strobe_cmp = np.where((position >= edge + strobe_delay / PERIOD) & (position < edge + 0.5),
                                  LOGIC, strobe_cmp)
            lines["dac_dir"] = np.where(registered, LOGIC if decision > 0 else 0.0, lines["dac_dir"])
            for group, slot_level in (("a", slots_a[n - 4]), ("b", slots_b[n - 4])):
                if levels is None or (group == "b" and n in (4, 7)):
                    continue
                lines[f"dith_on_{group}"] = np.where(ramp, LOGIC, lines[f"dith_on_{group}"])
                for bit, value in enumerate(level_bits(slot_level)):
                    name = f"dith_{group}{bit}"
                    lines[name] = np.where(registered, LOGIC * value, lines[name])
        codes.append(code)
        residues.append(level)
    state = np.where(position >= first_frame + 8 * (frames + 1), level, state)

    lagged = np.zeros_like(state)
    share = 1 - np.exp(-step / tau)
    for index in range(1, len(state)):
        lagged[index] = lagged[index - 1] + (state[index] - lagged[index - 1]) * share

    clock_index = np.floor(position + 1e-9).astype(int)
    columns = {"clk": np.where(position - clock_index < 0.5, LOGIC, 0.0),
               "pd": np.where(position < release_clock, LOGIC, 0.0)}
    strobe = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in ("code3", "code2", "code1", "code0")}
    for k, code in enumerate(codes):
        end = first_frame + 8 * (k + 1)
        after = clock_index >= end
        strobe = np.where(clock_index == end, LOGIC, strobe)
        for position_bit, name in enumerate(("code3", "code2", "code1", "code0")):
            bits[name] = np.where(after, LOGIC if ((code & 0xF) >> (3 - position_bit)) & 1 else 0.0, bits[name])
        valid = np.where(after, LOGIC if k >= valid_from else 0.0, valid)
    columns.update(strobe=strobe, valid=valid, **bits)
    columns["xdut.xcore.xcmp.strobe"] = strobe_cmp
    difference = lagged * count_volts
    columns["xdut.xcore.intp"] = difference / 2
    columns["xdut.xcore.intn"] = -difference / 2
    columns["xdut.xcore.vcm"] = np.zeros_like(time)
    for name, values in lines.items():
        columns["xdut." + name] = values
    return time, columns, np.array(codes), np.array(residues)
