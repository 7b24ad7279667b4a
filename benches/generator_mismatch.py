#!/usr/bin/env python3
# Whole generator for the mismatch record

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402
import model  # noqa: E402
import pulse_post  # noqa: E402
from uwb_measure import WaveformError, crossings, read_wrdata  # noqa: E402
from uwb_measure.mismatch import NetlistError, cascodes  # noqa: E402
from uwb_measure.segments import DRAINS  # noqa: E402

TAPS = [f"tap{k}" for k in range(11)]
TRIMS = [f"trim{bit}" for bit in range(5)]
COLUMNS = ["clk", "done"] + TAPS + list(DRAINS) + TRIMS
WINDOW_LEAD_S = 1e-9
WINDOW_SPAN_S = 6e-9


def channel_current(instance, array="xdut.xpa"):
    """The save name of a cascode's channel current inside an array instance."""
    return f"@n.{array}.{instance}.nsg13_lv_nmos[ids]"


def drain_sums(devices, array="xdut.xpa", prefix=""):
    """Save lines for every cascode's channel current and a control block that sums them by drain, left open."""
    lines = [".save " + " ".join(channel_current(name, array) for name in devices[drain]) for drain in DRAINS]
    lines.append(".control")
    for drain in DRAINS:
        total = prefix + drain
        lines.append(f"let {total} = 0*time")
        lines.extend(f"let {total} = {total} + {channel_current(name, array)}" for name in devices[drain])
    return lines


def generator_deck(header, netlist, logic, devices):
    """The pulser bench with this bench's includes, and the taps, trim bits and each PA's drain currents written.

    The PSP model reports ids along the channel in its own forward direction, which it takes from the bias, so a
    cascode drawn with source and drain swapped reads a positive current as well and every term adds.
    """
    generator = (ROOT / "benches/generator.spi").read_text()
    generator, count = re.subn(r"(?m)^\.include \.\./spice/(pa_array|cal_sar_logic)\.spice\n", "", generator)
    if count != 2:
        sys.exit("generator_mismatch: generator.spi no longer includes pa_array and cal_sar_logic")
    generator = generator.replace(".include ../spice/", f".include {ROOT}/spice/")
    pulser = (ROOT / "benches/pulser.sp").read_text()
    if ".include generator.spi" not in pulser or not pulser.rstrip().endswith(".end"):
        sys.exit("generator_mismatch: pulser.sp no longer includes generator.spi or ends with .end")
    body = pulser.replace(".include generator.spi", generator, 1).rstrip()[:-len(".end")]
    _, rest = body.split("\n", 1)
    includes = (f'.include "{header}"\n.include "{netlist}"\n.include "{model.kit_cells()}"\n'
                f'.include "{logic}"\n')

    # Save the trim bits and sum each PA's drain
    lines = [".save " + " ".join(f"v(t{bit})" for bit in range(5))] + drain_sums(devices)
    lines.extend(f"let tap{k} = v(xdut.xline.q{k})" for k in range(11))
    lines.extend(f"let trim{bit} = v(t{bit})" for bit in range(5))
    lines.append("wrdata generator_raw.txt " + " ".join(COLUMNS))
    lines.append(".endc")
    return (f"* whole generator with each PA's drain currents, calibrated by its own search\n{includes}{rest}\n"
            + "\n".join(lines) + "\n.end\n")


def emitted_launches(folder, vdd):
    """The two launches after CAL_DONE, as the pulser's post script finds them."""
    wave = read_wrdata(folder / "pulser.txt", ["done", "clk"])
    done = crossings(wave["time"], wave["done"], vdd / 2)
    if done.size == 0:
        raise WaveformError("CAL_DONE never rises")
    launches = crossings(wave["time"], wave["clk"], vdd / 2)
    launches = launches[launches > done[0]][:2]
    if launches.size < 2:
        raise WaveformError(f"{launches.size} of two launches follow CAL_DONE")
    return launches


def write_emission(folder, vdd, launches):
    """Keep the rows around the emitted launches, and return the code held at the first."""
    raw = folder / "generator_raw.txt"
    wave = read_wrdata(raw, COLUMNS)
    time = wave["time"]
    keep = np.zeros(time.size, dtype=bool)
    for launch in launches:
        keep |= (time >= launch - WINDOW_LEAD_S) & (time <= launch + WINDOW_SPAN_S)
    names = ["time"] + COLUMNS
    table = np.column_stack([wave[name][keep] for name in names])
    with (folder / "emission.txt").open("w") as out:
        out.write(f"# Emitted launches at {', '.join(f'{launch * 1e9:.4f}' for launch in launches)} ns; drains in A\n")
        out.write(" ".join(names) + "\n")
        np.savetxt(out, table, fmt="%.15e")
    raw.unlink()
    at_launch = [float(np.interp(launches[0], time, wave[name])) for name in TRIMS]
    return sum(1 << bit for bit, level in enumerate(at_launch) if level > vdd / 2)


def main():
    folder, header, netlist, vdd = calibration.environment()
    try:
        devices = cascodes(Path(netlist).read_text())
    except NetlistError as error:
        sys.exit(f"generator_mismatch: {error}")
    print(f"generator_mismatch: {sum(map(len, devices.values()))} cascodes on six drains")

    # Run the generator from its supply ramp
    logic = calibration.logic_netlist(folder)
    deck = folder / "generator.sp"
    deck.write_text(generator_deck(header, netlist, logic, devices))
    print(f"generator_mismatch: running {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "generator.log").write_text(log)
    found = calibration.ERRORS.search(log)
    if result.returncode != 0 or found:
        sys.exit(f"generator_mismatch: generator.sp failed ({found[0].strip() if found else f'exit {result.returncode}'});"
                 f" see {folder / 'generator.log'}")

    # Measure the pulses and keep the emitted launches
    try:
        figures = pulse_post.measure(folder, vdd)
        launches = emitted_launches(folder, vdd)
        code = write_emission(folder, vdd, launches)
    except (WaveformError, pulse_post.RunError) as error:
        sys.exit(f"generator_mismatch: cannot measure the run: {error}")
    if "rejection_dbc" not in figures:
        sys.exit("generator_mismatch: the run holds no calibrated pulse")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"chosen_code = {code}")


if __name__ == "__main__":
    main()
