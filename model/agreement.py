# ---------------------------------------------------------------------------
# agreement.py  Sum of 24 codes, model against the whole circuit
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from . import characterise, converter, dither

CODES = 24
DECK = os.path.join(characterise.ROOT, "benches", "model", "agreement.sp")
COLUMNS = ("clk", "strobe", "valid", *characterise.codes.CODE_BITS, "xdut.irst")


def circuit_codes(path, logic_high, count=CODES):
    """The first count codes whose frames start after the integrator reset ends."""
    codes = characterise.codes
    time, columns = codes.read_wrdata(path, COLUMNS)
    release = codes.crossings(time, columns["xdut.irst"], logic_high / 2, rising=False)
    if len(release) != 1:
        raise characterise.CharacterisationError(f"{len(release)} integrator reset releases, expected one")
    reads, values, _ = codes.decode(time, columns, logic_high)

    # The frame that ends as irst falls was taken in reset, and its STROBE
    # rises on the same edge.
    chosen = values[reads > release[0] + codes.CLOCK_PERIOD / 2][:count]
    if len(chosen) < count:
        raise characterise.CharacterisationError(f"only {len(chosen)} codes after the reset, {count} wanted")
    return chosen


def model_codes(params, dcap_ff, count=CODES):
    """Noiseless codes from a zero residue, with the LFSR at its seed as irst falls."""
    codes, _ = converter.simulate(params, dcap_ff * 1e-15, count, noise=False, residue=0.0,
                                  dither=dither.SEED)
    return np.asarray(codes).ravel()


def whole_circuit(folder, header, netlist):
    """Runs the agreement deck with the sequencer view of this checkout."""
    text = characterise.whole_circuit_deck(DECK, header, netlist, folder)
    characterise.run(text, "agreement", folder)
    return os.path.join(folder, "agreement.txt")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        dcap = float(os.environ["SIGNOFF_DCAP"])
        logic_high = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"agreement: SIGNOFF_DIR, SIGNOFF_DCAP and SIGNOFF_VDDD must be set ({error})")
    try:
        params = characterise.from_environment()
        params.show()
        path = whole_circuit(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        circuit = circuit_codes(path, logic_high)
    except (characterise.CharacterisationError, characterise.codes.WaveformError) as error:
        sys.exit(f"agreement: {error}")
    model = model_codes(params, dcap)

    print("circuit codes:", " ".join(str(code) for code in circuit))
    print("model codes:  ", " ".join(str(code) for code in model))
    print(f"sum24_circuit = {int(np.sum(circuit))}")
    print(f"sum24_model = {int(np.sum(model))}")
    print(f"sum24_error = {abs(int(np.sum(circuit)) - int(np.sum(model)))}")
    print(f"model_gain = {params.gain * 1e-12:.5g}")


if __name__ == "__main__":
    main()
