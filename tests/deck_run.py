import os
import re
import subprocess

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|\bfailed\b")
NUMBER = r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)"


class BenchError(RuntimeError):
    pass


def run_deck(deck, folder, whole_line=False):
    """ngspice on folder/deck.sp; every printed 'name = number', or BenchError on a failed run."""
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    found = FAILURE.search(log)
    if done.returncode or found:
        raise BenchError(f"{deck}: ngspice exit {done.returncode}" + (f", {found[0]!r} in its log" if found else ""))
    values = {}
    for name, number in re.findall(NUMBER + (r"\s*$" if whole_line else ""), log, re.I):
        values.setdefault(name.lower(), []).append(float(number))
    return values
