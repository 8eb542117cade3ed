import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import noise  # noqa: E402

VDD = 1.8
KELVIN = 300.15
GAIN = 2.0e4
POLY = ["xb.xl.xrf"]
THICK = ["xc.xm20"]


# the buffer and predriver, as both netlists spell them
BUFFER_AND_PREDRIVER = """.subckt louvra_inbuf_open RFIN EN FB X OUT DVDD VSS
XCC RFIN IN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRF IN FB VSS sky130_fd_pr__res_high_po w = 0.35 l = 20
.ends louvra_inbuf_open
.subckt louvra_inbuf RFIN EN OUT DVDD VSS
XL RFIN EN X X OUT DVDD VSS louvra_inbuf_open
.ends louvra_inbuf
.subckt louvra_predrv IN EN PSET0 PSET1 DRVM DRV0 DRV1 DVDD VSS
.ends louvra_predrv
"""

EXTRACTED_CORE = """* louvra_core, extracted
.subckt louvra_core DRVM DRV0 DRV1 EN VCAS DRAIN DVDD VSS
XM6 VSS DRVM XUM0_G VSS sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=5
XM13 VSS XUM0_G XUM0_MID VSS sky130_fd_pr__nfet_01v8 l=0.15 nf=8 w=48
XM20 DRAIN VCAS XUM0_MID VSS sky130_fd_pr__nfet_g5v0d10v5
+ l=0.5 nf=8 w=144
.ends louvra_core
"""

SCHEMATIC_CORE = """.subckt louvra_core_unit DRV EN VCAS DRAIN DVDD VSS
XMC DRAIN VCAS MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=144 l=0.5 nf=8
.ends louvra_core_unit
.subckt louvra_core DRVM DRV0 DRV1 EN VCAS DRAIN DVDD VSS
XUM0 DRVM EN VCAS DRAIN DVDD VSS louvra_core_unit
XUA0 DRV0 EN VCAS DRAIN DVDD VSS louvra_core_unit
.ends louvra_core
"""

EXTRACTED = EXTRACTED_CORE + BUFFER_AND_PREDRIVER
SCHEMATIC = SCHEMATIC_CORE + BUFFER_AND_PREDRIVER


def sample_values():
    """A consistent run: 5 nV/rtHz at the EMF, 3% of it from the feedback resistor."""
    generator = noise.thermal_density(50, KELVIN) * GAIN ** 2
    buffer = (5e-9 * GAIN) ** 2 - generator
    return {
        "bias_current": 11.38e-6,
        "s_hold_v": 0.8477,
        "drvm_hold_v": 0.8608,
        "gate_v": 0.9,
        "s_hold_current": 8e-15,
        "drvm_hold_current": -9e-14,
        "gain": GAIN,
        "frequency": noise.F0,
        "inoise_spectrum": 25e-18,
        "onoise_spectrum": (5e-9 * GAIN) ** 2,
        "onoise_rrf": generator,
        "onoise_rrf_thermal": generator,
        "onoise_rrf_1overf": 0.0,
        "onoise_r.xb.xl.xrf.rbody": 0.02 * buffer,
        "onoise_r.xb.xl.xrf.rbody_thermal": 0.02 * buffer,
        "onoise_r.xb.xl.xrf.rhead": 0.01 * buffer,
        "onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt": 0.97 * buffer,
        "onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt.id": 0.96 * buffer,
        "onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.01 * buffer,
        "onoise.m.xc.xm20.msky130_fd_pr__nfet_g5v0d10v5": 1e-20,
    }


def ngspice_text(values):
    """The values as ngspice prints them, in marked blocks among its own chatter."""
    lines = ["Circuit: louvra predriver noise at the switch gate",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "Using SPARSE 1.3 as Direct Linear Solver", noise.BEGIN]
    for name, value in values.items():
        number = value if isinstance(value, str) else f"{value:.12e}"
        lines.append(f"{name} = {number}")
    lines += [noise.END, "Note: Simulation executed from .control section", ""]
    return "\n".join(lines)


def summarize(values, pin_dbm=0.0):
    return noise.summarize(values, VDD, pin_dbm, KELVIN, POLY, THICK)


# conversion

def test_emf_amplitude():
    assert noise.emf_amplitude(0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert noise.emf_amplitude(10) == pytest.approx(2.0, rel=1e-12)


def test_floor_of_the_50_ohm_source():
    density = noise.thermal_density(50, 300)
    assert density == pytest.approx(8.2839e-19, rel=1e-4)
    floor = noise.phase_noise_floor(density, noise.emf_amplitude(0))
    # a factor of 2 is 3 dB away, a sign slip 350 dB
    assert floor == pytest.approx(-176.84, abs=0.02)


def test_floor_scales_with_power():
    density = noise.thermal_density(50, 300)
    assert noise.phase_noise_floor(density, noise.emf_amplitude(10)) == pytest.approx(-186.84, abs=0.02)


def test_input_density_from_gate():
    assert noise.input_density(4e-8, 2e4) == pytest.approx(1e-16, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.input_density(4e-8, 0)
    with pytest.raises(noise.NoiseError):
        noise.input_density(4e-8, float("nan"))


def test_floor_refuses_bad_density():
    for density in (0.0, -1e-17, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.phase_noise_floor(density, 0.632)


# parser

def test_parse_known_answer():
    values = noise.parse_values(ngspice_text(sample_values()))
    assert values["gain"] == pytest.approx(GAIN)
    assert values["onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt.id"] > 0
    assert "Circuit:" not in " ".join(values)


def test_parse_unparsed_line_fails():
    text = ngspice_text(sample_values()).replace(f"gain = {GAIN:.12e}", "gain  2.0e4")
    with pytest.raises(noise.NoiseError):
        noise.parse_values(text)


def test_parse_garbled_number_fails():
    text = ngspice_text(sample_values()).replace(f"gain = {GAIN:.12e}", "gain = 2.0e4x")
    with pytest.raises(noise.NoiseError):
        noise.parse_values(text)


def test_parse_cut_off_block_fails():
    text = ngspice_text(sample_values()).replace(noise.END, "")
    with pytest.raises(noise.NoiseError):
        noise.parse_values(text)


def test_circuit_kelvin():
    assert noise.circuit_kelvin(ngspice_text(sample_values())) == pytest.approx(300.15)
    with pytest.raises(noise.NoiseError):
        noise.circuit_kelvin("no analysis here\n")


def test_device_totals_leave_out_parts():
    totals = noise.device_totals(sample_values())
    assert set(totals) == {
        "onoise_rrf",
        "onoise_r.xb.xl.xrf.rbody",
        "onoise_r.xb.xl.xrf.rhead",
        "onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt",
        "onoise.m.xc.xm20.msky130_fd_pr__nfet_g5v0d10v5",
    }


def test_check_log():
    noise.check_log(ngspice_text(sample_values()))
    for line in ("Note: Transient op started", "Using KLU as Direct Linear Solver",
                 "Error: unknown subckt: xb louvra_inbuf"):
        with pytest.raises(noise.NoiseError):
            noise.check_log(ngspice_text(sample_values()) + line + "\n")


# summary

def test_summary_known_answer():
    result = summarize(noise.parse_values(ngspice_text(sample_values())))
    assert result["input_noise_nv_rthz"] == pytest.approx(5.0, rel=1e-9)
    assert result["gate_noise_nv_rthz"] == pytest.approx(5.0 * GAIN, rel=1e-9)
    assert result["noise_floor_dbc_hz"] == pytest.approx(10 * math.log10(25e-18 / 0.4), abs=1e-9)
    buffer_share = 1 - noise.thermal_density(50, KELVIN) / 25e-18
    assert result["poly_noise_pct"] == pytest.approx(3 * buffer_share, rel=1e-9)
    assert 0 < result["thick_noise_pct"] < 1e-6
    assert result["bias_current_ua"] == pytest.approx(11.38)


def test_summary_missing_value_fails():
    for name in ("gain", "onoise_spectrum", "inoise_spectrum", "gate_v", "onoise_rrf"):
        values = sample_values()
        del values[name]
        with pytest.raises(noise.NoiseError, match=name):
            summarize(noise.parse_values(ngspice_text(values)))


def test_summary_nan_fails():
    for name in ("onoise_spectrum", "gain", "onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt"):
        for spelling in ("nan", "-nan"):
            values = sample_values()
            values[name] = spelling
            with pytest.raises(noise.NoiseError):
                summarize(noise.parse_values(ngspice_text(values)))


def test_summary_negative_density_fails():
    values = sample_values()
    values["onoise_spectrum"] = -values["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        summarize(values)

    # what a fully-on nfet_g5v0d10v5 gives
    values = sample_values()
    values["onoise.m.xc.xm20.msky130_fd_pr__nfet_g5v0d10v5"] = -1e-10
    with pytest.raises(noise.NoiseError, match="density"):
        summarize(values)


def test_summary_zero_poly_noise_fails():
    # the silent resistors' share goes to the inverter, so that the rest still adds up
    values = sample_values()
    values["onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt"] += (
        values["onoise_r.xb.xl.xrf.rbody"] + values["onoise_r.xb.xl.xrf.rhead"])
    for name in ("onoise_r.xb.xl.xrf.rbody", "onoise_r.xb.xl.xrf.rbody_thermal", "onoise_r.xb.xl.xrf.rhead"):
        values[name] = 0.0
    with pytest.raises(noise.NoiseError, match="res_high_po"):
        summarize(values)


def test_summary_absent_poly_fails():
    values = sample_values()
    values["onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt"] += (
        values["onoise_r.xb.xl.xrf.rbody"] + values["onoise_r.xb.xl.xrf.rhead"])
    for name in ("onoise_r.xb.xl.xrf.rbody", "onoise_r.xb.xl.xrf.rbody_thermal", "onoise_r.xb.xl.xrf.rhead"):
        del values[name]
    with pytest.raises(noise.NoiseError, match="no noise entry"):
        summarize(values)


def test_summary_thick_switch_on_fails():
    values = sample_values()
    values["onoise.m.xc.xm20.msky130_fd_pr__nfet_g5v0d10v5"] = 0.01 * values["onoise_spectrum"]
    values["onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt"] -= 0.01 * values["onoise_spectrum"]
    with pytest.raises(noise.NoiseError, match="thick"):
        summarize(values)


def test_summary_bias_off_crossing_fails():
    values = sample_values()
    values["gate_v"] = 1.79
    with pytest.raises(noise.NoiseError, match="mid-supply"):
        summarize(values)
    values = sample_values()
    values["s_hold_current"] = 1e-6
    with pytest.raises(noise.NoiseError, match="settle"):
        summarize(values)


def test_summary_gain_slip_fails():
    # a gain off by the square root of 2 moves the input density by a factor of 2
    values = sample_values()
    values["gain"] = GAIN * math.sqrt(2)
    with pytest.raises(noise.NoiseError):
        summarize(values)


def test_summary_missing_entries_fail():
    values = sample_values()
    del values["onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt"]
    del values["onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt.id"]
    del values["onoise.m.xb.xl.xn1.msky130_fd_pr__nfet_01v8_lvt.1overf"]
    with pytest.raises(noise.NoiseError, match="add up"):
        summarize(values)


# netlist

def test_gate_node_in_both_netlists():
    assert noise.gate_node(EXTRACTED) == "xc.xum0_g"
    assert noise.gate_node(SCHEMATIC) == "xc.xum0.g"
    with pytest.raises(noise.NoiseError):
        noise.gate_node(BUFFER_AND_PREDRIVER)


def test_instance_paths():
    assert noise.instance_paths(EXTRACTED, noise.POLY_MODEL) == ["xb.xl.xrf"]
    assert noise.instance_paths(EXTRACTED, noise.THICK_MODEL) == ["xc.xm20"]
    assert noise.instance_paths(SCHEMATIC, noise.POLY_MODEL) == ["xb.xl.xrf"]
    assert noise.instance_paths(SCHEMATIC, noise.THICK_MODEL) == ["xc.xum0.xmc", "xc.xua0.xmc"]


def test_instance_paths_missing_cell_fails():
    with pytest.raises(noise.NoiseError, match="louvra_predrv"):
        noise.instance_paths(EXTRACTED.replace("louvra_predrv", "louvra_other"), noise.POLY_MODEL)
