#!/usr/bin/env python3
"""Eye plots of a lane run: far-pad write eye and controller-pad read eye."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import run_lane

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    return {name: data[:, i] for i, name in enumerate(names)}


def fold(ax, time, volts, t0, bits, label, vref):
    ui = run_lane.UI
    for k in range(bits):
        start = t0 + (k - 0.5) * ui
        window = (time >= start) & (time <= start + 2 * ui)
        ax.plot((time[window] - start) / ui - 0.5, volts[window], color="tab:blue", lw=0.6, alpha=0.5)
    ax.axhline(vref, color="gray", lw=0.8, ls="--")
    ax.axvline(0.5, color="tab:red", lw=0.8, ls=":")
    ax.set_xlim(-0.5, 1.5)
    ax.set_xlabel("time (UI), bit centre at 0.5")
    ax.set_ylabel("volts")
    ax.set_title(label, fontsize=9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="lane run folder holding lane.txt")
    parser.add_argument("--label", required=True, help="run named in the titles")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    # the run's own timing: its block measurements, channel and trained codes
    run = pathlib.Path(args.run).resolve()
    wave = load(run / "lane.txt")
    params = run_lane.read_values(run / "params.txt")
    trained = run_lane.read_values(run / "trained.txt")
    t = run_lane.timeline(run_lane.number(params, "tx_latency_ps", "params") * 1e-12,
                          run_lane.channel_delay(run),
                          run_lane.number(trained, "gate_open_ps", "trained.txt") * 1e-12,
                          run_lane.number(trained, "gate_close_ps", "trained.txt") * 1e-12)
    sample = run_lane.sampling_offset(params, int(run_lane.number(trained, "dly", "trained.txt")))
    time = wave["time"]
    PLOTS.mkdir(parents=True, exist_ok=True)

    plots = [
        ("write_eye.png", "v(far_dq)", t["write0_far"], args.vdd / 2, "far-pad write eye"),
        ("read_eye.png", "v(dq)", t["read0_ctl"] + sample - run_lane.UI / 2,
         float(np.median(wave["v(vref)"])), "controller-pad read eye, trained sampling point at 0.5"),
    ]
    for name, signal, t0, vref, what in plots:
        fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
        fold(ax, time, wave[signal], t0, run_lane.BURST_BITS, f"{what}, {args.label}", vref)
        fig.tight_layout()
        fig.savefig(PLOTS / name)
        plt.close(fig)
        print(f"wrote {PLOTS / name}")


if __name__ == "__main__":
    main()
