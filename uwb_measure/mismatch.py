"""Block errors of one mismatch sample"""

import re
from dataclasses import dataclass

import numpy as np

from .segments import DRAINS, find_segments
from .waveform import WaveformError, crossings

UNITS = {1: 1, 2: 3, 3: 5, 4: 5, 5: 3, 6: 1}
LEAD_S = 0.5e-9
SPAN_S = 5e-9
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class NetlistError(Exception):
    """A netlist whose PA array can't be read."""


def cascodes(netlist):
    """Instance names of the array's cascodes, by the PA drain that each one sinks from.

    A cascode has its gate on VCAS and its drain or its source on one of the six drains. The extraction names
    either terminal the drain, so both orientations are looked for.
    """
    match = re.search(r"(?ims)^\.subckt\s+pa_array\b(.*?)^\.ends\b", netlist)
    if not match:
        raise NetlistError("the netlist holds no pa_array subcircuit")
    body = re.sub(r"\n\+", " ", match[1])
    found = {drain: [] for drain in DRAINS}
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        if len(words) < 6:
            raise NetlistError(f"pa_array line {line.strip()!r} holds no four nodes and a model")
        name, drain, gate, source, model = words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(), \
            words[5].lower()
        if gate != "vcas" or model != "sg13_lv_nmos":
            continue
        outputs = [node for node in (drain, source) if node in found]
        if len(outputs) == 2:
            raise NetlistError(f"cascode {name} joins {outputs[0]} and {outputs[1]}")
        if outputs:
            found[outputs[0]].append(name)
    counts = {drain: len(names) for drain, names in found.items()}
    if min(counts.values()) == 0 or len(set(counts.values())) != 1:
        raise NetlistError("the drains hold unequal numbers of cascodes: "
                           + ", ".join(f"{drain} {count}" for drain, count in counts.items()))
    return found


def read_figures(text, source="the log"):
    """The figures printed as 'name = number'; a line of that form that holds no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise WaveformError(f"{source}: {line.strip()!r} holds no number") from None
    return figures


@dataclass
class Launch:
    """Tap crossings, segment edges and group currents of one launch, times from its launch edge."""
    taps: np.ndarray
    starts: np.ndarray
    stops: np.ndarray
    groups: dict

    @property
    def stages(self):
        return np.diff(self.taps)


def segment_drain(pa, group):
    """Pulse line and drain of group g of PA m: line 2m - 2 + g, odd groups on OUTP."""
    return 2 * pa - 2 + group, f"{'outp' if group % 2 else 'outn'}{pa}"


def measure_launch(time, taps, currents, launch, level):
    """Read one launch from the tap waveforms (tap0 to tap10) and the six drain currents.

    Each group is alone on its own PA's drain through the middle of its segment, so its current is the median
    there.
    """
    keep = (time >= launch - LEAD_S) & (time <= launch + SPAN_S)
    if keep.sum() < 10:
        raise WaveformError(f"the launch at {launch * 1e9:.3f} ns holds fewer than ten points")
    part = time[keep]

    # Find each tap's first rise after the launch
    rises = []
    for k, wave in enumerate(taps):
        found = crossings(part, wave[keep], level)
        if found.size == 0:
            raise WaveformError(f"tap {k} never rises after the launch at {launch * 1e9:.3f} ns")
        rises.append(found[0])
    drains = {name: currents[name][keep] for name in DRAINS}
    segments = find_segments(part, drains, rises)

    # Read each group's plateau
    stage = float(np.mean(segments.stages))
    groups = {}
    for pa in (1, 2, 3):
        for group in range(1, 7):
            line, drain = segment_drain(pa, group)
            middle = (part >= segments.starts[line - 1] + stage / 4) & (part <= segments.stops[line - 1] - stage / 4)
            if middle.sum() < 3:
                raise WaveformError(f"group {group} of PA {pa} holds fewer than three points")
            groups[pa, group] = float(np.median(drains[drain][middle]))
            if groups[pa, group] <= 0:
                raise WaveformError(f"group {group} of PA {pa} carries no current on {drain}")
    return Launch(segments.taps - launch, segments.starts - launch, segments.stops - launch, groups)


def mean_launch(launches):
    """The mean of several launches."""
    if not launches:
        raise WaveformError("no launch to average")
    taps = np.mean([launch.taps for launch in launches], axis=0)
    starts = np.mean([launch.starts for launch in launches], axis=0)
    stops = np.mean([launch.stops for launch in launches], axis=0)
    groups = {key: float(np.mean([launch.groups[key] for launch in launches])) for key in launches[0].groups}
    return Launch(taps, starts, stops, groups)


@dataclass
class Errors:
    """A sample's errors as the model takes them: relative stage errors (stage 0 is the launch stage), the
    start and stop errors of each segment in seconds, and each group's relative current error."""
    stage: np.ndarray
    start: np.ndarray
    stop: np.ndarray
    unit: dict


def sample_errors(sample, nominal, ratio=1.0):
    """Errors of a sample against the nominal run.

    ratio is the stage delay at the sample's code over that at the nominal code, from the model's table, so a
    sample on another code is compared with the nominal stages scaled to its code. The segment edges are taken
    against their own taps, whose offsets the model holds for every code.
    """
    nominal_stages = nominal.stages
    mean = float(nominal_stages.mean())
    if ratio <= 0 or mean <= 0:
        raise WaveformError("the stages or the code ratio are not positive")
    stage = np.empty(11)
    stage[0] = (sample.taps[0] - nominal.taps[0] - mean * (ratio - 1)) / (mean * ratio)
    stage[1:] = sample.stages / (nominal_stages * ratio) - 1
    start = (sample.starts - sample.taps[:-1]) - (nominal.starts - nominal.taps[:-1])
    stop = (sample.stops - sample.taps[1:]) - (nominal.stops - nominal.taps[1:])
    missing = sorted(set(nominal.groups) - set(sample.groups))
    if missing:
        raise WaveformError(f"the sample lacks groups {missing}")
    unit = {key: sample.groups[key] / nominal.groups[key] - 1 for key in sorted(nominal.groups)}
    return Errors(stage, start, stop, unit)


def error_sigmas(errors):
    """Stage sigma in %, edge sigma in ps and unit sigma in %, as the line and ratio benches define them.

    The mean stage error is left out, as calibration takes it up. A group of n units carries 1/sqrt(n) of the
    unit sigma, and the common part of the group errors is left out.
    """
    stage_sigma = float(np.std(errors.stage[1:], ddof=1)) * 100
    edges = np.concatenate((errors.start - errors.start.mean(), errors.stop - errors.stop.mean()))
    edge_sigma = float(np.sqrt(np.sum(edges ** 2) / (edges.size - 2))) * 1e12
    keys = sorted(errors.unit)
    values = np.array([errors.unit[key] for key in keys])
    units = np.array([UNITS[group] for _, group in keys])
    unit_sigma = float(np.sqrt(np.mean((values - values.mean()) ** 2 * units))) * 100
    return stage_sigma, edge_sigma, unit_sigma


def mismatch_text(errors):
    """The errors in the model's mismatch file format; every unit of a group takes the group's error."""
    lines = [f"stage {k} {value:.6e}" for k, value in enumerate(errors.stage)]
    for line in range(1, 11):
        lines.append(f"start {line} {errors.start[line - 1] * 1e12:.4f}")
        lines.append(f"stop {line} {errors.stop[line - 1] * 1e12:.4f}")
    for (pa, group), value in sorted(errors.unit.items()):
        lines.extend(f"unit {pa} {group} {unit} {value:.6e}" for unit in range(1, UNITS[group] + 1))
    return "\n".join(lines) + "\n"


def agreement(differences, limit_db):
    """Samples within limit_db, and the sample of the largest difference, from {sample: difference in dB}."""
    if not differences:
        raise WaveformError("no sample to compare")
    within = sum(abs(value) <= limit_db for value in differences.values())
    worst = max(differences, key=lambda sample: abs(differences[sample]))
    return within, worst
