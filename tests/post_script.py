"""Runner shared by the post-script tests."""

import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def run_post(script, folder):
    """Run a bench's post script on a folder and collect every figure it prints."""
    result = subprocess.run([sys.executable, str(BENCHES / script), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result.returncode, figures
