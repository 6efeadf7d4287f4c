import os
import subprocess
from pathlib import Path

import numpy as np

KIT_INIT = """set num_threads=1
set ngbehavior=hsa
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
"""


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    Path(folder, ".spiceinit").write_text(KIT_INIT.format(pdk=pdk))


def run(deck, folder, log_name="ngspice.log"):
    """Run ngspice in batch mode in folder; raise on a failed run or an error in its log."""
    folder = Path(folder)
    write_spiceinit(folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / log_name
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=env).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "timestep too small" in line]
    if status != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {status}): {'; '.join(bad[:3]) or 'see ' + str(log)}")
    return text


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path} has no readable variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path} holds complex data, not a transient")
    if len(names) != count:
        raise SimulationError(f"{path} lists {len(names)} variables, header says {count}")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise SimulationError(f"{path} is cut short: {body.size} values for {count} x {points}")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def crossing_times(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    else:
        index = np.flatnonzero((value[:-1] >= 0) & (value[1:] < 0))
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def all_crossings(time, value, level):
    return np.sort(np.concatenate([crossing_times(time, value, level, True),
                                   crossing_times(time, value, level, False)]))


def value_at(time, value, when):
    return np.interp(when, time, value)
