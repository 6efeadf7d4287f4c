import argparse
import json
import math
import os
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

from . import model
from .link import GAIN_SHIFT, Impairments, Link, ParameterError, validate
from .recovery import CORRECTION_FRACTION, correction_ui

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
STEP_COUNTS = 328
LAST_COUNTS = 5248
COUNTS = tuple(range(0, LAST_COUNTS + 1, STEP_COUNTS))
COLUMN = "column.json"
TABLE = ROOT / "doc" / "correction_sweep.rst"
WIDTH = 100
DRIFT_UI = 200_000
FIGURES = ("drift_margin_ps", "drift_errors", "sweep_worst_ps", "sweep_worst_delay_ps", "ber_log10", "ber_picks")


class SweepError(ValueError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime


def sweep_point(params, counts, seed, bits=model.BATHTUB_BITS, drift_ui=DRIFT_UI):
    """For one correction: drifting runs with every impairment, the noise-free phase sweep, and the
    error rate at the sweep's worst delay."""
    link = Link(params, Impairments(), GAIN_SHIFT, correction_ui(counts), seed)
    drift = [model.drift_run(link, direction, drift_ui, seed) for direction in (1, -1)]
    offsets, worst = model.phase_sweep(link, seed)
    delay = model.worst_delay(offsets, worst)
    margins = model.pick_margins(link, seed, delay, bits)
    return {"counts": counts, "drift_margin_ps": min(run["margin"] for run in drift) * 1e12,
            "drift_errors": sum(run["errors"] for run in drift), "sweep_worst_ps": float(worst.min()) * 1e12,
            "sweep_worst_delay_ps": delay * 1e12, "ber_log10": model.log_error_rate(*margins, 0.0),
            "ber_picks": len(margins[0])}


def column(params, seed, counts=COUNTS, bits=model.BATHTUB_BITS, drift_ui=DRIFT_UI):
    start = cpu_seconds()
    points = [sweep_point(params, value, seed, bits, drift_ui) for value in counts]
    return {"corner": params["corner"], "seed": seed, "gain_shift": GAIN_SHIFT, "drift_ui": drift_ui,
            "points": points, "model_cpu_s": cpu_seconds() - start}


def commit():
    """The checked-out commit, marked where the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"the commit cannot be read: {error}") from error
    if not head:
        raise SweepError("git names no commit")
    return head + (" with uncommitted changes" if changed else "")


# table

def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{name} must be a finite number, got {value!r}")
    return value


def read_column(path):
    """One corner's column, checked field by field."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise SweepError(f"no column at {path}") from error
    except json.JSONDecodeError as error:
        raise SweepError(f"{path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise SweepError(f"{path} must hold an object")
    for key in ("corner", "commit", "seed", "gain_shift", "drift_ui", "points", "model_cpu_s", "characterise_cpu_s"):
        if key not in data:
            raise SweepError(f"{path} has no {key}")
    if data["corner"] not in CORNERS:
        raise SweepError(f"{path}: unknown corner {data['corner']!r}")
    if not isinstance(data["commit"], str) or not data["commit"]:
        raise SweepError(f"{path}: the commit must be named")
    for key in ("seed", "gain_shift", "drift_ui", "model_cpu_s", "characterise_cpu_s"):
        number(data[key], f"{path}: {key}")
    points = data["points"]
    if not isinstance(points, list) or not points:
        raise SweepError(f"{path}: no points")
    for point in points:
        if not isinstance(point, dict):
            raise SweepError(f"{path}: a point must be an object")
        for key in ("counts", *FIGURES):
            if key not in point:
                raise SweepError(f"{path}: a point has no {key}")
            number(point[key], f"{path}: {key}")
        for key in ("counts", "drift_errors", "ber_picks"):
            if not isinstance(point[key], int):
                raise SweepError(f"{path}: {key} must be whole, got {point[key]!r}")
        if point["ber_picks"] <= 0:
            raise SweepError(f"{path}: the bathtub at {point['counts']} counts has no picks")
    counts = [point["counts"] for point in points]
    if sorted(set(counts)) != counts:
        raise SweepError(f"{path}: the counts must rise without repeats")
    return data


def check_columns(columns):
    """Every corner once, on one commit, seed and gain, at the same corrections."""
    found = [column["corner"] for column in columns]
    if sorted(found) != sorted(CORNERS):
        raise SweepError(f"expected one column each of {', '.join(CORNERS)}, got {', '.join(found) or 'none'}")
    for key in ("commit", "seed", "gain_shift", "drift_ui"):
        if len({column[key] for column in columns}) != 1:
            raise SweepError(f"the columns differ in {key}")
    counts = [[point["counts"] for point in column["points"]] for column in columns]
    if any(values != counts[0] for values in counts):
        raise SweepError("the columns sweep different corrections")
    return sorted(columns, key=lambda column: CORNERS.index(column["corner"]))


def rows(columns):
    """Per correction: counts, each corner's point, the worst corner's margins, and the worst drift margin
    of the correction and its neighbours either side."""
    columns = check_columns(columns)
    table = []
    for index, point in enumerate(columns[0]["points"]):
        points = [column["points"][index] for column in columns]
        table.append({"counts": point["counts"], "points": points,
                      "worst_drift_ps": min(each["drift_margin_ps"] for each in points),
                      "worst_margin_ps": min(each["sweep_worst_ps"] for each in points)})
    for index, row in enumerate(table):
        row["guarded_drift_ps"] = min(other["worst_drift_ps"] for other in table[max(index - 1, 0):index + 2])
    return table


def choose(table):
    """The largest worst-corner drift margin over a correction and its neighbours; then the larger worst-corner
    phase-sweep margin, then the smaller count."""
    if not table:
        raise SweepError("no corrections to choose from")
    best = max(table, key=lambda row: (row["guarded_drift_ps"], row["worst_margin_ps"], -row["counts"]))
    return best["counts"]


def table_text(columns, chosen=None):
    columns = check_columns(columns)
    table = rows(columns)
    chosen = choose(table) if chosen is None else chosen
    if chosen not in [row["counts"] for row in table]:
        raise SweepError(f"{chosen} counts is not in the sweep")
    first = columns[0]
    characterise = ", ".join(f"{column['characterise_cpu_s']:.0f}" for column in columns)
    model_cpu = ", ".join(f"{column['model_cpu_s']:.0f}" for column in columns)
    paragraphs = [
        "The feed-forward recovery subtracts a fixed edge correction from every crossing estimate, because "
        "the linear estimate runs late on an edge with a sharp onset and a slow tail. The correction is a "
        "whole number of counts of 2^-16 UI, which phy_regs holds from reset and the link model uses.",
        f"The table below is generated by ``make correction-sweep`` on commit {first['commit']}. It is model "
        "output on parameters from schematic block simulations at each corner, each corner characterised in "
        "its own run folder. Two runs with 15 ps rms random jitter, 50 ps peak-to-peak deterministic jitter "
        f"and 5 mV rms input noise drift the clock-to-data delay by 1 UI per 10,000 UI over {first['drift_ui']:,} "
        "UI, one each way, and give the worst margin of any pick (drift), with their bit errors where there "
        "are any. The phase sweep moves the delay over one UI in 5 ps steps with no jitter or noise and "
        "gives the worst pick margin (sweep). The error rate is an estimate from the bathtub at the pick with "
        "the same impairments, taken at the delay where the sweep's margin is worst. The loop gain is "
        f"2^-{first['gain_shift']} and the seed is {first['seed']}, the same for every correction.",
        "The chosen value has the largest drift margin at the worst corner, taken as the worst of the value "
        "and its neighbours either side, so that it stays one step away from a correction at which the "
        "margin collapses. A tie would go to the larger sweep margin at the worst corner, and then to the "
        "smaller count. The noise-free sweep alone does not decide, because jitter and noise move the phase "
        "average of the three-level estimate: at some delays the noisy pick lies nearer a crossing than the "
        "sweep shows, and at others further.",
    ]
    lines = ["Edge correction sweep", "=====================", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, WIDTH) + [""]
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Counts",
        "     - UI",
    ]
    for column in columns:
        name = column["corner"].capitalize()
        lines += [f"     - {name} drift, ps", f"     - {name} sweep, ps", f"     - {name} log10 BER"]
    lines += ["     - Worst drift, ps", "     - Worst drift with neighbours, ps", "     - Worst sweep, ps"]
    for row in table:
        mark = " (chosen)" if row["counts"] == chosen else ""
        lines += [f"   * - {row['counts']}{mark}", f"     - {row['counts'] / (1 << CORRECTION_FRACTION):.4f}"]
        for point in row["points"]:
            errors = f" ({point['drift_errors']} errors)" if point["drift_errors"] else ""
            lines += [f"     - {point['drift_margin_ps']:.1f}{errors}", f"     - {point['sweep_worst_ps']:.1f}",
                      f"     - {point['ber_log10']:.1f}"]
        lines += [f"     - {row['worst_drift_ps']:.1f}", f"     - {row['guarded_drift_ps']:.1f}",
                  f"     - {row['worst_margin_ps']:.1f}"]
    picks = sorted({point["ber_picks"] for row in table for point in row["points"]})
    counted = f"{picks[0]}" if len(picks) == 1 else f"{picks[0]} to {picks[-1]}"
    closing = (f"Each bathtub counts {counted} picks. The block simulations took {characterise} "
               f"CPU seconds and the model sweep {model_cpu} CPU seconds at typical, slow and fast.")
    lines += [""] + textwrap.wrap(closing, WIDTH) + [""]
    return "\n".join(lines)


def find_columns(folder):
    paths = sorted(Path(folder).rglob(COLUMN))
    if not paths:
        raise SweepError(f"no {COLUMN} under {folder}")
    return [read_column(path) for path in paths]


# bench

def bench_column(seed):
    """Block simulations at this corner in the run folder, then the sweep on their parameters."""
    from . import characterise

    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SweepError(f"run under signoff: {error.args[0]} is not set") from error
    run_folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "correction_sweep"))
    folder = run_folder / "characterise"
    revision = commit()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    params = validate(characterise.characterise(folder, header, netlist, corner))
    if not any(folder.glob("*/deck.spice")):
        raise SweepError(f"the block simulations ran nowhere in {folder}")
    details = json.loads((folder / "details.json").read_text())
    result = column(params, seed)
    result.update(commit=revision, characterise_cpu_s=number(details.get("cpu_s"), "characterisation CPU"))
    (run_folder / COLUMN).write_text(json.dumps(result, indent=1) + "\n")
    return result


def print_column(result):
    print(f"corner {result['corner']} on commit {result['commit']}, loop gain 2^-{result['gain_shift']}, "
          f"seed {result['seed']}")
    for point in result["points"]:
        suffix = f"{point['counts']:04d}"
        for key in FIGURES:
            print(f"{key}_{suffix} = {point[key]:.6g}")
    print(f"characterise_cpu_s = {result['characterise_cpu_s']:.1f}")
    print(f"model_cpu_s = {result['model_cpu_s']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pecrel.correction_sweep",
        description="edge correction swept on the link model: as a bench, one corner's column; "
                    "with --join, the table of the three corners")
    parser.add_argument("--join", metavar="FOLDER", help="join the columns found under this folder")
    parser.add_argument("--table", default=str(TABLE), help="where --join writes the table")
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    options = parser.parse_args(argv)
    try:
        if options.join:
            columns = find_columns(options.join)
            text = table_text(columns)
            Path(options.table).write_text(text)
            print(text)
            print(f"chosen = {choose(rows(columns))}")
            return 0
        print_column(bench_column(options.seed))
    except (SweepError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
