"""Runs a bench's post script on a run folder, as the sign-off runs it, and reads its figures."""
import subprocess
import sys


def run(script, folder):
    """Return the script's exit code and the figures it printed as 'name = value' lines."""
    result = subprocess.run([sys.executable, script, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return result.returncode, figures
