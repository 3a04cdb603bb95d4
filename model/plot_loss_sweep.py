#!/usr/bin/env python3
"""Write eye and read margin against channel loss, from the table of model/loss_sweep.py."""

import argparse
import pathlib
import sys

import loss_sweep

ROOT = pathlib.Path(__file__).resolve().parent.parent
STYLE = {"tt_25c_1v80": ("tt", "C0"), "ss_125c_1v71": ("ss", "C3"), "ff_m40c_1v89": ("ff", "C2")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots" / "loss_margin.png")
    args = parser.parse_args()
    points = loss_sweep.read_table(args.table)
    run = loss_sweep.trained_params.read_values(args.table.parent / "run.txt")
    label = (f"link model (make loss-sweep, commit {run['commit']})\n"
             f"block figures from the schematic, {int(run['bits']):,} bits a point")
    limit = loss_sweep.eye_limit_mv()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (eye, margin) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in sorted({point["corner"] for point in points}, key=lambda c: list(STYLE).index(c)):
        name, colour = STYLE[corner]
        mine = sorted((p for p in points if p["corner"] == corner), key=lambda p: p["loss_db"])
        trained = [p for p in mine if p["trained"]]
        eye.plot([p["loss_db"] for p in trained], [p["write_eye_mv"] for p in trained], "o-", color=colour,
                 label=name)
        margin.plot([p["loss_db"] for p in trained], [p["read_margin_mv"] for p in trained], "o-", color=colour,
                    label=name)
        wrong = [p for p in trained if p["long_errors"]]
        for axis, figure_name in ((eye, "write_eye_mv"), (margin, "read_margin_mv")):
            axis.plot([p["loss_db"] for p in wrong], [p[figure_name] for p in wrong], "o", color=colour,
                      markerfacecolor="white", zorder=5)
        failed = [p["loss_db"] for p in mine if not p["trained"]]
        if failed:
            margin.plot(failed, [0.0] * len(failed), "x", color=colour, label=f"{name}, not trained")
    eye.plot([], [], "o", color="0.3", markerfacecolor="white", label="errors in the long run")
    eye.axhline(limit, color="k", linestyle="--", linewidth=1)
    eye.axvline(loss_sweep.SPEC_LOSS_DB, color="0.6", linewidth=1)
    margin.axvline(loss_sweep.SPEC_LOSS_DB, color="0.6", linewidth=1)
    eye.set_ylabel("far-pad write eye (mV)")
    margin.set_ylabel("worst read margin\nat the trained point (mV)")
    margin.set_xlabel("route loss at 800 MHz (dB)")
    eye.legend(loc="upper right", fontsize=8)
    eye.grid(alpha=0.3)
    margin.grid(alpha=0.3)
    eye.set_title(label, fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (loss_sweep.SweepError, loss_sweep.trained_params.CaseError, KeyError) as problem:
        print(f"plot_loss_sweep: {problem}", file=sys.stderr)
        sys.exit(1)
