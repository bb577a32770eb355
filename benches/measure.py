"""Measurements on simulated waveforms: edges, frequency, phase error, counts and pump charge."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of one length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    # Keep both points of a time that ngspice writes twice, because a step there is then a
    # vertical segment, which edges and charges handle exactly.
    if time[-1] <= time[0]:
        raise MeasureError("the waveform spans no time")
    return time, value


def _in_order(times, name):
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise MeasureError(f"{name} must be finite times in rising order")


def edges(time, value, level, direction="rise"):
    """Times where value crosses level, by linear interpolation. direction is rise, fall or both."""
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction {direction!r} is not rise, fall or both")
    time, value = _checked(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction == "rise":
        index = index[rising]
    elif direction == "fall":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def frequency(time, value, level, start=None):
    """Mean frequency from the rising edges after start, over whole periods."""
    rising = edges(time, value, level, "rise")
    if start is not None:
        rising = rising[rising >= start]
    if rising.size < 3:
        raise MeasureError("fewer than three rising edges, so no frequency")
    return (rising.size - 1) / (rising[-1] - rising[0])


def phase_errors(reference, feedback):
    """Feedback edge time minus the nearest reference edge, for each reference edge with a partner.

    Positive means the feedback lags. Each reference edge is paired with the feedback edge
    nearest to it, and a pair further apart than half the mean reference period is dropped.
    """
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2:
        raise MeasureError("phase error needs two reference edges and one feedback edge")
    error = nearest_errors(reference, feedback)
    keep = np.abs(error) <= np.mean(np.diff(reference)) / 2
    return reference[keep], error[keep]


def counts_between(windows, events):
    """How many events fall in each interval [windows[k], windows[k+1])."""
    windows = np.asarray(windows, dtype=float)
    events = np.asarray(events, dtype=float)
    if windows.size < 2:
        raise MeasureError("counting needs two window edges")
    if np.any(np.diff(windows) <= 0):
        raise MeasureError("window edges must rise")
    _in_order(events, "events")
    return np.diff(np.searchsorted(events, windows, side="left"))


def charges(time, current, windows):
    """Integral of current over each interval between window edges (trapezoidal)."""
    time, current = _checked(time, current)
    windows = np.asarray(windows, dtype=float)
    if windows.size < 2 or windows[0] < time[0] or windows[-1] > time[-1]:
        raise MeasureError("the charge windows lie outside the waveform")
    if np.any(np.diff(windows) <= 0):
        raise MeasureError("window edges must rise")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(windows, time, cumulative))


def supply_power(time, current, volts, start, stop):
    """Mean power that a voltage source delivers between start and stop.

    current is the source's branch current as ngspice gives it: negative while the source
    delivers.
    """
    if not stop > start:
        raise MeasureError("the power window must have stop after start")
    return -charges(time, current, [start, stop])[0] / (stop - start) * volts


def wrong_sign(errors, charge, least_error=0.0):
    """Cycles whose pump charge pushes the same way as the phase error.

    errors are feedback-minus-reference times (positive: feedback lags), charge the net charge
    into the control node in the same cycles. A lagging feedback needs positive charge. Cycles
    whose error is within least_error are not judged.
    """
    errors = np.asarray(errors, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if errors.shape != charge.shape or errors.size == 0:
        raise MeasureError("errors and charges must pair up, one or more")
    judged = np.abs(errors) > least_error
    return int(np.sum(judged & (np.sign(errors) * np.sign(charge) < 0)))


def worst_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values.flat[np.argmax(np.abs(values))])


def filter_charge(time, vctrl, vx, c2, r1, windows):
    """Charge that the pump put into the loop filter in each window: C2 dVctrl plus the R1 current.

    All pump current leaves VCTRL through C2 or R1, so this is the pump's charge however the
    multiplier behind R1 responds.
    """
    time, vctrl = _checked(time, vctrl)
    _, vx = _checked(time, vx)
    if c2 <= 0 or r1 <= 0:
        raise MeasureError("c2 and r1 must be positive")
    stored = c2 * np.diff(np.interp(np.asarray(windows, dtype=float), time, vctrl))
    return stored + charges(time, (vctrl - vx) / r1, windows)


def pulse_charges(time, vctrl, vx, c2, r1, edges, lead, span, period):
    """Pump charge of the pulse at each reference edge, net of the steady current of its cycle.

    The pulse window runs from lead before the edge to span after it; the rest of the cycle, up to
    lead before the next edge, gives the steady rate (leak, and the multiplier's slow settling),
    which is taken off the pulse window pro rata.
    """
    edges = np.asarray(edges, dtype=float)
    pulse = lead + span
    if edges.size < 1 or lead < 0 or span <= 0 or period <= pulse:
        raise MeasureError("pulse charges need edges, and a pulse window shorter than the period")
    if np.any(np.diff(edges) < 0.99 * period):
        raise MeasureError("reference edges must be a period apart")
    result = []
    for edge in edges:
        inside, rest = filter_charge(time, vctrl, vx, c2, r1, [edge - lead, edge + span, edge + period - lead])
        result.append(inside - rest * pulse / (period - pulse))
    return np.array(result)


def nearest_errors(reference, feedback):
    """Feedback minus reference for every reference edge, against the nearest feedback edge.

    Unlike phase_errors nothing is dropped, so a loop that has lost lock shows its full error.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 1 or feedback.size < 1:
        raise MeasureError("nearest errors need a reference edge and a feedback edge")
    _in_order(reference, "reference edges")
    _in_order(feedback, "feedback edges")
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before = feedback[np.minimum(index - 1, feedback.size - 1)]
    after = feedback[np.minimum(index, feedback.size - 1)]
    return np.where(np.abs(after - reference) < np.abs(reference - before), after, before) - reference


# OUTPUT

def print_figures(figures):
    """Print each figure as 'name = value' for the sign-off tool, stopping at one that is not finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
