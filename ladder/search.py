import math
import numbers

import numpy as np

from .waveform import MeasurementError


def is_late(delay, nominal):
    if not (math.isfinite(delay) and math.isfinite(nominal)):
        raise MeasurementError(f"delay {delay!r} or nominal {nominal!r} is not finite")
    return bool(delay > nominal)


def sar_search(late, bits=5):
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 1:
        raise MeasurementError(f"bits {bits!r} is not a positive integer")

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        answer = late(trial)
        if not isinstance(answer, (bool, np.bool_)):
            raise MeasurementError(f"late({trial}) returned {answer!r}, not a bool")
        if answer:
            code = trial
    return code
