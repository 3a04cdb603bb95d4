#!/usr/bin/env python3
"""Link model against channel loss at each corner: training, write eye and read margin."""

import argparse
import csv
import math
import pathlib
import subprocess
import sys
import tomllib

import channel_cases
import trained_params

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "dobbit_model"
LIMITS = ROOT / "signoff" / "dobbit.limits.toml"
WORK = ROOT / "build" / "loss_sweep"
LOSSES = tuple(range(8, 15))
SPEC_LOSS_DB = 10.0
COLUMNS = ("loss_db", "corner", "trained", "write_eye_mv", "read_margin_mv", "long_errors", "long_bits")


class SweepError(Exception):
    pass


def eye_limit_mv(path=LIMITS):
    """The far-pad write eye row's minimum, from the locked limits."""
    try:
        limits = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise SweepError(f"cannot read {path}: {problem}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == "write_eye_height"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise SweepError(f"{path} holds no single write_eye_height row with a minimum")
    return float(rows[0]["min"])


def number(values, name, origin):
    if name not in values:
        raise SweepError(f"{origin} has no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise SweepError(f"{origin}: {name} = {values[name]} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{origin}: {name} is not finite")
    return value


def read_margin_mv(path):
    """Worst read margin at the trained sampling point, the offset-0 row of margin_scan.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as problem:
        raise SweepError(f"cannot read {path}: {problem.strerror}") from None
    at_zero = [row for row in rows if row.get("offset_ps") not in (None, "") and float(row["offset_ps"]) == 0.0]
    if len(at_zero) != 1:
        raise SweepError(f"{path} has {len(at_zero)} rows at offset 0, not one")
    return number(at_zero[0], "read_worst_margin_mv", path)


def sweep_point(folder, loss_db, corner):
    """Figures of one model run folder; a link that did not train has its figures as None."""
    folder = pathlib.Path(folder)
    log = trained_params.read_log_values(folder / "model.log")
    if log.get("training_ok") not in ("0", "1"):
        raise SweepError(f"{folder / 'model.log'} does not say training_ok = 0 or 1")
    point = {"loss_db": float(loss_db), "corner": corner, "trained": log["training_ok"] == "1",
             "write_eye_mv": None, "read_margin_mv": None, "long_errors": None, "long_bits": None}
    if point["trained"]:
        origin = folder / "model.log"
        point["write_eye_mv"] = number(log, "model_write_eye_mv", origin)
        point["long_errors"] = int(number(log, "long_errors", origin))
        point["long_bits"] = int(number(log, "long_bits", origin))
        point["read_margin_mv"] = read_margin_mv(folder / "margin_scan.csv")
    return point


def passes(point, limit_mv):
    return (point["trained"] and point["long_errors"] == 0 and point["write_eye_mv"] is not None
            and point["write_eye_mv"] >= limit_mv)


def largest_passing(points, limit_mv):
    """{corner: largest loss} over the swept losses, counting up from the lowest while every loss
    passes, and the smallest of them over the corners. None where the lowest loss fails."""
    corners = sorted({point["corner"] for point in points})
    losses = sorted({point["loss_db"] for point in points})
    if not corners:
        raise SweepError("the sweep holds no point")
    found = {}
    for corner in corners:
        mine = {point["loss_db"]: point for point in points if point["corner"] == corner}
        if len(mine) != len([p for p in points if p["corner"] == corner]):
            raise SweepError(f"a loss is given twice at {corner}")
        missing = [loss for loss in losses if loss not in mine]
        if missing:
            raise SweepError(f"{corner} lacks the losses {missing}")
        best = None
        for loss in losses:
            if not passes(mine[loss], limit_mv):
                break
            best = loss
        found[corner] = best
    values = list(found.values())
    overall = None if any(value is None for value in values) else min(values)
    return found, overall


def write_table(points, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for point in sorted(points, key=lambda p: (p["loss_db"], p["corner"])):
            writer.writerow(["" if point[name] is None else
                             (int(point[name]) if name == "trained" else point[name]) for name in COLUMNS])


def read_table(path):
    """Points of a table written by write_table."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise SweepError(f"{path} has columns {reader.fieldnames}, not {list(COLUMNS)}")
            rows = list(reader)
    except OSError as problem:
        raise SweepError(f"cannot read {path}: {problem.strerror}") from None
    if not rows:
        raise SweepError(f"{path} holds no point")
    points = []
    for row in rows:
        if row["trained"] not in ("0", "1"):
            raise SweepError(f"{path}: trained = {row['trained']} is not 0 or 1")
        point = {"loss_db": number(row, "loss_db", path), "corner": row["corner"], "trained": row["trained"] == "1"}
        for name in ("write_eye_mv", "read_margin_mv", "long_errors", "long_bits"):
            if row[name] == "":
                if point["trained"]:
                    raise SweepError(f"{path}: a trained point at {point['loss_db']} dB has no {name}")
                point[name] = None
            else:
                point[name] = number(row, name, path)
        points.append(point)
    return points


def run_models(jobs, count, bits):
    """Runs the model on every (params, folder, rzq) of jobs, count at a time."""
    if not MODEL.is_file():
        raise SweepError(f"{MODEL} is missing: run make model")
    waiting, running = list(jobs), []
    while waiting or running:
        while waiting and len(running) < count:
            params, folder, rzq = waiting.pop(0)
            folder.mkdir(parents=True, exist_ok=True)
            log = open(folder / "model.log", "w")
            process = subprocess.Popen([str(MODEL), "--params", str(params), "--out", str(folder), "--rzq", rzq,
                                        "--bits", str(bits)], stdout=log, stderr=subprocess.STDOUT)
            running.append((process, log, folder))
        process, log, folder = running.pop(0)
        status = process.wait()
        log.close()
        # status 3 is a link that did not train, which the point records
        if status not in (0, 3):
            raise SweepError(f"the link model failed with status {status}, see {folder / 'model.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--losses", type=float, nargs="+", default=list(LOSSES), help="route losses at 800 MHz, dB")
    parser.add_argument("--bits", type=int, default=1000000, help="bits of each long run")
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once")
    parser.add_argument("--out", type=pathlib.Path, default=WORK, help="folder for the runs and the table")
    args = parser.parse_args()
    limit = eye_limit_mv()

    jobs, where = [], []
    for loss in args.losses:
        folder = args.out / f"loss_{loss:g}db"
        options = ("--loss-db", f"{loss:g}")
        channel_cases.fit_channel(options, folder / "channel.spice")
        steps = channel_cases.channel_steps(folder, folder / "channel.spice")
        for corner in channel_cases.CORNERS:
            base = channel_cases.CASES_DIR / f"params_{corner}.txt"
            params = folder / f"params_{corner}.txt"
            params.write_text(channel_cases.case_text(base, steps, f"the channel of chan/fit.py {' '.join(options)}"))
            rzq = trained_params.read_values(params)[channel_cases.RZQ]
            jobs.append((params, folder / corner, rzq))
            where.append((folder / corner, loss, corner))
    run_models(jobs, max(1, args.jobs), args.bits)

    points = [sweep_point(folder, loss, corner) for folder, loss, corner in where]
    write_table(points, args.out / "loss_sweep.csv")
    (args.out / "run.txt").write_text(f"commit = {trained_params.commit()}\nbits = {args.bits}\n")
    for point in points:
        shown = {name: ("not trained" if point[name] is None else point[name]) for name in COLUMNS}
        print(f"{point['loss_db']:g} dB {point['corner']}: write eye {shown['write_eye_mv']} mV, "
              f"read margin {shown['read_margin_mv']} mV, errors {shown['long_errors']} in {shown['long_bits']}")
    found, overall = largest_passing(points, limit)
    for corner, loss in found.items():
        print(f"largest_loss_db_{corner} = {'none' if loss is None else f'{loss:g}'}")
    print(f"table: {trained_params.display(args.out / 'loss_sweep.csv')}, commit {trained_params.commit()}")
    if overall is None:
        print(f"loss_margin: the lowest swept loss does not train with a {limit:g} mV write eye at every corner")
        return 3
    print(f"largest_loss_db = {overall:g}")
    print(f"loss_margin_db = {overall - SPEC_LOSS_DB:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, channel_cases.CaseError, trained_params.CaseError) as problem:
        print(f"loss_sweep: {problem}", file=sys.stderr)
        sys.exit(1)
