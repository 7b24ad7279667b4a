"""Running a bench's post script as signoff does, for the tests of the post scripts"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder, vdd):
    """The finished process and its figures (name to float) of benches/script on a run folder."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=120)
    print(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures
