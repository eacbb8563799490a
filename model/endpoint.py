"""End-point linearity of a few converted codes."""

import math

FULL_SCALE = 4095
VREF = 1.8
VCM = 0.6
IDEAL_LSB = VREF / 4096


def _check(outputs):
    if not isinstance(outputs, dict):
        raise TypeError("outputs must map code to volts")
    for code, volts in outputs.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FULL_SCALE:
            raise ValueError(f"code {code!r} is not a 12-bit word")
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise ValueError(f"output of code {code} is not a finite voltage: {volts!r}")
    for end in (0, FULL_SCALE):
        if end not in outputs:
            raise ValueError(f"the end-point line needs code {end}")


def endpoint_errors(outputs):
    """Error of each code from the line through codes 0 and 4095, in LSB of that line."""
    _check(outputs)
    low, high = outputs[0], outputs[FULL_SCALE]
    step = (high - low) / FULL_SCALE
    if step <= 0:
        raise ValueError("the output does not rise from code 0 to code 4095")
    return {code: (volts - (low + code * step)) / step for code, volts in outputs.items()}


def summary(outputs):
    errors = endpoint_errors(outputs)
    worst = max(errors, key=lambda code: abs(errors[code]))
    step = (outputs[FULL_SCALE] - outputs[0]) / FULL_SCALE
    return {
        "errors": errors,
        "max_error_lsb": abs(errors[worst]),
        "worst_code": worst,
        "offset_lsb": (outputs[0] - VCM) / IDEAL_LSB,
        "gain_error_pct": 100 * (step / IDEAL_LSB - 1),
    }
