#!/usr/bin/env python3
# ============================================================================
# lock_worst.py : lock runs at the model's worst trim code
# ============================================================================

import argparse
import math
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]

CONFIG  = "signoff/pilotpump.toml"
CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
ENDS_MV = (600, 2400)
FIGURE  = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
PARAM   = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)


class LockWorstError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------
def figures(*paths):
    """Printed "name = value" lines of one or more logs."""
    found = {}
    for path in paths:
        if not path.is_file():
            raise LockWorstError(f"{path} is missing")
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = match.group(2)
    return found


def number(found, name, where):
    if name not in found:
        raise LockWorstError(f"{where} printed no {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise LockWorstError(f"{where}: {name} is not a number: {found[name]!r}") from None
    if not math.isfinite(value):
        raise LockWorstError(f"{where}: {name} is not finite: {found[name]!r}")
    return value


def only(paths, what):
    paths = sorted(paths)
    if len(paths) != 1:
        raise LockWorstError(f"{len(paths)} {what}, expected one: {[str(path) for path in paths]}")
    return paths[0]


def model_figures(folder, corner):
    """Worst code, residual and spur at each end from a model bench run."""
    log = only(pathlib.Path(folder).glob(f"**/spec/model/{corner}/command.log"),
               f"model bench logs for {corner} under {folder}")
    found = figures(log)
    ends = {}
    for millivolts in ENDS_MV:
        code = number(found, f"worst_code_{millivolts}", log)
        if code != int(code) or not 0 <= code <= 31:
            raise LockWorstError(f"{log}: worst_code_{millivolts} is no trim code: {code}")
        ends[millivolts] = dict(code=int(code), residual_pct=number(found, f"worst_residual_{millivolts}_pct", log),
                                model_dbc=number(found, f"spur_worst_{millivolts}_dbc", log))
    return ends


def deck_parameter(text, name):
    """Value that the last .param line of a deck gives a parameter."""
    value = None
    for line in text.splitlines():
        match = PARAM.match(line)
        if match:
            for assignment in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1)):
                if assignment.group(1).lower() == name:
                    value = assignment.group(2)
    if value is None:
        raise LockWorstError(f"the deck sets no {name}")
    return value


def lock_figures(folder, code, vtune):
    """Lock bench figures of one run, after checking its deck's code and VTUNE."""
    run = only(pathlib.Path(folder).glob("spec/lock/*/run.sp"), f"lock decks under {folder}")
    text = run.read_text()
    for name, wanted in (("code", code), ("vtune0", vtune)):
        given = deck_parameter(text, name)
        try:
            matches = float(given) == float(wanted)
        except ValueError:
            matches = False
        if not matches:
            raise LockWorstError(f"{run}: {name} is {given}, not {wanted}")
    found = figures(run.parent / "run.log", run.parent / "post.log")
    names = ("spur_current_dbc", "spur_ripple_dbc", "mean_phase_error_ps", "phase_error_ps")
    return {name: number(found, name, run.parent) for name in names}


# ----------------------------------------------------------------------------
# Runs, two at a time
# ----------------------------------------------------------------------------
def run_all(commands, jobs, log):
    """Run each command, at most jobs at once.

    Each run is judged by the figures it leaves, not by its exit status,
    since a lock run at a 3 % residual may miss the lock row's 50 ps."""
    waiting = list(commands)
    running = []
    while waiting or running:
        while waiting and len(running) < jobs:
            command = waiting.pop(0)
            print(f"lock_worst: {' '.join(command)}", flush=True)
            running.append(subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT))
        time.sleep(5)
        running = [process for process in running if process.poll() is None]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table(rows):
    lines = ["| Corner | VTUNE (V) | Code | Residual (%) | Spur, current (dBc) | Spur, ripple (dBc) "
             "| Mean error (ps) | Peak error (ps) | Model (dBc) | Current less model (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "error" in row:
            lines.append(f"| {row['corner']} | {row['vtune']} | {row['code']} | {row['residual_pct']:+.3f} "
                         f"| failed: {row['error']} | | | | {row['model_dbc']:.2f} | |")
            continue
        lines.append(f"| {row['corner']} | {row['vtune']} | {row['code']} | {row['residual_pct']:+.3f} "
                     f"| {row['spur_current_dbc']:.2f} | {row['spur_ripple_dbc']:.2f} "
                     f"| {row['mean_phase_error_ps']:+.2f} | {row['phase_error_ps']:.2f} "
                     f"| {row['model_dbc']:.2f} | {row['spur_current_dbc'] - row['model_dbc']:+.2f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="lock bench at both VTUNE ends at the model's worst trim code")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--model", help="folder of model bench runs; without it the model bench runs first")
    parser.add_argument("--ends", default=",".join(str(mv) for mv in ENDS_MV), help="VTUNE ends in mV")
    parser.add_argument("--out", default="build/lock_worst")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    ends = [int(mv) for mv in args.ends.split(",") if mv]
    if not corners or any(mv not in ENDS_MV for mv in ends) or not ends:
        raise LockWorstError(f"corners {args.corners!r} and ends {args.ends!r} name nothing to run")
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    with open(out / "runs.log", "w") as log:
        # model bench first, where no run is given
        model_folder = args.model
        if model_folder is None:
            model_folder = out / "model"
            run_all([["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(model_folder / corner)]
                     for corner in corners], args.jobs, log)
        worst = {corner: model_figures(model_folder, corner) for corner in corners}

        # lock bench at each end
        cases = [(corner, mv) for corner in corners for mv in ends]
        folders = {case: out / f"{case[0]}_{case[1] / 1000:.1f}" for case in cases}
        run_all([["signoff", "sim", CONFIG, "lock", "--corner", corner, "--at", f"vtune0={mv / 1000:.1f}",
                  "--at", f"code={worst[corner][mv]['code']}", "--out", str(folders[(corner, mv)])]
                 for corner, mv in cases], args.jobs, log)

    rows = []
    for corner, mv in cases:
        row = dict(corner=corner, vtune=f"{mv / 1000:.1f}", **worst[corner][mv])
        try:
            row.update(lock_figures(folders[(corner, mv)], row["code"], mv / 1000))
        except LockWorstError as error:
            row["error"] = str(error)
        rows.append(row)
    print(table(rows))
    (out / "table.md").write_text(table(rows) + "\n")
    if any("error" in row for row in rows):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except LockWorstError as error:
        print(f"lock_worst: {error}", file=sys.stderr)
        sys.exit(1)
