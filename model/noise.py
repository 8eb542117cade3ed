"""Predriver noise floor at the switch gate, an estimate from .noise."""

import argparse
import math
import re
import sys
from pathlib import Path

from model import spice
from model.load import F0

SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23

# bisection steps for each bias search
SEARCH_STEPS = 48

# bias acceptance
GATE_TOLERANCE_V = 5e-3
HOLD_TOLERANCE_A = 10e-9

# Held off, the g5v0d10v5 switch gives about 1e-12 % of the noise. More means it is on.
THICK_LIMIT_PCT = 1e-3

# agreement of ngspice's own figures with ours
SUM_TOLERANCE = 1e-3
REFERRAL_TOLERANCE = 1e-2

POLY_MODEL = "sky130_fd_pr__res_high_po"
THICK_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"

# the bench's own instances of the cells
BENCH_INSTANCES = (("xb", "louvra_inbuf"), ("xd", "louvra_predrv"), ("xc", "louvra_core"))

BEGIN = "noise-values-begin"
END = "noise-values-end"


class NoiseError(RuntimeError):
    pass


# conversion
#
#   A     = sqrt(8 R P_av) = sqrt(0.4 * 10^(pin_dbm/10))    EMF amplitude, R = 50 ohm
#   S_in  = S_out / |H(f0)|^2                               one-sided, referred to the EMF
#   L     = S_in / A^2                                      far from the carrier
#
# White noise of one-sided density S next to a carrier A cos(w0 t) splits into an
# in-phase and a quadrature part, each of one-sided density 2 S at baseband. The
# quadrature part moves the zero crossings by phi = n_Q / A, so S_phi = 2 S / A^2 and
# L = S_phi / 2 = S / A^2. The limiting chain strips the in-phase (AM) half.

def emf_amplitude(pin_dbm):
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def thermal_density(ohms, kelvin):
    return 4 * BOLTZMANN * kelvin * ohms


def input_density(output_density, gain):
    if not (math.isfinite(gain) and gain > 0):
        raise NoiseError(f"gain to the gate must be finite and positive, got {gain}")
    return output_density / gain ** 2


def phase_noise_floor(input_density_v2_hz, amplitude):
    if not (math.isfinite(input_density_v2_hz) and input_density_v2_hz > 0):
        raise NoiseError(f"input noise density must be finite and positive, got {input_density_v2_hz}")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise NoiseError(f"carrier amplitude must be finite and positive, got {amplitude}")
    return 10 * math.log10(input_density_v2_hz / amplitude ** 2)


# netlist

def gate_node(netlist_text):
    """The main unit's thin gate, flat in the extracted core, hierarchical in the schematic."""
    if re.search(r"\bxum0_g\b", netlist_text, re.IGNORECASE):
        return "xc.xum0_g"
    if re.search(r"^\s*xum0\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        return "xc.xum0.g"
    raise NoiseError("no main switch unit (XUM0) in the netlist")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(netlist_text):
    """Instances of each subcircuit, as (name, subcircuit) pairs, all lower case."""
    cells = {}
    current = None
    for line in _logical_lines(netlist_text.lower()):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                current.append((words[0], names[-1]))
    return cells


def instance_paths(netlist_text, model):
    """Expanded names of every instance of model below the bench's cells."""
    cells = subcircuits(netlist_text)
    found = []

    def walk(prefix, cell):
        for name, child in cells.get(cell, []):
            path = f"{prefix}.{name}"
            if child == model:
                found.append(path)
            elif child in cells:
                walk(path, child)

    for name, cell in BENCH_INSTANCES:
        if cell not in cells:
            raise NoiseError(f"{cell} is not in the netlist")
        walk(name, cell)
    return found


# deck

def bisect(title, source, low, high, condition, result, rising=True):
    """ngspice control lines that bisect a source's DC value until the condition flips."""
    keep, move = ("low", "high") if rising else ("high", "low")
    return f"""* {title}
let low = {low}
let high = {high}
repeat {SEARCH_STEPS}
  let mid = (low + high)/2
  alter {source} dc = mid
  op
  if {condition}
    set above = 1
  else
    set above = 0
  end
  destroy all
  if $above = 1
    let {keep} = mid
  else
    let {move} = mid
  end
end
let {result} = (low + high)/2
alter {source} dc = {result}
"""


def deck_text(header, netlist, vdd, gate):
    half = vdd / 2
    deck = f"""Louvra predriver noise at the switch gate
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

* KLU breaks .noise
.options sparse

* DVDD is ideal. Any supply impedance closes a loop from the last stages, whose
* small-signal currents are large at the crossing, back to the first, and that loop
* sets the DC point and the gain instead of the chain.
VDVDD DVDD 0 {vdd}

* 50 ohm generator, the noise input
VRF EMF 0 DC 0 AC 1
RRF EMF RFIN {SOURCE_OHMS}

* enabled at code 11, ENI taken from EN
VEN EN 0 {vdd}
VP0 PSET0 0 {vdd}
VP1 PSET1 0 {vdd}

* The thick switch is held off, because the kit gives a fully-on nfet_g5v0d10v5
* negative thermal noise.
VCAS VCAS 0 0
VDRAIN DRAIN 0 {vdd}

XB RFIN EN S DVDD 0 louvra_inbuf
XD S EN PSET0 PSET1 DRVM DRV0 DRV1 DVDD 0 louvra_predrv
XC DRVM DRV0 DRV1 EN VCAS DRAIN DVDD 0 louvra_core
CWS S 0 10f

* crossing bias
* The buffer's input is pulled by a DC current until the chain sits at its crossing.
* Its DC gain to the gate is near 1e14, more than a double resolves, so S and DRVM
* are also held through 1 H at voltages where the holds carry no current. At f0 the
* chokes are open and the current source is ideal, so none of them is seen there.
IBIAS xb.xl.in 0 DC 0
LHS S HOLD_S 1
VHS HOLD_S 0 {half}
LHD DRVM HOLD_D 1
VHD HOLD_D 0 {half}

.control
set num_threads=1
set sqrnoise
set numdgt=12
set above = 0
let half = {half}

{bisect("DRVM so that the gate is at mid-supply", "vhd", 0, vdd, f"v({gate}) > half", "drvm_hold_v")}
{bisect("S so that the DRVM hold carries nothing", "vhs", 0, vdd, "i(vhd) > 0", "s_hold_v")}
{bisect("input current so that the S hold carries nothing", "ibias", -100e-6, 100e-6, "i(vhs) > 0",
        "bias_current", rising=False)}
echo {BEGIN}
print bias_current s_hold_v drvm_hold_v
echo {END}

op
let gate_v = v({gate})
let s_hold_current = i(vhs)
let drvm_hold_current = i(vhd)
echo {BEGIN}
print gate_v s_hold_current drvm_hold_current
echo {END}

ac lin 1 {F0} {F0}
let gain = mag(v({gate}))
echo {BEGIN}
print gain
echo {END}

noise v({gate}) vrf lin 1 {F0} {F0} 1
echo {BEGIN}
print all
echo {END}
.endc
.end
"""
    return deck


# output

def parse_values(text):
    """name = number lines between the deck's markers; anything else there is an error."""
    values = {}
    inside = False
    for line in text.splitlines():
        line = line.strip()
        if line == BEGIN:
            inside = True
            continue
        if line == END:
            inside = False
            continue
        if not inside or not line:
            continue
        match = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line)
        if not match:
            raise NoiseError(f"unparsed line in the noise output: {line!r}")
        name, number = match.groups()
        try:
            values[name] = float(number)
        except ValueError:
            raise NoiseError(f"{name} is not a number: {number!r}") from None
    if inside:
        raise NoiseError("noise output ends inside a block of values")
    return values


def check_log(text):
    if "Transient op started" in text or "source stepping failed" in text:
        raise NoiseError("an operating point failed to converge")
    if re.search(r"using\s+klu", text, re.IGNORECASE):
        raise NoiseError("ngspice ran .noise with KLU")
    for line in text.splitlines():
        if line.strip().lower().startswith("error"):
            raise NoiseError(f"ngspice: {line.strip()}")


def device_totals(values):
    """Each noise source's total, leaving out its parts (.id, .1overf, _thermal and so on)."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    keys = set(names)
    totals = {}
    for name in names:
        parts = re.split(r"(?=[._])", name)
        prefixes = ("".join(parts[:count]) for count in range(1, len(parts)))
        if not any(prefix in keys for prefix in prefixes):
            totals[name] = values[name]
    return totals


def circuit_kelvin(text):
    temperatures = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not temperatures:
        raise NoiseError("the noise output gives no circuit temperature")
    return float(temperatures[-1]) + 273.15


def _noise_of(totals, paths, kind):
    total = 0.0
    for path in paths:
        matched = [value for name, value in totals.items() if f".{path}." in name]
        if not matched:
            raise NoiseError(f"no noise entry for the {kind} {path}")
        total += sum(matched)
    return total


def _value(values, name):
    if name not in values:
        raise NoiseError(f"{name} is missing from the noise output")
    value = values[name]
    if math.isnan(value):
        raise NoiseError(f"{name} is NaN")
    if math.isinf(value):
        raise NoiseError(f"{name} is infinite")
    return value


def summarize(values, vdd, pin_dbm, kelvin, poly_paths, thick_paths):
    bias = _value(values, "bias_current")
    gate_v = _value(values, "gate_v")
    if abs(gate_v - vdd / 2) > GATE_TOLERANCE_V:
        raise NoiseError(f"the bias search left the gate at {gate_v:.4f} V, not at mid-supply")
    for name in ("s_hold_current", "drvm_hold_current"):
        if abs(_value(values, name)) > HOLD_TOLERANCE_A:
            raise NoiseError(f"{name} is {values[name]:.3g} A, the bias search did not settle")

    gain = _value(values, "gain")
    output = _value(values, "onoise_spectrum")
    reported_input = _value(values, "inoise_spectrum")
    if output <= 0 or reported_input <= 0:
        raise NoiseError(f"noise density is not positive: output {output}, input {reported_input}")

    totals = device_totals(values)
    for name, value in totals.items():
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} has a density of {value}")
    if abs(sum(totals.values()) / output - 1) > SUM_TOLERANCE:
        raise NoiseError("the noise entries do not add up to the output noise")

    poly = _noise_of(totals, poly_paths, "poly resistor")
    if not poly > 0:
        raise NoiseError(f"the res_high_po resistors make no noise ({poly})")
    thick = _noise_of(totals, thick_paths, "thick switch")
    thick_pct = 100 * thick / output
    if thick_pct > THICK_LIMIT_PCT:
        raise NoiseError(f"the thick switch gives {thick_pct:.3g}% of the noise, it is not held off")

    s_in = input_density(output, gain)
    if abs(s_in / reported_input - 1) > REFERRAL_TOLERANCE:
        raise NoiseError(f"input noise {reported_input:.4g} does not match S_out/|H|^2 = {s_in:.4g}")

    # The generator's own share, taken back to the EMF, must be 4kTR. This checks the
    # gain, the units and the squared densities in one go.
    generator = input_density(_value(values, "onoise_rrf"), gain)
    expected = thermal_density(SOURCE_OHMS, kelvin)
    if abs(generator / expected - 1) > REFERRAL_TOLERANCE:
        raise NoiseError(f"the 50 ohm generator refers to {generator:.4g} V^2/Hz, not 4kTR = {expected:.4g}")

    return {
        "gate_noise_nv_rthz": 1e9 * math.sqrt(output),
        "input_noise_nv_rthz": 1e9 * math.sqrt(s_in),
        "noise_floor_dbc_hz": phase_noise_floor(s_in, emf_amplitude(pin_dbm)),
        "poly_noise_pct": 100 * poly / output,
        "thick_noise_pct": thick_pct,
        "gain_to_gate": gain,
        "bias_current_ua": 1e6 * bias,
    }


def run(header, netlist, vdd, pin_dbm, folder):
    """Noise floor of buffer and predriver at the main switch gate, an estimate.

    ngspice has no periodic noise analysis and its devices are silent in transient, so
    the chain is biased at one DC point where every stage of the buffer and of the main
    lane sits at its crossing, and .noise is read at f0 only. This leaves out:
    - the cyclostationary noise: each stage crosses at its own instant and rests at a
      rail in between, where it adds no noise and has no gain;
    - noise folded in from DC and the harmonics, so flicker noise and the close-in skirt;
    - the large-signal edge slope, which the small-signal gain stands in for;
    - DVDD (ideal here), the VCAS bias, the thick switch (held off) and the drain network.
    The slice lanes share S, so their last inverters sit near, not at, their crossings.
    The gate density is that of the linear chain and can exceed a volt per root hertz.
    Only the input-referred density and the floor mean something on their own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise NoiseError(f"{path} does not exist")
    text = Path(netlist).read_text()
    gate = gate_node(text)
    poly_paths = instance_paths(text, POLY_MODEL)
    thick_paths = instance_paths(text, THICK_MODEL)
    if not poly_paths:
        raise NoiseError("no res_high_po resistor in the buffer and predriver")
    if not thick_paths:
        raise NoiseError("no thick switch found in the core")

    try:
        log = spice.run(folder, "noise", deck_text(header, netlist, vdd, gate))
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from error
    check_log(log)
    return summarize(parse_values(log), vdd, pin_dbm, circuit_kelvin(log), poly_paths, thick_paths)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.noise",
                                     description="Predriver noise floor at the switch gate (estimate)")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, default=0.0)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        result = run(arguments.header, arguments.netlist, arguments.vdd, arguments.pin_dbm,
                     arguments.out)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("predriver noise floor: an estimate from .noise at one crossing bias")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
