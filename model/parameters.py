# ---------------------------------------------------------------------------
# parameters.py  Parameters of the converter model
# ---------------------------------------------------------------------------

import dataclasses
import math
import numbers
import sys

BOLTZMANN = 1.380649e-23
CLOCKS_PER_FRAME = 8
PHASE1_CLOCKS = 4
DECISIONS = 4
FULL_SCALE_COUNTS = 4

UNITS = {
    "t_clk":              "s",
    "v_exc":              "V",
    "temperature":        "K",
    "step_per_farad":     "V/F",
    "input_offset":       "V",
    "dac_step":           "V",
    "dac_current":        "A",
    "dac_asymmetry":      "",
    "loss_per_frame":     "",
    "settle_fraction":    "",
    "comparator_offset":  "V",
    "comparator_noise":   "V rms",
    "comparator_kick":    "V",
    "c_in":               "F",
    "c_f":                "F",
    "preamp_noise":       "V/rtHz",
    "r_int":              "ohm",
    "c_int":              "F",
    "dac_noise_white":    "A^2/Hz",
    "dac_noise_flicker":  "A^2/Hz at 1 Hz",
    "dither_a0":          "V",
    "dither_a1":          "V",
    "dither_a2":          "V",
    "dither_b0":          "V",
    "dither_b1":          "V",
    "dither_b2":          "V",
    "dither_noise_white": "A^2/Hz",
}

DITHER_SETS = ("a", "b")
DITHER_LEGS = 3


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Converter parameters in SI units, each with the source of its value.

    Voltages are differential at the integrator output. comparator_kick moves
    the held residue in the sense of the decision taken, and dac_asymmetry
    makes a positive pulse dac_step (1 + a/2) and a negative one dac_step (1 - a/2).

    dither_a0 to dither_b2 are the signed changes of the held voltage that leg
    i of set A or B makes in one slot with its sign bit at 1, the polarity of
    a main pulse with dir = 1, which takes dac_step off the held voltage. A
    nominal leg is therefore -(2^i / 6) dac_step, and a sign bit of 0 makes the
    opposite change. dither_noise_white is the white current noise of one
    whole set, its three legs together.
    """

    t_clk: float
    v_exc: float
    temperature: float
    step_per_farad: float
    input_offset: float
    dac_step: float
    dac_current: float
    dac_asymmetry: float
    loss_per_frame: float
    settle_fraction: float
    comparator_offset: float
    comparator_noise: float
    comparator_kick: float
    c_in: float
    c_f: float
    preamp_noise: float
    r_int: float
    c_int: float
    dac_noise_white: float
    dac_noise_flicker: float
    dither_a0: float
    dither_a1: float
    dither_a2: float
    dither_b0: float
    dither_b1: float
    dither_b2: float
    dither_noise_white: float
    sources: dict = dataclasses.field(default_factory=dict, compare=False)

    def __post_init__(self):
        for name in self.names():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ParameterError(f"{name} = {value!r} is not a finite number")
            object.__setattr__(self, name, float(value))
        positive = ("t_clk", "v_exc", "step_per_farad", "dac_step", "dac_current",
                    "c_f", "r_int", "c_int")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive, not {getattr(self, name)}")
        not_negative = ("temperature", "loss_per_frame", "settle_fraction", "comparator_noise",
                        "c_in", "preamp_noise", "dac_noise_white", "dac_noise_flicker",
                        "dither_noise_white")
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative, not {getattr(self, name)}")
        if self.loss_per_frame >= 1 or abs(self.dac_asymmetry) >= 1:
            raise ParameterError("loss_per_frame and dac_asymmetry must stay below 1")
        unknown = set(self.sources) - set(self.names())
        if unknown:
            raise ParameterError(f"sources for unknown parameters: {', '.join(sorted(unknown))}")

    # -----------------------------------------------------------------------
    # Construction
    # -----------------------------------------------------------------------

    @classmethod
    def names(cls):
        return [field.name for field in dataclasses.fields(cls) if field.name != "sources"]

    @classmethod
    def nominal(cls):
        step = 0.093
        values = dict(
            t_clk              = 781.25e-9,
            v_exc              = 1.2,
            temperature        = 300.15,
            step_per_farad     = 0.7533e12,
            input_offset       = 0.0,
            dac_step           = step,
            dac_current        = 1.0e-6,
            dac_asymmetry      = 0.0,
            loss_per_frame     = 50e-6,
            settle_fraction    = 0.01,
            comparator_offset  = 0.0,
            comparator_noise   = 100e-6,
            comparator_kick    = 14e-6,
            c_in               = 4.7e-12,
            c_f                = 0.6e-12,
            preamp_noise       = 23e-9,
            r_int              = 940e3,
            c_int              = 8.4e-12,
            dac_noise_white    = 2e-25,
            dac_noise_flicker  = 2e-22,
            dither_a0          = -1 / 6 * step,
            dither_a1          = -2 / 6 * step,
            dither_a2          = -4 / 6 * step,
            dither_b0          = -1 / 6 * step,
            dither_b1          = -2 / 6 * step,
            dither_b2          = -4 / 6 * step,
            dither_noise_white = 7 / 6 * 2e-25,
        )
        return cls(**values, sources={name: "design value" for name in values})

    def with_values(self, source=None, **values):
        """A copy with some values replaced, each marked with the given source."""
        unknown = set(values) - set(self.names())
        if unknown:
            raise ParameterError(f"unknown parameters: {', '.join(sorted(unknown))}")
        sources = dict(self.sources)
        for name in values:
            if source is None:
                sources.pop(name, None)
            else:
                sources[name] = source
        return dataclasses.replace(self, **values, sources=sources)

    # -----------------------------------------------------------------------
    # Derived figures
    # -----------------------------------------------------------------------

    @property
    def frame_period(self):
        return CLOCKS_PER_FRAME * self.t_clk

    @property
    def pulse_width(self):
        return self.t_clk / 2

    def dither_legs(self, set_name):
        """Signed changes of legs 0, 1 and 2 of a set with their sign bits at 1."""
        if set_name not in DITHER_SETS:
            raise ParameterError(f"no dither set {set_name!r}")
        return tuple(getattr(self, f"dither_{set_name}{leg}") for leg in range(DITHER_LEGS))

    @property
    def gain(self):
        """Counts per farad of dC, per frame."""
        return self.step_per_farad / self.dac_step

    # -----------------------------------------------------------------------
    # Listing
    # -----------------------------------------------------------------------

    def lines(self):
        rows = []
        for name in self.names():
            unit = f" {UNITS[name]}" if UNITS[name] else ""
            source = self.sources.get(name, "no source given")
            rows.append(f"{name} = {getattr(self, name):.6g}{unit}  ({source})")
        return rows

    def show(self, stream=None):
        stream = stream or sys.stdout
        for row in self.lines():
            print(row, file=stream)
