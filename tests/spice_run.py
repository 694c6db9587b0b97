# ----------------------------------------------------------------------------
# spice_run.py                 runs a small ngspice deck for the tests
# ----------------------------------------------------------------------------
import re
import subprocess


def run(deck, folder):
    """Run a deck in batch mode; return {name: value} of the measures and the log."""
    path = folder / "test.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", log):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            pass
    return values, log
