#!/usr/bin/env python3
# Trim search bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from uwb_measure.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

TARGET_S = 1.25e-9
SWEEP_PERIOD_NS = 40
SWEEP_HIGH_NS = 5
RAMP_NS = 200
FIRST_LAUNCH_NS = 300
CLOCK_NS = 100
LOOP_CYCLES = 24
IREF_UA = 100
SWEEP_RELTOL = "1e-3"
LOOP_RELTOL = "1e-3"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open input file|"
                    r"mismatched XSPICE|no such vector|is not available|failed!?$", re.M)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"calibration: {', '.join(missing)} not set; run this bench through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def logic_netlist(folder):
    """The d_cosim wrapper with its model file linked into the run folder, as ngspice lowers the case of the path."""
    link = folder / "cal_sar.vvp"
    target = ROOT / "build/rtl/cal_sar.vvp"
    if not target.is_file():
        sys.exit(f"calibration: {target} is missing; run make rtl")
    link.unlink(missing_ok=True)
    link.symlink_to(target)
    text = (ROOT / "spice/cal_sar_logic.spice").read_text()
    if "$ROOT/build/rtl/cal_sar.vvp" not in text:
        sys.exit("calibration: the model line of cal_sar_logic no longer names $ROOT/build/rtl/cal_sar.vvp")
    path = folder / "cal_sar_logic.spice"
    path.write_text(text.replace("$ROOT/build/rtl/cal_sar.vvp", "./cal_sar.vvp"))
    return path


def common(header, netlist, vdd, array):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if array:
        pa = f'.include "{ROOT}/spice/pa_array.spice"'
    else:
        # PULSE_EN is low and the bias has settled, so the switch gates sit at 0 V and the bias gates draw no
        # current: the sweep leaves the array's 208 devices out (85 s to 53 s for three launches at tt)
        pa = (".subckt pa_array P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 VBN VCAS OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 VSSP\n"
              ".ends pa_array")
    return f""".include "{header}"
.include "{netlist}"
.include "{kit}"
.include "{ROOT}/spice/delay_line.spice"
{pa}
.include "{ROOT}/spice/uwb_pulser.spice"
.param supply={vdd}

* generator, drains held at the supply through the balun's DC path
xdut launch ref iref t0 t1 t2 t3 t4 pulse_en cal_en early outp outn vddl 0 vddd 0 0 uwb_pulser
rdp outp vdd_board 2
rdn outn vdd_board 2
xearly early_rx_load early vddd 0 sg13g2_buf_1
"""


def sweep_deck(header, netlist, vdd, codes=range(32)):
    """One launch at each code, 0 to 31 or the codes given, after one launch to settle, with the trim bits set by kit
    buffers.

    A switch that turns on while a starved node is held only by its reset pMOS dumps the charge of its floating
    plate onto that node and can send a false edge down the line, so each new code is applied 4.5 ns after a
    launch, while every starved node is held low by its switch and starving stack. The line
    takes up to 30 ns to recover after LAUNCH falls at ss_hot, so LAUNCH is high for 5 ns of each 40 ns.

    The sweep runs at reltol 1e-3, as the search does. Against 1e-4 it reads the ten-stage delay 2.6 to 3.6 ps
    longer and the step between codes within 0.1 ps, in half the time (tt, codes 0 and 1, scratch runs of this
    deck).
    """
    period = SWEEP_PERIOD_NS
    lines = [f"* trim sweep at {vdd} V", common(header, netlist, vdd, array=False), f".option reltol={SWEEP_RELTOL}"]
    lines.append("vboard vdd_board 0 {supply}\nrsl vdd_board vddl 0.5\nrsd vdd_board vddd 0.5")
    lines.append(f"iref vdd_board iref {IREF_UA}u\n")
    codes = list(codes)
    for bit in range(5):
        points = [f"0 {vdd if codes[0] >> bit & 1 else 0:g}"]
        for number, code in enumerate(codes[1:], 1):
            level = vdd if code >> bit & 1 else 0
            start = (number + 1) * period + 4.5
            points.append(f"{start:g}n {points[-1].split()[-1]} {start + 0.1:g}n {level:g}")
        lines.append(f"vtrim{bit} trim_src{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rtrim{bit} trim_src{bit} trim_in{bit} 1k")
        lines.append(f"xtrim{bit} t{bit} trim_in{bit} vddd 0 sg13g2_buf_2")
    lines.append("vpen pen_src 0 0\nrpen pen_src pen_in 1k\nxpen pulse_en pen_in vddd 0 sg13g2_buf_2")
    lines.append("vcen cen_src 0 {supply}\nrcen cen_src cen_in 1k\nxcen cal_en cen_in vddd 0 sg13g2_buf_2")
    lines.append(f"vlaunch launch_src 0 pulse(0 {{supply}} {period}n 50p 50p {SWEEP_HIGH_NS - 0.05:g}n {period}n)")
    lines.append("rlaunch launch_src launch 50")
    lines.append(f"vref ref_src 0 pulse(0 {{supply}} {period + TARGET_S * 1e9:g}n 50p 50p {SWEEP_HIGH_NS - 0.05:g}n {period}n)")
    lines.append("rref ref_src ref 50")
    stop = (len(codes) + 2) * period
    lines.append(f".tran 1p {stop}n 0 1n")
    for number, code in enumerate(codes):
        lines.append(f".meas tran delay{code} trig v(xdut.xline.q0) val={{supply/2}} rise={number + 2} "
                     f"targ v(xdut.xline.q10) val={{supply/2}} rise={number + 2}")
        lines.append(f".meas tran early{code} find v(early) at={(number + 2) * period + period * 0.6:g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, vdd, logic):
    """The search from a supply ramp, reset released as the ramp ends, the logic in d_cosim.

    The array stays in, as its gate capacitance slows the settling of the bias. The search runs at reltol 1e-3,
    as in the pulser bench before PULSE_EN: against 1e-4 the ten-stage delay reads 2.6 to 3.6 ps longer, a tenth
    of a trim step, and the run takes half the time.
    """
    stop = FIRST_LAUNCH_NS + LOOP_CYCLES * CLOCK_NS
    ramp = f"pwl(0 0 10n 0 {10 + RAMP_NS}n {{supply}})"
    lines = [f"* trim search at {vdd} V", common(header, netlist, vdd, array=True), f'.include "{logic}"',
             f".option reltol={LOOP_RELTOL}"]
    lines.append(f"vboard vdd_board 0 {ramp}\nrsl vdd_board vddl 0.5\nrsd vdd_board vddd 0.5")
    lines.append(f"iref vdd_board iref pwl(0 0 10n 0 {10 + RAMP_NS}n {IREF_UA}u)")
    lines.append(f"vrst rst_src 0 pwl(0 0 {10 + RAMP_NS}n 0 {11 + RAMP_NS}n {{supply}})\nrrst rst_src rstn 1k")
    lines.append("rovr ovr_src 0 10k")
    lines.append(f"vlaunch launch_src 0 pulse(0 {{supply}} {FIRST_LAUNCH_NS}n 50p 50p {CLOCK_NS / 2 - 0.05:g}n {CLOCK_NS}n)")
    lines.append("rlaunch launch_src launch 50")
    lines.append(f"vref ref_src 0 pulse(0 {{supply}} {FIRST_LAUNCH_NS + TARGET_S * 1e9:g}n 50p 50p {CLOCK_NS / 2 - 0.05:g}n {CLOCK_NS}n)")
    lines.append("rref ref_src ref 50")
    lines.append("xlogic launch rstn early ovr_src ovr_src ovr_src ovr_src ovr_src ovr_src t4 t3 t2 t1 t0 pulse_en cal_en cal_done "
                 "vddd 0 cal_sar_logic")
    lines.append(f".tran 1p {stop}n 0 1n")
    lines.append(".control\nset xtrtol=7\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=15")
    lines.append("let clk = v(launch)\nlet rst = v(rstn)\nlet done = v(cal_done)")
    lines.append("let b0 = v(t0)\nlet b1 = v(t1)\nlet b2 = v(t2)\nlet b3 = v(t3)\nlet b4 = v(t4)")
    lines.append("wrdata loop.txt clk rst done b0 b1 b2 b3 b4\n.endc\n.end")
    return "\n".join(lines) + "\n"


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"calibration: running {deck.name}", flush=True)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(folder, name, process):
    log = process.communicate()[0]
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        sys.exit(f"calibration: {name}.sp failed ({found[0].strip() if found else f'exit {process.returncode}'}); "
                 f"see {folder / (name + '.log')}")
    return log


def measured(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        sys.exit(f"calibration: the log has no value for {name}")
    return float(match[1])


def main():
    folder, header, netlist, vdd = environment()

    # Sweep every code and close the loop with the logic, in two runs side by side
    sweep = start(folder, "sweep", sweep_deck(header, netlist, vdd))
    loop = start(folder, "loop", loop_deck(header, netlist, vdd, logic_netlist(folder)))
    try:
        log = finish(folder, "sweep", sweep)
    except SystemExit:
        loop.kill()
        raise
    delays = [measured(log, f"delay{code}") for code in range(32)]
    early = [measured(log, f"early{code}") > vdd / 2 for code in range(32)]
    best = min(range(32), key=lambda code: abs(delays[code] - TARGET_S))
    steps = [(after - before) / before * 100 for before, after in zip(delays, delays[1:])]
    print(f"calibration: ten-stage delay {delays[0] * 1e9:.4f} ns at code 0, {delays[-1] * 1e9:.4f} ns at code 31")
    print(f"calibration: best code {best} at {delays[best] * 1e9:.4f} ns; EARLY read {''.join('1' if e else '0' for e in early)}")

    # Read the search
    finish(folder, "loop", loop)
    try:
        wave = read_wrdata(folder / "loop.txt", ["clk", "rst", "done", "b0", "b1", "b2", "b3", "b4"])
    except WaveformError as error:
        sys.exit(f"calibration: {error}")
    time = wave["time"]
    released = crossings(time, wave["rst"], vdd / 2)
    finished = crossings(time, wave["done"], vdd / 2)
    if len(released) == 0 or len(finished) == 0:
        sys.exit("calibration: reset was never released or CAL_DONE never rose")
    falls = crossings(time, wave["clk"], vdd / 2, rising=False)
    cycles = int(sum(1 for t in falls if released[0] < t <= finished[0] + 1e-9))
    code = sum(1 << bit for bit in range(5) if wave[f"b{bit}"][-1] > vdd / 2)
    print(f"calibration: search ended on code {code} after {cycles} cycles")

    # Report
    print(f"code_error = {abs(code - best)}")
    print(f"cycles = {cycles}")
    print(f"best_code = {best}")
    print(f"chosen_code = {code}")
    print(f"ten_stage_delay_ns = {delays[code] * 1e9:.5f}")
    print(f"ten_stage_error_pct = {(delays[code] / TARGET_S - 1) * 100:.4f}")
    print(f"trim_step_pct = {steps[min(code, 30)]:.4f}")
    print(f"trim_step_min_pct = {min(steps):.4f}")


if __name__ == "__main__":
    main()
