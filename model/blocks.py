"""Block simulations that give the model its parameters at one corner.

Each deck includes the corner's header and the cells' netlist as signoff hands them to a
command bench, so the core is the extracted one wherever the configuration says so.
"""

import os
import re
from dataclasses import dataclass

import numpy as np

from model import spice
from model.load import F0
from model.spice import SimulationError
from model.supply import SupplyCurve, SupplyError
from model.switch import DrainCapacitance, GateDrive, OutputCurves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNITS = ("xum0", "xua0", "xua1", "xub0", "xub1", "xub2", "xub3")

CURVE_DRAIN = (-0.3, 3.0, 0.05)
CURVE_GATE_STEPS = 18
CV_DRAIN = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8,
            2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
EDGE_CYCLES = 8
LOAD_SWEEP = (0.0, 25e-3, 0.25e-3)


@dataclass
class Corner:
    header: str
    netlist: str
    vdd: float
    vpa: float
    pin_dbm: float
    folder: str

    @classmethod
    def from_environment(cls, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_VPA", "SIGNOFF_PIN_DBM", "SIGNOFF_DIR")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run as a signoff command bench: {', '.join(missing)} unset")
        return cls(header=environ["SIGNOFF_HEADER"], netlist=environ["SIGNOFF_NETLIST"],
                   vdd=float(environ["SIGNOFF_VDD"]), vpa=float(environ["SIGNOFF_VPA"]),
                   pin_dbm=float(environ["SIGNOFF_PIN_DBM"]), folder=environ["SIGNOFF_DIR"])

    def gate_nodes(self, instance):
        """Gate nets of the seven units, flat in an extracted core, nested in the schematic."""
        text = open(self.netlist).read()
        flat = re.search(r"(?im)^\s*\.subckt\s+louvra_core\b(.*?)^\s*\.ends", text, re.S)
        if flat is None:
            raise SimulationError("the netlist has no louvra_core")
        if re.search(r"\bXUM0_G\b", flat.group(1), re.I):
            return [f"{instance}.{unit}_g" for unit in UNITS]
        return [f"{instance}.{unit}.g" for unit in UNITS]


# decks

def deck(corner, title, body):
    header, netlist = os.path.abspath(corner.header), os.path.abspath(corner.netlist)
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      body.strip(), ".end", ""])


def bias_deck(corner):
    body = f"""VDVDD DVDD 0 {corner.vdd}
VEN EN 0 {corner.vdd}
XB EN VCAS ENI DVDD 0 louvra_bias
.nodeset v(xb.q)={corner.vdd} v(xb.qb)=0
.control
set num_threads=1
op
echo "vcas = $&v(vcas)"
echo "eni = $&v(eni)"
.endc"""
    return deck(corner, "cascode gate bias", body)


def fixture(corner, vcas, drain_line):
    """Core at the bias block's VCAS, every gate net forced from GATE, drain from a source.

    VCAS comes from a source set to the bias block's own output, because the block's
    enable latch is bistable and a long DC sweep can flip it.
    """
    lines = [
        f"VDVDD DVDD 0 {corner.vdd}",
        f"VENI ENI 0 {corner.vdd}",
        f"VCAS VCAS 0 {vcas}",
        "VDRV DRV 0 0",
        "XC DRV DRV DRV ENI VCAS DRAIN DVDD 0 louvra_core",
        drain_line,
        "VG GATE 0 0",
    ]
    # A source on each inner gate net overrides the unit's last inverter, so the sweep
    # sets the gate directly and the inverter's current stays out of the drain.
    for index, node in enumerate(corner.gate_nodes("xc")):
        lines.append(f"VG{index} {node} GATE 0")
    return "\n".join(lines)


def curves_deck(corner, vcas):
    start, stop, step = CURVE_DRAIN
    gate_step = corner.vdd / CURVE_GATE_STEPS
    body = fixture(corner, vcas, "VD DRAIN 0 0") + f"""
.control
set num_threads=1
dc VD {start} {stop} {step} VG 0 {corner.vdd + gate_step / 2:.6f} {gate_step:.6f}
let drain_i = -i(vd)
wrdata curves.txt drain_i
.endc"""
    return deck(corner, "core output curves", body)


def cv_deck(corner, vcas):
    lines = [fixture(corner, vcas, "VD DRAIN 0 dc 0 ac 1"), ".control", "set num_threads=1"]
    for voltage in CV_DRAIN:
        lines += [f"alter vd dc = {voltage}",
                  f"ac lin 1 {F0} {F0}",
                  f"let cds = -imag(i(vd)) / (2 * pi * {F0})",
                  f'echo "cv {voltage} $&cds"',
                  "destroy all"]
    lines.append(".endc")
    return deck(corner, "core drain capacitance", "\n".join(lines))


def bench_deck(corner, name, before_end=(), parameters=None):
    """A project bench deck with its includes resolved as signoff resolves them.

    The library cells' own schematics are dropped, because the netlist holds the cells;
    every other include is read in. Lines in before_end go at the end of the control block,
    and parameters replace the values of the deck's own .param lines.
    """
    text = open(os.path.join(ROOT, "bench", f"{name}.sp")).read()
    title, _, rest = text.partition("\n")
    out = []
    for line in rest.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and re.fullmatch(r"schematic/louvra_\w+\.spice", match.group(1)):
            continue
        if match:
            line = open(os.path.join(ROOT, match.group(1))).read()
        elif line.strip().lower() == ".endc":
            out += list(before_end)
        elif line.strip().lower() == ".end":
            continue
        out.append(line)
    body = "\n".join(out)
    for parameter, value in (parameters or {}).items():
        body = set_parameter(body, parameter, value, name)
    return deck(corner, title.lstrip("* ").strip(), body)


def set_parameter(text, parameter, value, name="deck"):
    """The text with one parameter's value replaced in its .param line; an absent one raises."""
    pattern = re.compile(rf"(?im)^(\s*\.param\b.*?\b{re.escape(parameter)}\s*=\s*)(\{{[^}}]*\}}|\S+)")
    text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", text)
    if count != 1:
        raise SimulationError(f"{name} has {count} .param lines for {parameter}, where one is needed")
    return text


def pa_deck(corner, parameters=None):
    """The pa testbench, also writing the main unit's gate for the model's edges."""
    gate = corner.gate_nodes("xdut.xcore")[0]
    return bench_deck(corner, "pa", [f"wrdata gate.txt v({gate}) v(dvdd)"], parameters)


def pctl_deck(corner, levels):
    """The power-control cell alone, its VPD loaded by a swept current at each VRAMP level.

    VRAMP comes from a source behind 1 kohm as in the benches, so the pin sees the
    cell's own input current. The 200 pF on VPD only helps the operating point along.
    """
    start, stop, step = LOAD_SWEEP
    lines = [
        f"VDVDD DVDD 0 {corner.vdd}",
        f"VVPA VPA 0 {corner.vpa}",
        f"VEN EN 0 {corner.vdd}",
        "VVRAMP VRAMP_SRC 0 0",
        "RVRAMP VRAMP_SRC VRAMP 1k",
        "XP VRAMP EN VPD VPA DVDD 0 louvra_pctl",
        "CVPD VPD 0 200p",
        "ILOAD VPD 0 0",
        ".control",
        "set num_threads=1",
    ]
    for index, level in enumerate(levels):
        lines += [f"alter vvramp dc = {level:.6g}",
                  f"dc iload {start} {stop} {step}",
                  "let vpa_i = -i(vvpa)",
                  f"wrdata supply{index}.txt v(vpd) vpa_i v(vramp)",
                  "destroy all"]
    lines.append(".endc")
    return deck(corner, "power control under a swept load", "\n".join(lines))


def network_deck(corner):
    return bench_deck(corner, "network")


# runs

def run(corner, name, text):
    """Run one deck in its own folder under the bench's."""
    folder = os.path.join(os.path.abspath(corner.folder), name)
    return folder, spice.run(folder, name, text)


def read_columns(path, columns):
    if not os.path.exists(path):
        raise SimulationError(f"{path} was not written")
    rows = []
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}: unreadable line {line.strip()!r}")
        if len(values) != columns:
            raise SimulationError(f"{path}: {len(values)} columns where {columns} were expected")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path} is empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return data


def figures(log):
    """Every 'name = number' line; the last of each name wins."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


# parameters

def parse_bias(log, vdd):
    found = figures(log)
    if "vcas" not in found or "eni" not in found:
        raise SimulationError("the bias run printed no VCAS or ENI")
    if found["eni"] < 0.9 * vdd:
        raise SimulationError(f"the bias block is not enabled at its operating point (ENI {found['eni']} V)")
    return found["vcas"]


def parse_curves(folder, vdd):
    start, stop, step = CURVE_DRAIN
    drain = np.round(np.arange(start, stop + step / 2, step), 6)
    gate = np.arange(CURVE_GATE_STEPS + 1) * vdd / CURVE_GATE_STEPS
    data = read_columns(os.path.join(folder, "curves.txt"), 2)
    if len(data) != len(drain) * len(gate):
        raise SimulationError(f"curves.txt has {len(data)} points, expected {len(drain) * len(gate)}")
    table = data[:, 1].reshape(len(gate), len(drain))
    if not np.allclose(data[:len(drain), 0], drain, atol=1e-6):
        raise SimulationError("curves.txt does not follow the drain sweep")
    return OutputCurves(drain, gate, table)


def parse_cv(log):
    points = re.findall(r"(?m)^cv (\S+) (\S+)\s*$", log)
    if len(points) != len(CV_DRAIN):
        raise SimulationError(f"the C-V run gave {len(points)} of {len(CV_DRAIN)} points")
    voltage = np.array([float(v) for v, _ in points])
    capacitance = np.array([float(c) for _, c in points])
    return DrainCapacitance(voltage, capacitance)


def parse_supply(folder, levels):
    """A SupplyCurve for each VRAMP level of pctl_deck, and VRAMP at the pin."""
    start, stop, step = LOAD_SWEEP
    points = int(round((stop - start) / step)) + 1
    curves, pins = {}, {}
    for index, level in enumerate(levels):
        path = os.path.join(folder, f"supply{index}.txt")
        data = read_columns(path, 6)
        if len(data) != points:
            raise SimulationError(f"{path} has {len(data)} points, expected {points}")
        if not np.allclose(data[:, 0], np.linspace(start, stop, points), atol=step / 100):
            raise SimulationError(f"{path} does not follow the load sweep")
        try:
            curves[level] = SupplyCurve(data[:, 0], data[:, 1], data[:, 3])
        except SupplyError as error:
            raise SimulationError(f"{path}: {error}") from error
        pins[level] = float(data[0, 5])
    return curves, pins


def parse_edges(folder):
    data = read_columns(os.path.join(folder, "gate.txt"), 4)
    time, gate, supply = data[:, 0], data[:, 1], data[:, 3]
    return gate_drive(time, gate, np.mean(supply))


def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def gate_drive(time, gate, supply):
    """Linear edges, duty and high level from whole cycles of the gate waveform.

    The 10% to 90% times are stretched by 1/0.8 to the full time of a linear edge.
    """
    period = 1 / F0
    high = float(np.median(gate[gate > 0.5 * supply]))
    levels = {name: fraction * high for name, fraction in (("low", 0.1), ("mid", 0.5), ("top", 0.9))}
    rise_low = crossings(time, gate, levels["low"], True)
    rise_top = crossings(time, gate, levels["top"], True)
    rise_mid = crossings(time, gate, levels["mid"], True)
    fall_top = crossings(time, gate, levels["top"], False)
    fall_low = crossings(time, gate, levels["low"], False)
    fall_mid = crossings(time, gate, levels["mid"], False)
    if min(len(rise_mid), len(fall_mid)) < EDGE_CYCLES - 2:
        raise SimulationError(f"the gate switched {len(rise_mid)} times in {EDGE_CYCLES} cycles")

    def paired(starts, ends):
        return np.array([ends[ends > s][0] - s for s in starts if np.any(ends > s)])

    rise = np.median(paired(rise_low, rise_top)) / 0.8
    fall = np.median(paired(fall_top, fall_low)) / 0.8
    high_time = np.median(paired(rise_mid, fall_mid))
    if not (0 < rise < period / 2 and 0 < fall < period / 2 and 0 < high_time < period):
        raise SimulationError(f"gate edges out of range: rise {rise}, fall {fall}, high {high_time}")
    return GateDrive(high=high, rise=float(rise), fall=float(fall),
                     duty=float(high_time / period), period=period)
