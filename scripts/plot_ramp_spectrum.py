#!/usr/bin/env python3
"""Spectrum of a ramped burst against a stepped one, estimated from the model and the loop's response."""

import argparse
import json
import os
import shlex
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import ramp  # noqa: E402

STEP_S = 10e-9
RECORD_S = 200e-6
START_S = 40e-6
RESOLUTION_HZ = 30e3
REPORT_OFFSETS_HZ = (200e3, 500e3, 1e6)


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return commit + ("+changes" if dirty else "")


def model_corner(folder):
    try:
        with open(os.path.join(folder, "parameters.json")) as handle:
            return json.load(handle).get("corner") or "unnamed corner"
    except (OSError, ValueError):
        return "unnamed corner"


def bursts(curve, loop, level, ramp_s, hold_s):
    """Time, VPD and the envelopes of the ramped burst and of a step burst of the same power."""
    # Sampling faster than the response reaches would ask the loop for what it never measured.
    step = max(STEP_S, 1 / (2 * loop.highest))
    time = np.arange(int(round(RECORD_S / step))) * step
    if START_S + 2 * ramp_s + hold_s > RECORD_S - START_S:
        raise ramp.RampError("the burst does not fit the record with room to settle")

    vramp = ramp.raised_cosine_burst(time, level, ramp_s, hold_s, START_S)
    vpd = ramp.through_loop(vramp, step, loop)
    ramped = curve.amplitude(vpd)

    middle = np.argmin(np.abs(time - (START_S + ramp_s + hold_s / 2)))
    stepped = ramp.step_burst(time, ramped[middle], START_S + ramp_s / 2, ramp_s + hold_s)
    return time, step, vpd, ramped, stepped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True,
                        help="the model bench's folder at one corner, holding power_vpd.txt")
    parser.add_argument("--loop", required=True,
                        help="closed_loop.txt: frequency, real and imaginary part of v(vpd)/v(vramp)")
    parser.add_argument("--out", default=os.path.join("doc", "ramp_spectrum.png"))
    parser.add_argument("--level", type=float, default=1.5, help="VRAMP at the top of the ramp (V)")
    parser.add_argument("--ramp-us", type=float, default=10.0)
    parser.add_argument("--hold-us", type=float, default=50.0)
    parser.add_argument("--span-mhz", type=float, default=2.0)
    args = parser.parse_args()

    try:
        curve = ramp.PowerCurve.read(os.path.join(args.model, "power_vpd.txt"))
        loop = ramp.ClosedLoop.read(args.loop)
        time, step, vpd, ramped, stepped = bursts(curve, loop, args.level, 1e-6 * args.ramp_us,
                                                  1e-6 * args.hold_us)
        offset, ramped_density = ramp.spectrum(ramped, step)
        _, stepped_density = ramp.spectrum(stepped, step)
        ramped_shown = ramp.averaged(offset, ramped_density, RESOLUTION_HZ)
        stepped_shown = ramp.averaged(offset, stepped_density, RESOLUTION_HZ)
    except ramp.RampError as error:
        raise SystemExit(f"plot_ramp_spectrum: {error}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (envelope_axis, spectrum_axis) = plt.subplots(1, 2, figsize=(10.5, 4.2))
    ramp_label = f"{args.ramp_us:g} us raised-cosine ramps through the loop"
    step_label = "step of the same power"
    envelope_axis.plot(1e6 * time, 1e3 * np.abs(stepped) ** 2, color="tab:red", label=step_label)
    envelope_axis.plot(1e6 * time, 1e3 * np.abs(ramped) ** 2, color="tab:blue", label=ramp_label)
    twin = envelope_axis.twinx()
    twin.plot(1e6 * time, vpd, color="tab:gray", linestyle=":", label="VPD")
    twin.set_ylabel("VPD (V)", color="tab:gray")
    envelope_axis.set_xlabel("time (us)")
    envelope_axis.set_ylabel("output power (mW)")
    envelope_axis.set_title(f"burst envelope, VRAMP to {args.level:g} V (VPD dotted)", fontsize=9)
    envelope_axis.grid(True)

    shown = np.abs(offset) <= 1e6 * args.span_mhz
    floor = 1e-30
    for density, color, label in ((stepped_shown, "tab:red", step_label),
                                  (ramped_shown, "tab:blue", ramp_label)):
        spectrum_axis.plot(1e-6 * offset[shown], 10 * np.log10(np.maximum(density[shown], floor) / 1e-3),
                           color=color, linewidth=0.7, label=label)
    spectrum_axis.set_xlabel("offset from the carrier (MHz)")
    spectrum_axis.set_ylabel("power spectral density (dBm/Hz)")
    peak = 10 * np.log10(np.max(stepped_shown) / 1e-3)
    spectrum_axis.set_ylim(peak - 100, peak + 5)
    spectrum_axis.set_title(f"complex envelope, {1e6 * RECORD_S:g} us record, "
                            f"averaged over {RESOLUTION_HZ / 1e3:g} kHz", fontsize=9)
    spectrum_axis.legend(fontsize=7, loc="upper left")
    spectrum_axis.grid(True)

    command = "python3 " + " ".join(shlex.quote(word) for word in sys.argv)
    figure.suptitle("Estimate from the Class E model at "
                    f"{model_corner(args.model)} and the loop's closed-loop response; it leaves out "
                    "the FSK modulation, the supply ripple and the stage's AM-PM", fontsize=8)
    figure.text(0.01, 0.01, f"{command}; model run {args.model}; loop response {args.loop}; "
                f"commit {revision()}", fontsize=6, wrap=True)
    figure.tight_layout(rect=(0, 0.07, 1, 0.97))
    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(args.out, dpi=90)

    middle = np.argmin(np.abs(time - (START_S + 1e-6 * (args.ramp_us + args.hold_us / 2))))
    print(f"VPD held at {vpd[middle]:.4g} V, loop DC gain {loop.dc_gain:.4g}, time step {1e9 * step:.3g} ns")
    for edge in REPORT_OFFSETS_HZ:
        ramped_out = ramp.power_beyond(offset, ramped_density, edge)
        stepped_out = ramp.power_beyond(offset, stepped_density, edge)
        total = np.sum(stepped_density) * (offset[1] - offset[0])
        print(f"power beyond +-{edge / 1e3:g} kHz: ramped {10 * np.log10(ramped_out / total):.1f} dB, "
              f"stepped {10 * np.log10(stepped_out / total):.1f} dB of the step burst's mean power")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
