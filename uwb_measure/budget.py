"""Rejection error budget"""

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spectrum import density_dbm_mhz, figures_from_density, frequency_grid, rectangles_fourier

SEGMENT_S = 125e-12
GROUP_UNITS = [1, 3, 5, 5, 3, 1]
COPIES = 3
DRAWS = 300
SEED = 1

UNIT_SIGMA = 0.0035
STAGE_SIGMA = 0.004
EDGE_SIGMA_S = 0.5e-12
ODD_EVEN = 0.01
WIDTH_S = 15e-12
ODD_EVEN_WIDTH_S = 1e-12
TRANSFER_DB = 0.5
TRANSFER_HZ = (1.3e9, 4e9)

# The calibrated tap scale is taken at its worst case, every tap 4% short. The search ends on the
# short-tap side, and the ideal pulse loses more rejection there than at 4% long.
TAP_SCALE = -0.04

GROUPS = {
    "amplitude ratio": ("unit current", "odd against even"),
    "edge asymmetry": ("segment edge", "common width", "odd against even width"),
    "tap delay": ("stage delay", "tap scale"),
    "package": ("package transfer",),
}
ALL_TERMS = tuple(term for terms in GROUPS.values() for term in terms)

SEGMENTS = COPIES * 2 + len(GROUP_UNITS) - 2
UNIT_SEGMENT = np.array([2 * copy + group for copy in range(COPIES)
                         for group, units in enumerate(GROUP_UNITS) for _ in range(units)])
SIGN = np.where(np.arange(SEGMENTS) % 2 == 0, 1.0, -1.0)

# Median and 99th percentile that the allocation was set for
PLANNED = (-42.0, -37.1)

DOCUMENT = Path(__file__).resolve().parent.parent / "doc" / "error_budget.rst"


@dataclass
class Draw:
    unit: np.ndarray
    stage: np.ndarray
    rise: np.ndarray
    fall: np.ndarray

    @classmethod
    def take(cls, rng):
        return cls(rng.standard_normal(UNIT_SEGMENT.size), rng.standard_normal(SEGMENTS),
                   rng.standard_normal(SEGMENTS), rng.standard_normal(SEGMENTS))


def pulse(draw, terms, tap_scale=TAP_SCALE):
    """Start, stop and height of every segment, in s and units, with the named terms applied."""
    units = 1 + UNIT_SIGMA * draw.unit if "unit current" in terms else np.ones(UNIT_SEGMENT.size)
    heights = np.bincount(UNIT_SEGMENT, weights=units, minlength=SEGMENTS) * SIGN
    if "odd against even" in terms:
        heights[SIGN > 0] *= 1 + ODD_EVEN

    stages = SEGMENT_S * (1 + STAGE_SIGMA * draw.stage) if "stage delay" in terms else np.full(SEGMENTS, SEGMENT_S)
    scale = 1 + tap_scale if "tap scale" in terms else 1.0
    taps = scale * np.concatenate(([0.0], np.cumsum(stages)))

    starts, stops = taps[:-1].copy(), taps[1:].copy()
    if "segment edge" in terms:
        starts += EDGE_SIGMA_S * draw.rise
        stops += EDGE_SIGMA_S * draw.fall
    if "common width" in terms:
        starts -= WIDTH_S / 2
        stops += WIDTH_S / 2
    if "odd against even width" in terms:
        starts -= SIGN * ODD_EVEN_WIDTH_S / 4
        stops += SIGN * ODD_EVEN_WIDTH_S / 4
    return starts, stops, heights


def transfer_db(frequency):
    """Package and extraction tilt: TRANSFER_DB less at the upper frequency than at the lower one, linear in f."""
    low, high = TRANSFER_HZ
    return -TRANSFER_DB * (np.asarray(frequency, dtype=float) - low) / (high - low)


def rejection_dbc(starts, stops, heights, frequency, terms=()):
    density = density_dbm_mhz(np.abs(rectangles_fourier(starts, stops, heights, frequency)))
    if "package transfer" in terms:
        density = density + transfer_db(frequency)
    return figures_from_density(frequency, density).rejection_dbc


def monte_carlo(terms, frequency, draws=DRAWS, seed=SEED):
    """Rejection of every draw. Every term is drawn in every case, so all cases see the same draws."""
    rng = np.random.default_rng(seed)
    return np.array([rejection_dbc(*pulse(Draw.take(rng), terms), frequency, terms) for _ in range(draws)])


def simple_table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


# What the transistor benches read against each term: (term, allocation, figure, run)
LINE_RUN = "line_mismatch, 30 samples at tt, code 12, extracted array, CI run of commit d8038c2"
MEASURED = [
    ("Stage delay", "0.4% sigma", "0.63% median of 30 samples, 0.43% without mismatch", LINE_RUN),
    ("Segment edge", "0.5 ps sigma", "1.89 ps median of 30 samples, 1.27 ps without mismatch", LINE_RUN),
    ("Common segment width", "15 ps", "+7.5 to +9.4 ps", LINE_RUN),
    ("Odd against even width", "1 ps", "-2.7 to +3.0 ps, 0.42 ps without mismatch", LINE_RUN),
    ("Package and extraction", "0.5 dB", "0.27 dB of peak density for 0.4 pF more a drain",
     "output-stage runs with ideal gate pulses, tt (the note on the output stage)"),
    ("Line and tap gates, rejection", "all terms above", "-36.2 dBc median, -30.3 dBc worst of 30", LINE_RUN),
]


def measured_table():
    if not MEASURED:
        return "No transistor run has been compared with this allocation yet."
    return simple_table(["Term", "Allocation", "Measured", "Run"], [list(row) for row in MEASURED])


def document(ideal, long_taps, short_taps, results):
    all_median, all_p99 = results["All terms"]
    plan_median, plan_p99 = results["Planned terms"]
    offsets = (all_median - PLANNED[0], all_p99 - PLANNED[1])
    if max(map(abs, offsets)) <= 0.5:
        agreement = "which this run matches within 0.5 dB"
    else:
        agreement = (f"and this run is {offsets[0]:+.1f} dB and {offsets[1]:+.1f} dB from those figures. Those figures "
                     f"leave out the common width and the package term, and without them this run reads "
                     f"{plan_median:.1f} dBc and {plan_p99:.1f} dBc")
    terms = simple_table(["Term", "Group", "Allocation", "Drawn as"], [
        ["Unit current", "amplitude ratio", f"{UNIT_SIGMA:.2%} sigma", "each of the 54 units, summed into its segment"],
        ["Odd against even amplitude", "amplitude ratio", f"{ODD_EVEN:.0%}", "fixed, odd pulses (OUTP) above even pulses (OUTN)"],
        ["Segment edge", "edge asymmetry", f"{EDGE_SIGMA_S * 1e12:.1f} ps sigma", "each start and each stop, independently"],
        ["Common segment width", "edge asymmetry", f"{WIDTH_S * 1e12:.0f} ps", "fixed, every segment wider by this"],
        ["Odd against even width", "edge asymmetry", f"{ODD_EVEN_WIDTH_S * 1e12:.0f} ps", "fixed, odd segments wider than even ones"],
        ["Stage delay", "tap delay", f"{STAGE_SIGMA:.1%} sigma", "each of the ten stages, summed along the line"],
        ["Calibrated tap scale", "tap delay", f"{abs(TAP_SCALE):.0%}", "worst case, every tap short"],
        ["Package and extraction", "package", f"{TRANSFER_DB:.1f} dB", "fixed, 4 GHz transfer below 1.3 GHz, linear"],
    ])
    figures = simple_table(["Case", "Median (dBc)", "99th percentile (dBc)"],
                           [[name, f"{median:.1f}", f"{p99:.1f}"] for name, (median, p99) in results.items()
                            if name != "Planned terms"])
    measured = measured_table()
    return f""".. Generated by python3 -m uwb_measure.budget. Edit the generator and rerun it, not this page.

Rejection error budget
======================

The emitted pulse is ten segments of 125 ps, with signed weights of 1, 3, 6, 8, 9, 9, 8, 6, 3
and 1 quarter units. Ideal rectangular segments read {ideal:.1f} dBc of side-band rejection, with
the worst side-band point at the 0.96 GHz band edge. Every error term adds a small field in the
side band, and these fields add with their own phases rather than as powers. The budget is
therefore one Monte Carlo run of the pulse with all terms drawn at once
({DRAWS} draws, seed {SEED}). Each draw is a sum of exact rectangles, measured by the same code
that measures the pulser bench.

Terms
-----

{terms}

The odd and even pulses drive opposite halves of the balun, so their amplitude error is
systematic and is applied to every draw. The calibrated tap scale is taken at its worst case
and on the short side, where the search ends. It is also the worse side for the ideal pulse,
which reads {short_taps:.1f} dBc with taps 4% short and {long_taps:.1f} dBc with taps 4% long.

Results
-------

{figures}

The groups do not add exactly. A group alone is measured against the ideal residual, and in the
full run the fields of all groups add to that residual with their own phases, so the full run is
neither the power sum nor the worst sum of the four groups.

With all terms, the median is {all_median:.1f} dBc and the 99th percentile {all_p99:.1f} dBc. The
allocation was set for about {PLANNED[0]:.0f} dBc median and {PLANNED[1]:.1f} dBc at 99%, {agreement}. The
99th percentile of {DRAWS} draws lies between the fourth and fifth worst draws, so it moves by a
few tenths of a dB with the seed. Against the specification's limit of -35 dBc, about
{-35 - all_p99:.1f} dB at the 99th percentile remains for what the budget leaves out, such as the
finite switch edges, the turn-off tail of the mid nodes and the bias kick.

Measured against the budget
---------------------------

{measured}

Rerunning
---------

When you change a term, run ``python3 -m uwb_measure.budget`` from the project root. It prints
each case as it is drawn and rewrites this page. The seed and the number of draws are fixed in the
module, so the page changes only when a term does.
"""


def main():
    parser = argparse.ArgumentParser(description="Rejection error budget of the ideal pulse")
    parser.add_argument("--output", type=Path, default=DOCUMENT, help="page to write")
    arguments = parser.parse_args()
    frequency = frequency_grid()
    nominal = Draw.take(np.random.default_rng(SEED))

    # Measure the ideal pulse and the tap-scale extremes
    ideal = rejection_dbc(*pulse(nominal, ()), frequency)
    long_taps = rejection_dbc(*pulse(nominal, ("tap scale",), tap_scale=abs(TAP_SCALE)), frequency)
    short_taps = rejection_dbc(*pulse(nominal, ("tap scale",), tap_scale=-abs(TAP_SCALE)), frequency)
    print(f"ideal pulse: {ideal:.2f} dBc, taps 4% long {long_taps:.2f} dBc, taps 4% short {short_taps:.2f} dBc")

    # Draw each group alone, then all terms
    results = {"Ideal pulse": (ideal, ideal)}
    planned = tuple(term for term in ALL_TERMS if term not in ("common width", "package transfer"))
    cases = [(f"{name.capitalize()} alone", terms) for name, terms in GROUPS.items()] + [("All terms", ALL_TERMS),
                                                                                        ("Planned terms", planned)]
    for name, terms in cases:
        print(f"drawing {DRAWS} pulses: {name.lower()} ({', '.join(terms)})")
        values = monte_carlo(terms, frequency)
        results[name] = (float(np.median(values)), float(np.percentile(values, 99)))
        print(f"  median {results[name][0]:.2f} dBc, 99th percentile {results[name][1]:.2f} dBc, "
              f"worst {values.max():.2f} dBc")

    text = document(ideal, long_taps, short_taps, results)
    arguments.output.write_text(text)
    print(simple_table(["Case", "Median (dBc)", "99th percentile (dBc)"],
                       [[name, f"{median:.2f}", f"{p99:.2f}"] for name, (median, p99) in results.items()]))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
