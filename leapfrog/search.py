"""Calibration search replay."""

import math

BITS = 6
CODES = 1 << BITS

# I1 in units of I_min, spanning 5.3 to 1 over the codes (2.3 to 1 in g)
I_MIN = 1.0
I_LSB = 4.3 / (CODES - 1)


def tail_current(code, half=False):
    """I1 at a code, with the half-LSB cell on once done."""
    return I_MIN + (code + (0.5 if half else 0.0)) * I_LSB


def transconductance(code, half=False):
    """g relative to g at code 0, following the square root of I1."""
    return math.sqrt(tail_current(code, half) / I_MIN)


def search(decide):
    """Run the MSB-first search; decide(code) is 1 when g is too high."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not decide(trial):
            code = trial
    return code


def cal_err(code):
    return code in (0, CODES - 1)


def calibrate(target):
    """Final code for a target g, relative to g at code 0."""
    return search(lambda code: transconductance(code) > target)


def g_error_steps(target):
    """Final g error with the half-LSB on, in steps of g at the final code."""
    code = calibrate(target)
    step = transconductance(min(code + 1, CODES - 1)) - transconductance(min(code, CODES - 2))
    return (transconductance(code, half=True) - target) / step
