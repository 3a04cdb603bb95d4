#!/usr/bin/env python3
"""Plot the channel insertion loss from chan/channel.spice into doc/plots/channel_loss.png."""

import pathlib
import subprocess
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import fit

HERE = pathlib.Path(__file__).resolve().parent
OUTPUT = HERE.parent / "doc" / "plots" / "channel_loss.png"

DECK = """channel and dqchan S21 for the loss plot
.include {channel}
vsrc src 0 dc 0 ac 1
rsrc src near 50
xroute near far channel
rload far 0 50
vpad srcpad 0 dc 0 ac 1
rsrcpad srcpad nearpad 50
xpadded nearpad farpad dqchan
rloadpad farpad 0 50
.control
set num_threads=1
ac lin 400 10meg 4g
let loss = -db(2 * v(far) / v(src))
let losspad = -db(2 * v(farpad) / v(srcpad))
set wr_singlescale
set wr_vecnames
wrdata loss.txt loss losspad
.endc
.end
"""


def simulate():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "deck.sp").write_text(DECK.format(channel=HERE / "channel.spice"))
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True,
                       capture_output=True, text=True)
        lines = (folder / "loss.txt").read_text().split("\n")
    if lines[0].split() != ["frequency", "loss", "losspad"]:
        raise RuntimeError("unexpected ngspice output")
    table = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    if table.shape != (400, 3) or not np.isfinite(table).all():
        raise RuntimeError("unexpected ngspice output")
    return table[:, 0], table[:, 1], table[:, 2]


def main():
    frequency, loss, loss_padded = simulate()
    model = fit.build_model()
    target = -20 * np.log10(np.abs(fit.target_s21(frequency, model)))
    skin, dielectric = fit.loss_split(frequency, model)
    ghz = frequency / 1e9

    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.plot(ghz, loss, label="channel (ngspice)", linewidth=2)
    axes.plot(ghz, loss_padded, label="dqchan, with 200 fF at each end", linestyle="--")
    axes.plot(ghz, target, label="distributed line the ladder stands for", linestyle=":", color="k")
    axes.plot(ghz, skin, label="skin part", color="tab:red", alpha=0.6)
    axes.plot(ghz, dielectric, label="dielectric part", color="tab:green", alpha=0.6)
    axes.plot([0.8], [fit.TOTAL_DB], "o", color="k")
    axes.annotate("10 dB at 800 MHz", (0.8, fit.TOTAL_DB), textcoords="offset points", xytext=(10, -15))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss between 50 ohm ends (dB)")
    axes.set_xlim(0, 4)
    axes.set_ylim(0, 35)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title("DQ/DQS channel loss")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=120)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
