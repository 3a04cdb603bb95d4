#!/usr/bin/env python3
"""Training trace, margin scan and bathtubs of a dobbit_model run folder."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {name: [row[name] for row in rows] for name in rows[0]}


def numbers(values):
    return [float(v) if v != "" else None for v in values]


def training(run, out, label):
    data = columns(run / "training_trace.csv")
    time = numbers(data["time_us"])
    fig, (codes, errors) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for name, colour in (("zp", "tab:orange"), ("zn", "tab:brown"), ("dly", "tab:blue"), ("vref", "tab:green")):
        codes.step(time, numbers(data[name]), where="post", label=name, color=colour, lw=1)
    codes.set_ylabel("code")
    codes.legend(fontsize=8, ncol=4)
    codes.set_title(label, fontsize=9)
    read_time = [t for t, e in zip(time, data["read_errors"]) if e != ""]
    read_errors = [float(e) for e in data["read_errors"] if e != ""]
    errors.plot(read_time, read_errors, ".", ms=2, color="tab:red")
    errors.set_ylabel("wrong bits in the read (of 64)")
    errors.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out / "model_training.png", dpi=120)


def margins(run, out, label):
    data = columns(run / "margin_scan.csv")
    offset = numbers(data["offset_ps"])
    fig, (ber, volts) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for side, colour in (("write", "tab:blue"), ("read", "tab:red")):
        ber.plot(offset, numbers(data[f"{side}_ber_log10"]), color=colour, label=f"{side}, far pad" if side == "write" else "read, slicer")
        volts.plot(offset, numbers(data[f"{side}_worst_margin_mv"]), color=colour)
    ber.axhline(-12, color="gray", lw=0.8, ls="--")
    ber.set_ylim(-40, 0)
    ber.set_ylabel("log10 error-rate estimate")
    ber.legend(fontsize=8)
    ber.set_title(label, fontsize=9)
    volts.axhline(0, color="gray", lw=0.8)
    volts.set_ylabel("worst margin (mV)")
    volts.set_xlabel("sampling offset from the trained point (ps)")
    fig.tight_layout()
    fig.savefig(out / "model_margins.png", dpi=120)


def bathtub(run, out, label):
    phase = columns(run / "margin_scan.csv")
    vref = columns(run / "vref_scan.csv")
    fig, (by_phase, by_vref) = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    offset_ui = [t / 625.0 for t in numbers(phase["offset_ps"])]
    for side, colour, name in (("write", "tab:blue", "write, DRAM"), ("read", "tab:red", "read, slicer")):
        by_phase.plot(offset_ui, numbers(phase[f"{side}_ber_log10"]), color=colour, label=name)
        by_vref.plot(numbers(vref["vref_offset_mv"]), numbers(vref[f"{side}_ber_log10"]), color=colour)
    for axes in (by_phase, by_vref):
        axes.axhline(-12, color="gray", lw=0.8, ls="--")
        axes.grid(alpha=0.3)
    by_phase.set_ylim(-40, 0)
    by_phase.set_ylabel("log10 error probability")
    by_phase.set_xlabel("sampling phase from the trained point (UI)")
    by_phase.legend(fontsize=8)
    by_vref.set_xlabel("threshold from the trained one (mV)")
    fig.suptitle(f"statistical eye, {label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "bathtub.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="output folder of dobbit_model")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    parser.add_argument("--label", default="link model")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    training(args.run, args.out, args.label)
    margins(args.run, args.out, args.label)
    bathtub(args.run, args.out, args.label)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as problem:
        print(f"plot_model: {problem}", file=sys.stderr)
        sys.exit(1)
