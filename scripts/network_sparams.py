#!/usr/bin/env python3
"""Drain impedance, harmonic impedances and loss of the load network from its S-parameters."""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import network  # noqa: E402
from model.load import DESIGN_CDS, DESIGN_Z1, z_net  # noqa: E402

RLOAD = 50.0


def figures(path):
    net = network.read(path)
    z0 = network.reference(net)
    design = z_net(DESIGN_Z1, DESIGN_CDS)

    s = network.at_harmonics(net, [1, 2, 3])
    drain = network.impedance(s, RLOAD, port=1, z0=z0)

    # RFOUT seen with the drain at the conjugate of the design load
    rfout = network.reflection(s[0], np.conj(design), port=2, z0=z0)

    return {
        "znet_r_ohm": drain[0].real,
        "znet_x_ohm": drain[0].imag,
        "znet_error_pct": 100 * abs(drain[0] - design) / abs(design),
        "z2f0_ohm": abs(drain[1]),
        "z3f0_ohm": abs(drain[2]),
        "insertion_loss_db": network.insertion_loss_db(s[0]),
        "rfout_s11_db": 20 * math.log10(abs(rfout)),
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "network.s2p")
    else:
        print("network_sparams: give the Touchstone file or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        values = figures(path)
    except network.NetworkFileError as error:
        print(f"network_sparams: {error}", file=sys.stderr)
        return 1

    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        print(f"network_sparams: not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
