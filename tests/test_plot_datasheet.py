import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_datasheet  # noqa: E402

COMMAND = "signoff sim {config} pa --corner tt --at vpa=1.8 --at pset0=0,1 --at pset1=0,1 -j 2 --out build/datasheet/codes"

CONFIG = """
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"
"""
CORNERS = {"tt": "tt", "ss_hot": "ss"}

CELLS = """* The cells of bench pa
* louvra_core, extracted by the project
.subckt louvra_core DRVM DRV0 DRV1 EN VCAS DRAIN DVDD VSS
.ends louvra_core
.subckt louvra_network DRAIN RFOUT VPD VSS
LCH VPD DRAIN 100n
RCH VPD DRAIN 11.5k
.ends louvra_network
"""


def deck(corner, vpa, pset0, pset1, vramp=None):
    text = (f"* run at {CORNERS[corner]}, 1.8 V, 27 C\n.param vdd=1.8\n.param pset0=1 pset1=1\n.param vramp={{vdd}}\n"
            f".control\ntran 1p 120n\n.endc\n"
            f".param vdd=1.8\n.param vpa={vpa}\n.param pin_dbm=0\n.param pset0={pset0}\n.param pset1={pset1}\n")
    return text + (f".param vramp={vramp}\n" if vramp is not None else "")


def log(pout, drain, total):
    return (f"Circuit: * run\nc1                  =  1.02347e-08 from=  1.0e-07 to=  1.2e-07\n"
            f"pout_dbm = {pout}\ndrain_eff_pct = {drain}\ntotal_eff_pct = {total}\n")


def write_run(out, corner, vpa, pset0, pset1, pout=11.37, drain=68.7, total=58.4, vramp=None):
    folder = out / "spec" / "pa" / (f"{corner}_pset0_{pset0}_pset1_{pset1}_vpa_{vpa}" + ("" if vramp is None else f"_vramp_{vramp}"))
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck(corner, vpa, pset0, pset1, vramp))
    (folder / "run.log").write_text(log(pout, drain, total))
    (folder / "cells.spice").write_text(CELLS)
    return folder


@pytest.fixture
def codes(tmp_path):
    out = tmp_path / "codes"
    for pset1, pset0, pout in ((0, 0, 3.21), (0, 1, 9.76), (1, 0, 10.91), (1, 1, 11.37)):
        write_run(out, "tt", 1.8, float(pset0), float(pset1), pout=pout)
    (tmp_path / "louvra.toml").write_text(CONFIG)
    (out / "command").write_text(COMMAND.format(config=tmp_path / "louvra.toml") + "\n")
    return out


def test_run_known_answer(codes):
    run = plot_datasheet.read_run(codes / "spec" / "pa" / "tt_pset0_1.0_pset1_0.0_vpa_1.8", CORNERS)
    assert (run.corner, run.vpa, run.code, run.extracted) == ("tt", 1.8, "01", True)
    assert run.figures == {"pout_dbm": 9.76, "drain_eff_pct": 68.7, "total_eff_pct": 58.4}


def test_last_param_wins(tmp_path):
    folder = write_run(tmp_path, "ss_hot", 2.4, 0, 1)
    assert plot_datasheet.read_conditions(folder, CORNERS) == ("ss_hot", 2.4, "10")


def test_vramp_full_power_and_levels(tmp_path):
    full = write_run(tmp_path / "full", "tt", 1.8, 1, 1, pout=11.3)
    assert plot_datasheet.read_vramp(full) is None
    low = write_run(tmp_path / "low", "tt", 1.8, 1, 1, pout=4.9, vramp="0.6")
    high = write_run(tmp_path / "high", "tt", 1.8, 1, 1, pout=10.4, vramp="1.5")
    assert plot_datasheet.read_vramp(low) == pytest.approx(0.6)
    runs = [plot_datasheet.read_run(folder, CORNERS) for folder in (high, full, low)]
    assert plot_datasheet.pick(runs, "tt", 1.8, "11", 0.6).figures["pout_dbm"] == 4.9
    assert plot_datasheet.pick(runs, "tt", 1.8, "11", 1.5).figures["pout_dbm"] == 10.4
    assert plot_datasheet.pick(runs, "tt", 1.8, "11").figures["pout_dbm"] == 11.3
    with pytest.raises(plot_datasheet.PlotError, match="VRAMP 0.8 V"):
        plot_datasheet.pick(runs, "tt", 1.8, "11", 0.8)


def test_vramp_garbled(tmp_path):
    folder = write_run(tmp_path, "tt", 1.8, 1, 1, vramp="high")
    with pytest.raises(plot_datasheet.PlotError, match="not a SPICE number"):
        plot_datasheet.read_vramp(folder)


def test_corner_and_process_must_agree(tmp_path):
    folder = write_run(tmp_path, "ss_hot", 1.8, 1, 1)
    (folder / "run.sp").write_text(deck("tt", 1.8, 1, 1))
    with pytest.raises(plot_datasheet.PlotError, match="process tt"):
        plot_datasheet.read_conditions(folder, CORNERS)
    with pytest.raises(plot_datasheet.PlotError, match="no corner"):
        plot_datasheet.read_conditions(folder, {"tt": "tt"})


def test_missing_run_log_fails(codes):
    folder = codes / "spec" / "pa" / "tt_pset0_1.0_pset1_1.0_vpa_1.8"
    (folder / "run.log").unlink()
    with pytest.raises(plot_datasheet.PlotError, match="run.log"):
        plot_datasheet.read_runs(codes)


def test_missing_figure_fails(tmp_path):
    folder = write_run(tmp_path, "tt", 1.8, 1, 1)
    (folder / "run.log").write_text("pout_dbm = 11.37\ndrain_eff_pct = 68.7\n")
    with pytest.raises(plot_datasheet.PlotError, match="total_eff_pct"):
        plot_datasheet.read_run(folder, CORNERS)


@pytest.mark.parametrize("word", ["1.1369e+01x", "nan", "failed", "", "11.37, 11.38"])
def test_garbled_figure_fails(tmp_path, word):
    folder = write_run(tmp_path, "tt", 1.8, 1, 1)
    (folder / "run.log").write_text(log(word, 68.7, 58.4))
    with pytest.raises(plot_datasheet.PlotError, match="pout_dbm"):
        plot_datasheet.read_run(folder, CORNERS)


def test_meas_window_after_a_figure_is_read(tmp_path):
    folder = write_run(tmp_path, "tt", 1.8, 1, 1)
    text = "pout_dbm              =  1.137000e+01 from=  1.025140e-07 to=  1.200000e-07\n" + log(11.37, 68.7, 58.4)
    (folder / "run.log").write_text(text)
    assert plot_datasheet.read_run(folder, CORNERS).figures["pout_dbm"] == pytest.approx(11.37)


def test_meas_window_with_another_value_fails(tmp_path):
    folder = write_run(tmp_path, "tt", 1.8, 1, 1)
    text = "pout_dbm = 11.5 from= 1e-07 to= 1.2e-07\n" + log(11.37, 68.7, 58.4)
    (folder / "run.log").write_text(text)
    with pytest.raises(plot_datasheet.PlotError, match="different values"):
        plot_datasheet.read_run(folder, CORNERS)


def test_two_values_of_a_figure_fail(tmp_path):
    folder = write_run(tmp_path, "tt", 1.8, 1, 1)
    (folder / "run.log").write_text(log(11.37, 68.7, 58.4) + "pout_dbm = 11.5\n")
    with pytest.raises(plot_datasheet.PlotError, match="different values"):
        plot_datasheet.read_run(folder, CORNERS)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="no pa runs"):
        plot_datasheet.read_runs(tmp_path / "absent")


def test_missing_point_fails(codes):
    runs = plot_datasheet.read_runs(codes)
    assert plot_datasheet.pick(runs, "tt", 1.8, "10").figures["pout_dbm"] == 10.91
    with pytest.raises(plot_datasheet.PlotError, match="ss_hot"):
        plot_datasheet.pick(runs, "ss_hot", 1.8, "11")


def test_caption_names_the_run(codes):
    runs = plot_datasheet.read_runs(codes)
    text = " ".join(plot_datasheet.caption(codes, runs, "484dfb1+changes").split())
    assert "--at pset0=0,1" in text
    assert f"configuration {codes.parent / 'louvra.toml'}, corner tt, extracted core, commit 484dfb1+changes." in text


def test_missing_command_fails(codes):
    runs = plot_datasheet.read_runs(codes)
    (codes / "command").unlink()
    with pytest.raises(plot_datasheet.PlotError, match="command"):
        plot_datasheet.caption(codes, runs, "484dfb1")
    with pytest.raises(plot_datasheet.PlotError, match="command"):
        plot_datasheet.read_runs(codes)


def test_code_plot(codes, tmp_path):
    runs = plot_datasheet.read_runs(codes)
    path = tmp_path / "codes.png"
    plot_datasheet.plot_codes(runs, "tt", 1.8, path, "codes", plot_datasheet.caption(codes, runs, "484dfb1"))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_spectrum_known_answer():
    # 1 V at f0 is 10 dBm into 50 ohm, 10 mV at 3 f0 is -30 dBm, on an uneven time grid
    period = 1 / plot_datasheet.F0
    time = np.sort(np.random.default_rng(1).uniform(0, 17 * period, 40000))
    time = np.concatenate(([0.0], time, [17 * period]))
    volts = np.cos(2 * np.pi * plot_datasheet.F0 * time + 0.3) + 0.01 * np.sin(6 * np.pi * plot_datasheet.F0 * time)
    frequency, dbm = plot_datasheet.spectrum(time, volts)
    levels = plot_datasheet.harmonic_levels(frequency, dbm)
    assert levels[0] == pytest.approx(10, abs=0.01)
    assert levels[2] == pytest.approx(-30, abs=0.05)
    assert levels[1] < -80


def test_spectrum_needs_whole_window():
    time = np.linspace(0, 10 / plot_datasheet.F0, 2000)
    with pytest.raises(plot_datasheet.PlotError, match="fewer than 16"):
        plot_datasheet.spectrum(time, np.sin(2 * np.pi * plot_datasheet.F0 * time))


def test_switch_current_sign():
    wave = {plot_datasheet.CHOKE: np.array([10e-3]), plot_datasheet.TANK: np.array([4e-3]),
            "v(vpd)": np.array([1.8]), "v(xdut.drain)": np.array([1.8 - 11.5])}
    assert plot_datasheet.switch_current(wave, 11.5e3)[0] == pytest.approx(7e-3)


def test_choke_loss_from_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert plot_datasheet.choke_loss_ohm(path) == pytest.approx(11.5e3)
    path.write_text(CELLS.replace("RCH VPD DRAIN 11.5k\n", ""))
    with pytest.raises(plot_datasheet.PlotError, match="RCH"):
        plot_datasheet.choke_loss_ohm(path)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waveform.dat"
    header = " time " + " ".join(plot_datasheet.VECTORS) + "\n"
    row = " ".join(["1e-9"] * (len(plot_datasheet.VECTORS) + 1))
    path.write_text(header + "\n".join(row.replace("1e-9", f"{index}e-12", 1) for index in range(1, 200)))
    assert len(plot_datasheet.read_waveform(path)["time"]) == 199
    path.write_text(header + row + "\n" + row[:-6] + "\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_waveform(path)
    path.write_text(" time v(rfout)\n" + "1e-9 0.5\n" * 200)
    with pytest.raises(plot_datasheet.PlotError, match="columns"):
        plot_datasheet.read_waveform(path)
    path.unlink()
    with pytest.raises(plot_datasheet.PlotError, match="cannot read"):
        plot_datasheet.read_waveform(path)


def test_nan_in_waveform_fails(tmp_path):
    path = tmp_path / "waveform.dat"
    header = " time " + " ".join(plot_datasheet.VECTORS) + "\n"
    rows = [" ".join([f"{index}e-12"] + ["0.5"] * len(plot_datasheet.VECTORS)) for index in range(1, 200)]
    rows[50] = rows[50].replace("0.5", "nan", 1)
    path.write_text(header + "\n".join(rows) + "\n")
    with pytest.raises(plot_datasheet.PlotError, match="finite"):
        plot_datasheet.read_waveform(path)
