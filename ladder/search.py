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


def mean_search(late_rise, late_fall, bits=5):
    # one search for each edge, as trim_sar makes them, and the mean code rounded down
    return (sar_search(late_rise, bits) + sar_search(late_fall, bits)) // 2


def span_covers(slowest, fastest):
    # delays over nominal at code 0 and at code 31: the search reaches nominal only if
    # both edges are still long at code 0 and both already short at code 31
    values = [*slowest.values(), *fastest.values()]
    if len(slowest) != 2 or len(fastest) != 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"ratios {slowest!r} and {fastest!r} are not two positive edges each")
    return min(slowest.values()) >= 1.0 >= max(fastest.values())
