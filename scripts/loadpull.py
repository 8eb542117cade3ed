#!/usr/bin/env python3
"""Fundamental load sweep at the drain for the high-frequency Class E chart."""

import argparse
import cmath
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

F0 = 915e6
OMEGA = 2 * math.pi * F0
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.load import z_net  # noqa: E402

FIELDS = ("pout", "pdc", "vmin", "vmax")
CHOKE_H = 100e-9
CHOKE_Q = 20

RESULT = re.compile(r"^point (\d+) (pout|pdc|vmin|vmax) = (\S+)$")


def grid(magnitudes, phases):
    return [cmath.rect(m, math.radians(p)) for m in magnitudes for p in phases]


def deck(points, cds, corner, vpa, vdd, vcas):
    lines = [
        "* fundamental load sweep",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        f".include {ROOT}/schematic/louvra_core.spice",
        f".include {ROOT}/schematic/louvra_predrv.spice",
        f".param f0={F0} rn=100 lx=1n cx=1",
        # series resonator of high Q, so harmonics see only Cds
        ".param ls=200n cs={1/((2*3.14159265*f0)**2*ls)}",
        f"VDD DVDD 0 {vdd}",
        f"VC VCAS 0 {vcas}",
        f"VEN EN 0 {vdd}",
        f"VPA VPA 0 {vpa}",
        f"VIN IN 0 PULSE(0 {vdd} 0 60p 60p {{0.5/f0-60p}} {{1/f0}})",
        "XP IN EN DVDD DVDD DRVM DRV0 DRV1 DVDD 0 louvra_predrv",
        "XC DRVM DRV0 DRV1 EN VCAS D DVDD 0 louvra_core",
        # the choke is the network's own, so it is part of Z_net
        f"LCH VPA D {CHOKE_H}",
        f"RCH VPA D {CHOKE_Q * OMEGA * CHOKE_H:.1f}",
        "LS D A {ls}",
        "CS A B {cs}",
        "RL B C {rn}",
        "LX C E {lx}",
        "CX E 0 {cx}",
        ".control",
        "set num_threads=1",
    ]
    for index, znet in points:
        branch = 1 / (1 / znet - 1 / (1j * OMEGA * CHOKE_H) - 1 / (CHOKE_Q * OMEGA * CHOKE_H))
        reactance = branch.imag
        lx = max(reactance, 0) / OMEGA + 1e-12
        cx = 1 / (OMEGA * -reactance) if reactance < 0 else 1.0
        lines += [
            f"alterparam rn={branch.real:.4f}",
            f"alterparam lx={lx:.5e}",
            f"alterparam cx={cx:.5e}",
            "reset",
            "tran 5p 60n 40n 5p",
            "let t1 = 60n - 16/915e6",
            f"let pl = (v(b)-v(c))*(v(b)-v(c))/{branch.real:.4f}",
            "meas tran pload integ pl from=$&t1 to=60n",
            "meas tran idc integ i(VPA) from=$&t1 to=60n",
            "meas tran vlo min v(d) from=$&t1 to=60n",
            "meas tran vhi max v(d) from=$&t1 to=60n",
            f"echo point {index} pout = $&pload",
            f"echo point {index} pdc = $&idc",
            f"echo point {index} vmin = $&vlo",
            f"echo point {index} vmax = $&vhi",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, indices, window, vpa):
    """Results by point index; any point with a missing or garbled field fails."""
    raw = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            raw.setdefault(int(match.group(1)), {})[match.group(2)] = float(match.group(3))
    results = {}
    for index in indices:
        fields = raw.get(index, {})
        missing = [f for f in FIELDS if f not in fields]
        if missing:
            raise ValueError(f"point {index}: no {', '.join(missing)}")
        pout = fields["pout"] / window
        pdc = -vpa * fields["pdc"] / window
        if pdc <= 0:
            raise ValueError(f"point {index}: supply power {pdc} is not positive")
        results[index] = {"pout_mw": pout * 1e3, "eff_pct": 100 * pout / pdc,
                          "vmin": fields["vmin"], "vmax": fields["vmax"]}
    return results


def best(rows, vmin_floor):
    """Highest fundamental power among the points whose drain never goes negative."""
    allowed = [r for r in rows if r["vmin"] >= vmin_floor]
    if not allowed:
        raise ValueError("no point keeps the drain above the floor")
    return max(allowed, key=lambda r: r["pout_mw"])


def plot(rows, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, key, label in ((axes[0], "pout_mw", "fundamental power at the drain (mW)"),
                             (axes[1], "eff_pct", "drain-plane efficiency (%)")):
        for magnitude in sorted({round(r["z1_mag"], 1) for r in rows}):
            line = [r for r in rows if round(r["z1_mag"], 1) == magnitude]
            axis.plot([r["z1_deg"] for r in line], [r[key] for r in line], marker="o",
                      markersize=3, label=f"|Z1| {magnitude:.0f} ohm")
        axis.set_xlabel("phase of Z1 (degrees)")
        axis.set_title(label, fontsize=9)
        axis.grid(True)
    axes[1].legend(fontsize=7)
    figure.suptitle(f"Fundamental load sweep at {corner}, made by scripts/loadpull.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def run_worker(workdir, text):
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    path = os.path.abspath(os.path.join(workdir, "sweep.sp"))
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "sweep.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {workdir}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cds", type=float, required=True, help="switch Cds at the drain, F")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vpa", type=float, default=1.8)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--vcas", type=float, default=1.71)
    parser.add_argument("--magnitudes", default="30,45,60,75,90,110")
    parser.add_argument("--phases", default="0,10,20,30,40,50,60")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", default="build/loadpull")
    parser.add_argument("--plot", help="PNG of the chart to write")
    args = parser.parse_args()

    magnitudes = [float(x) for x in args.magnitudes.split(",")]
    phases = [float(x) for x in args.phases.split(",")]
    z1s = grid(magnitudes, phases)
    points = [(i, z_net(z, args.cds)) for i, z in enumerate(z1s)]
    shares = [points[w::args.workers] for w in range(args.workers)]
    with ThreadPoolExecutor(args.workers) as pool:
        outputs = list(pool.map(
            lambda w: run_worker(os.path.join(args.out, f"worker{w}"),
                                 deck(shares[w], args.cds, args.corner, args.vpa, args.vdd, args.vcas)),
            range(args.workers)))
    results = {}
    for share, text in zip(shares, outputs):
        results.update(parse(text, [i for i, _ in share], 16 / F0, args.vpa))

    rows = []
    for i, z1 in enumerate(z1s):
        znet = points[i][1]
        rows.append({"z1_mag": abs(z1), "z1_deg": math.degrees(cmath.phase(z1)),
                     "znet_r": znet.real, "znet_x": znet.imag, **results[i]})
    with open(os.path.join(args.out, "loadpull.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print("|Z1| {z1_mag:6.1f} at {z1_deg:5.1f} deg  Znet {znet_r:6.1f} {znet_x:+6.1f}j  "
              "P {pout_mw:6.2f} mW  eff {eff_pct:5.1f} %  vd {vmin:+.2f} to {vmax:.2f} V".format(**row))
    if args.plot:
        plot(rows, args.plot, args.corner)
    top = best(rows, 0.0)
    print("best: |Z1| {z1_mag:.1f} ohm at {z1_deg:.1f} deg, Znet {znet_r:.1f} {znet_x:+.1f}j ohm, "
          "{pout_mw:.2f} mW, {eff_pct:.1f} %".format(**top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
