"""Injecting-to-main amplitude ratio of the PA groups"""

import numpy as np

from .waveform import WaveformError, crossings, integrate

GROUP_UNITS = (1, 3, 5, 5, 3, 1)
MAIN_SHAPE = np.array([0, -1, 1, -1, 1, 0], dtype=float)
INJECTING_SHAPE = np.array([1, 1, 1, -1, -1, -1], dtype=float) / 4
NOMINAL_RATIO = 1.0
PA_COUNT = 3
PULSE_COUNT = 10

# Averages take the last third of each gate step, where VBN has settled from the kick of the step,
# and stop short of the next edge by a thirtieth of the step.
SETTLED_FRACTION = 1 / 3
EDGE_FRACTION = 1 / 30


class RatioError(Exception):
    """Group currents from which no ratio can be taken."""


def _six_groups(values, what):
    """A PA's six group values as an array, checked to be six finite numbers."""
    values = np.asarray(values, dtype=float)
    if values.shape != (6,):
        raise RatioError(f"a PA has six group {what}s, not {values.size}")
    if not np.isfinite(values).all():
        raise RatioError(f"a group {what} is not a finite number: {values.tolist()}")
    return values


def fit_amplitudes(currents):
    """Main and injecting amplitudes of a PA's six signed group currents, by least squares."""
    currents = _six_groups(currents, "current")
    shapes = np.column_stack((MAIN_SHAPE, INJECTING_SHAPE))
    (main, injecting), *_ = np.linalg.lstsq(shapes, currents, rcond=None)
    return float(main), float(injecting)


def ratio_error_pct(currents):
    """Error of the injecting-to-main ratio against its nominal value, in percent."""
    main, injecting = fit_amplitudes(currents)
    if abs(main) <= 1e-9 * np.max(np.abs(currents)) or main == 0:
        raise RatioError(f"the main amplitude of {np.asarray(currents).tolist()} is zero")
    return (injecting / main / NOMINAL_RATIO - 1) * 100


def signed_worst(values):
    """The value of largest magnitude, with its sign. The first one wins a tie."""
    values = [float(value) for value in values]
    if not values:
        raise RatioError("no values to take the worst of")
    if not all(np.isfinite(values)):
        raise RatioError(f"a value is not a finite number: {values}")
    return max(values, key=abs)


def drain_column(pa, pulse):
    """The wrdata column of the drain source that a pulse's group of a PA pulls."""
    side = "p" if pulse % 2 else "n"
    return f"i(vdrain_{side}{pa})"


def gate_steps(data, vdd):
    """(rise, fall) times of each gate's one high step, checked to come one at a time."""
    time = data["time"]
    steps = []
    for pulse in range(1, PULSE_COUNT + 1):
        name = f"v(p{pulse})"
        if name not in data:
            raise WaveformError(f"the run has no column {name}")
        rises = crossings(time, data[name], vdd / 2, rising=True)
        falls = crossings(time, data[name], vdd / 2, rising=False)
        if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
            raise WaveformError(f"gate P{pulse} must rise once and then fall once, "
                                f"but it rises {rises.size} and falls {falls.size} times")
        steps.append((float(rises[0]), float(falls[0])))
    for (_, fall), (rise, _) in zip(steps, steps[1:]):
        if rise <= fall:
            raise WaveformError("two gates are high at once, so the group currents can't be told apart")
    return steps


def _mean(time, values, start, stop):
    return integrate(time, values, start, stop) / (stop - start)


def _by_group(data, measure):
    """measure(group, pulse, sink current) of every group, as a list of three arrays, one a PA."""
    result = []
    for pa in range(1, PA_COUNT + 1):
        values = []
        for group in range(1, 7):
            pulse = 2 * pa - 2 + group
            column = drain_column(pa, pulse)
            if column not in data:
                raise WaveformError(f"the run has no column {column}")
            values.append(measure(group, pulse, -data[column]))
        result.append(np.array(values))
    return result


def group_currents(data, vdd):
    """Each PA's six signed group currents (A), as a list of three arrays.

    A group's current is the rise of its drain current from the idle level just before
    its gate step to the level at the end of the step. Groups on OUTP count positive,
    those on OUTN negative.
    """
    time = data["time"]
    steps = gate_steps(data, vdd)
    starts = [time[0]] + [fall for _, fall in steps[:-1]]

    def current(group, pulse, sink):
        rise, fall = steps[pulse - 1]
        on = _mean(time, sink, fall - (fall - rise) * SETTLED_FRACTION, fall - (fall - rise) * EDGE_FRACTION)
        idle = rise - starts[pulse - 1]
        off = _mean(time, sink, rise - idle * SETTLED_FRACTION, rise - idle * EDGE_FRACTION)
        return (on - off) * (1 if group % 2 else -1)

    return _by_group(data, current)


def unit_current(currents):
    """Mean current of one unit (A) over every group of every PA."""
    total = sum(float(np.sum(np.abs(pa))) for pa in currents)
    return total / (len(currents) * sum(GROUP_UNITS))


def group_charges(data, vdd):
    """Each PA's six group charges (C), as a list of three arrays, all positive.

    A group's charge is its drain current integrated over its gate pulse, from halfway
    through the gap before the pulse to halfway through the gap after it, less the idle
    current ahead of the first pulse. The window holds both edges, so the charge that the
    gate couples into the drain on the rise is returned on the fall.
    """
    time = data["time"]
    steps = gate_steps(data, vdd)
    gap = min(rise - fall for (_, fall), (rise, _) in zip(steps, steps[1:]))
    idle_stop = steps[0][0] - gap / 2
    if idle_stop - gap / 2 < time[0]:
        raise WaveformError("the run holds no idle time ahead of the first gate pulse")

    def charge(group, pulse, sink):
        idle = _mean(time, sink, idle_stop - gap / 2, idle_stop)
        rise, fall = steps[pulse - 1]
        start, stop = rise - gap / 2, fall + gap / 2
        if stop > time[-1]:
            raise WaveformError(f"the run ends before the window of P{pulse} does")
        return integrate(time, sink, start, stop) - idle * (stop - start)

    return _by_group(data, charge)


def weight_errors_pct(charges):
    """Error of each group's charge against its weight, in percent of the PA's fitted unit charge."""
    charges = _six_groups(charges, "charge")
    weights = np.array(GROUP_UNITS, dtype=float)
    unit = float(charges @ weights / (weights @ weights))
    if unit <= 0:
        raise RatioError(f"the charges {charges.tolist()} give no positive unit charge")
    return (charges / (weights * unit) - 1) * 100


def shared_pulse_spread_pct(charges):
    """Largest spread of the charge per unit among the groups of different PAs that one pulse drives.

    The groups of one pulse switch at the same instant and see the same bias kick, so their spread
    is set by the array itself: placement, drain wiring and mismatch. Percent of their mean.
    """
    per_pulse = {}
    for pa, values in enumerate(charges, 1):
        if len(values) != len(GROUP_UNITS):
            raise RatioError(f"a PA has six group charges, not {len(values)}")
        for group, (value, units) in enumerate(zip(values, GROUP_UNITS), 1):
            per_pulse.setdefault(2 * pa - 2 + group, []).append(value / units)
    shared = [np.array(values) for values in per_pulse.values() if len(values) > 1]
    if not shared:
        raise RatioError("no pulse drives groups of two PAs")
    return max(float((values.max() - values.min()) / values.mean() * 100) for values in shared)
