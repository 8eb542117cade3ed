"""The model's parameters at one corner, kept with the bench run that measured them."""

import json
import math

import numpy as np

from model.load import F0
from model.solver import Network, Stage
from model.switch import DrainCapacitance, GateDrive, OutputCurves


def save(path, corner, vdd, curves, capacitance, gate, network, vcas):
    data = {
        "corner": corner,
        "vdd": vdd,
        "freq": F0,
        "vcas": vcas,
        "curves": {"drain_v": curves.drain_v.tolist(), "gate_v": curves.gate_v.tolist(),
                   "current": curves.current.tolist()},
        "capacitance": {"drain_v": capacitance.drain_v.tolist(),
                        "capacitance": capacitance.capacitance.tolist()},
        "gate": {"high": gate.high, "rise": gate.rise, "fall": gate.fall, "duty": gate.duty,
                 "period": gate.period},
        "network": {"admittance": [[y.real, y.imag] for y in network.admittance],
                    "gain": [network.gain.real, network.gain.imag], "load": network.load},
    }
    with open(path, "w") as handle:
        json.dump(data, handle)


def load(path):
    """Parameters as model objects; a missing or garbled field raises."""
    with open(path) as handle:
        data = json.load(handle)
    try:
        curves = OutputCurves(**data["curves"])
        capacitance = DrainCapacitance(**data["capacitance"])
        gate = GateDrive(**data["gate"])
        network = Network(admittance=[complex(*y) for y in data["network"]["admittance"]],
                          gain=complex(*data["network"]["gain"]), load=data["network"]["load"])
        vdd = float(data["vdd"])
        freq = float(data["freq"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: model parameters incomplete ({error})") from error
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(freq) and freq > 0):
        raise ValueError(f"{path}: bad supply or frequency")
    return {"corner": data.get("corner", "?"), "vdd": vdd, "freq": freq, "curves": curves,
            "capacitance": capacitance, "gate": gate, "network": network,
            "vcas": data.get("vcas")}


def stage(parameters, network=None, vdd=None):
    return Stage(vdd or parameters["vdd"], parameters["freq"], parameters["curves"],
                 parameters["capacitance"], parameters["gate"], network or parameters["network"])


def with_fundamental(network, admittance):
    """The same network with another admittance at f0, for the design chart."""
    values = np.array(network.admittance, dtype=complex)
    values[0] = admittance
    return Network(admittance=values, gain=network.gain, load=network.load)
