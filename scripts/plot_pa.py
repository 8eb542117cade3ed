#!/usr/bin/env python3
"""Waveforms of the pa testbench at one corner, from the deck that `make sim` left."""

import argparse
import os
import subprocess
import sys

import numpy as np

SIGNALS = ["v(xdut.drain)", "v(xdut.drvm)", "v(rfout)", "v(xdut.vcas)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/pa_tt.png")
    args = parser.parse_args()

    rundir = os.path.abspath(f"build/signoff/louvra.sim.pa/spec/pa/{args.corner}")
    deck = os.path.join(rundir, "run.sp")
    if not os.path.exists(deck):
        sys.exit(f"no pa run at {args.corner}: run make sim first")
    workdir = os.path.abspath("build/plots")
    os.makedirs(workdir, exist_ok=True)
    text = open(deck).read()
    data = os.path.join(workdir, "pa.dat")
    if ".endc" not in text:
        sys.exit("pa deck has no control section")
    text = text.replace(".endc", f"wrdata {data} {' '.join(SIGNALS)}\n.endc", 1)
    with open(os.path.join(workdir, "pa.sp"), "w") as handle:
        handle.write(text)
    spiceinit = os.path.abspath("build/signoff/louvra.sim.pa/spice/.spiceinit")
    if os.path.exists(spiceinit):
        with open(spiceinit) as source, open(os.path.join(workdir, ".spiceinit"), "w") as target:
            target.write(source.read())
    for name in os.listdir(rundir):
        if name.endswith(".spice"):
            with open(os.path.join(rundir, name)) as source, open(os.path.join(workdir, name), "w") as target:
                target.write(source.read())
    done = subprocess.run(["ngspice", "-b", "pa.sp"], cwd=workdir, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.exists(data):
        sys.exit("ngspice failed on the pa deck")

    table = np.loadtxt(data)
    time = table[:, 0] * 1e9
    columns = {name: table[:, 2 * i + 1] for i, name in enumerate(SIGNALS)}
    keep = time >= time[-1] - 3 / 0.915

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    axes[0].plot(time[keep], columns["v(xdut.drain)"][keep], label="drain")
    axes[0].plot(time[keep], columns["v(xdut.drvm)"][keep], label="DRVM (switch on when low)")
    axes[0].plot(time[keep], columns["v(xdut.vcas)"][keep], label="VCAS")
    axes[1].plot(time[keep], columns["v(rfout)"][keep], label="RFOUT into 50 ohm")
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(True)
        axis.legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("time (ns)")
    figure.suptitle(f"pa testbench at {args.corner}, VPA 1.8 V, made by scripts/plot_pa.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
