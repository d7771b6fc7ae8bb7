import math
import numbers

from .waveform import MeasurementError, crossings

TAPS = 16
RANGE_SCALE = {"slow": 1.0, "fast": 0.25}


def nominal_ns(tap, range_name):
    if range_name not in RANGE_SCALE:
        raise MeasurementError(f"unknown range {range_name!r}, expected 'slow' or 'fast'")
    if isinstance(tap, bool) or not isinstance(tap, numbers.Integral) or not 1 <= tap <= TAPS:
        raise MeasurementError(f"tap {tap!r} is not an integer from 1 to {TAPS}")
    return 250.0 * 1.2 ** (int(tap) - 1) * RANGE_SCALE[range_name]


def edge_delay(time, vin, vout, vdd, edge, start=0.0):
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd!r} is not positive")
    level = vdd / 2

    launches = [t for t in crossings(time, vin, level, edge) if t >= start]
    if not launches:
        raise MeasurementError(f"no {edge} of the input through {level:g} V after {start:g} s")
    arrivals = [t for t in crossings(time, vout, level, edge) if t > launches[0]]
    if not arrivals:
        raise MeasurementError(
            f"no {edge} of the output through {level:g} V after the input at {launches[0]:g} s")

    return arrivals[0] - launches[0]


def error_pct(measured, nominal):
    if not nominal > 0 or math.isinf(nominal):
        raise MeasurementError(f"nominal {nominal!r} is not a positive number")
    if not math.isfinite(measured):
        raise MeasurementError(f"measured value {measured!r} is not finite")
    return 100.0 * (measured - nominal) / nominal


def worst(errors):
    if not errors:
        raise MeasurementError("no errors to rank")
    for key, value in errors.items():
        if not math.isfinite(value):
            raise MeasurementError(f"error at {key!r} is {value!r}")
    return max(errors.items(), key=lambda item: abs(item[1]))


def step_pct(delays):
    delays = list(delays)
    if len(delays) != TAPS:
        raise MeasurementError(f"{len(delays)} tap delays, expected {TAPS}")
    for tap, delay in enumerate(delays, start=1):
        if not delay > 0 or math.isinf(delay):
            raise MeasurementError(f"tap {tap} delay {delay!r} is not a positive number")
    return [100.0 * (delays[k] / delays[k - 1] - 1) for k in range(1, TAPS)]
