"""Gate opening delay against the trim code, and the code that the trim search lands on.

The delay from trig to pixel 7's cathode crossing vddh/2 is a fixed part (trig input, one-shot,
level shifter, column drivers, wires and the arming device) plus the arming tap, the one starved
ramp stage on that path. The stage runs on the DAC's current I(code) = I_fixed + code x I_unit, and
its delay follows t_stage = t_ref x (I / I_ref)^-alpha, where an ideal ramp (C x V_switch / I) would
have alpha = 1. The search tries the six bits from the top and keeps a bit whenever the edge comes
after the loop's threshold, so the gate lands up to one LSB after that threshold.
"""

import math
from dataclasses import dataclass

TARGET = 5.0e-9
BITS = 6
CODES = 1 << BITS


class ModelError(ValueError):
    pass


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ModelError(f"{code!r} is not a {BITS}-bit code")


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")


@dataclass(frozen=True)
class GateModel:
    fixed_current: float
    unit_current: float
    reference_current: float
    reference_delay: float
    exponent: float
    fixed_delay: float

    def __post_init__(self):
        for name in ("fixed_current", "unit_current", "reference_current", "reference_delay",
                     "exponent"):
            _positive(name, getattr(self, name))
        if not math.isfinite(self.fixed_delay) or self.fixed_delay < 0:
            raise ModelError(f"fixed_delay must be zero or more, not {self.fixed_delay!r}")

    def current(self, code):
        """DAC output current at a code, with every weight an exact binary multiple of the unit."""
        check_code(code)
        return self.fixed_current + code * self.unit_current

    def stage_delay(self, current):
        _positive("current", current)
        return self.reference_delay * (current / self.reference_current) ** -self.exponent

    def delay(self, code):
        return self.fixed_delay + self.stage_delay(self.current(code))

    def lsb(self, code):
        """Delay step from a code to the next one up. Code 63 has no next one, so it takes the
        step from 62."""
        check_code(code)
        low = min(code, CODES - 2)
        return self.delay(low) - self.delay(low + 1)


def dac_parameters(current_code0, current_code1):
    """I_fixed and I_unit from the DAC's output at codes 0 and 1."""
    _positive("current at code 0", current_code0)
    unit = current_code1 - current_code0
    if not unit > 0:
        raise ModelError(f"code 1 draws {current_code1:g} A against {current_code0:g} A at code 0")
    return current_code0, unit


def stage_exponent(current_a, delay_a, current_b, delay_b):
    """alpha of t_stage ~ I^-alpha from the stage at two currents."""
    for name, value in (("current_a", current_a), ("delay_a", delay_a),
                        ("current_b", current_b), ("delay_b", delay_b)):
        _positive(name, value)
    if current_a == current_b:
        raise ModelError("the stage needs two different currents")
    exponent = math.log(delay_a / delay_b) / math.log(current_b / current_a)
    if not exponent > 0:
        raise ModelError(f"the stage got slower with more current (alpha = {exponent:.3f})")
    return exponent


def loop_threshold(sampler_offset, replica_lag, target=TARGET):
    """Pixel 7's delay at which the sampler turns. The sampler decides against ref plus its own
    offset, and it sees the replica's sense node, which falls replica_lag after pixel 7's cathode
    crosses vddh/2."""
    return target + sampler_offset - replica_lag


def search_code(model, threshold):
    """The code that six trials from the top bit end on: a bit is kept while the edge at the
    trial code still comes after the threshold."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if model.delay(trial) > threshold:
            code = trial
    return code


def dac_step_error(current_low, current_high, unit_current):
    """How far one step of the DAC is from one unit, in LSB."""
    _positive("unit current", unit_current)
    return (current_high - current_low) / unit_current - 1


@dataclass(frozen=True)
class Trim:
    code: int
    error: float
    lsb: float
    quantisation: float
    sampler_offset: float
    replica_lag: float
    dac_step: float


def trim(model, sampler_offset, replica_lag, dac_step_lsb=0.0, target=TARGET):
    """The searched code and its gate error, split into its terms. The error is
    sampler_offset - replica_lag + quantisation, where the quantisation lies between 0 and one
    LSB. The model's DAC is ideal, so the step error at the code is carried as a term of its own
    and is not part of the error."""
    threshold = loop_threshold(sampler_offset, replica_lag, target)
    code = search_code(model, threshold)
    lsb = model.lsb(code)
    return Trim(code=code,
                error=model.delay(code) - target,
                lsb=lsb,
                quantisation=model.delay(code) - threshold,
                sampler_offset=sampler_offset,
                replica_lag=replica_lag,
                dac_step=dac_step_lsb * lsb)


def untrimmed_error(model, target=TARGET):
    """Gate error at code 32, where the code register starts."""
    return model.delay(CODES // 2) - target


def agreement(model_delays, transistor_delays):
    """Worst |model - transistor| / transistor in percent, and the code where it occurs."""
    if not transistor_delays or set(model_delays) != set(transistor_delays):
        raise ModelError("the model and the transistors need the same codes")
    worst = None
    for code in transistor_delays:
        reference = transistor_delays[code]
        _positive(f"transistor delay at code {code}", reference)
        error = abs(model_delays[code] - reference) / reference * 100
        if worst is None or error > worst[0]:
            worst = (error, code)
    return worst
