import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_ramp  # noqa: E402
import plot_ramp_spectrum  # noqa: E402
import ramp_envelope  # noqa: E402
from model import ramp  # noqa: E402
from test_plot_ramp import AMPLITUDE, FALL, RISE, VERSION, edge, write_ramp_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
HOLD_S = 50e-6
RAMP_S = RISE["ramp_time"]

FOLDERS = {"model": "build/model/spec/model/tt", "loop": "build/loop/spec/loop/tt",
           "rise": "build/ramp/spec/ramp_rise/tt_vpa_2.4", "fall": "build/ramp/spec/ramp_fall/tt_vpa_2.4"}
COMMANDS = {"model": "signoff sim signoff/louvra.toml model --corner tt --samples 0 --out build/model",
            "loop": "signoff sim signoff/louvra.toml loop --corner tt --out build/loop",
            "rise": "signoff sim signoff/louvra.toml ramp_rise ramp_fall --corner tt --at vpa=2.4 -j 2 --out build/ramp"}
COMMANDS["fall"] = COMMANDS["rise"]


def write_loop(folder, corner_hz=1e6):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(3, 9, 121)
    response = 1.0714 / (1 + 1j * frequency / corner_hz)
    (folder / "closed_loop.txt").write_text(
        "\n".join(f"{f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response)) + "\n")


def write_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "power_vpd_square.txt", folder / "power_vpd.txt")
    (folder / "parameters.json").write_text('{"corner": "tt"}\n')


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    write_model(root / FOLDERS["model"])
    write_loop(root / FOLDERS["loop"])
    write_ramp_run(root / FOLDERS["rise"], RISE, lag=0)
    write_ramp_run(root / FOLDERS["fall"], FALL, lag=0)
    return root


@pytest.fixture
def project(runs, tmp_path, monkeypatch):
    shutil.copytree(runs, tmp_path / "project")
    monkeypatch.chdir(tmp_path / "project")
    monkeypatch.setattr(plot_ramp_spectrum, "commit", lambda: VERSION)
    return tmp_path / "project"


def arguments(out="doc/ramp_spectrum.png", extra=(), **changes):
    values = {**FOLDERS, **{f"{name}_command": command for name, command in COMMANDS.items()}}
    values.update(changes)
    words = []
    for name in FOLDERS:
        words += [f"--{name}", values[name], f"--{name}-command", values[f"{name}_command"]]
    return words + ["--out", out, *extra]


def printed(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def expected_burst(time):
    """The burst the splice should make of the synthetic runs, in square root of watts."""
    start = plot_ramp_spectrum.START_S
    shape = edge(time, start, RAMP_S, True) - 1 + edge(time, start + RAMP_S + HOLD_S, RAMP_S, False)
    return AMPLITUDE * shape / np.sqrt(2 * plot_ramp_spectrum.LOAD_OHM)


def test_phasors_match_cycle_envelope(project):
    waves = plot_ramp.read_edge(Path(FOLDERS["rise"]), "rise").waves
    starts, phasors = plot_ramp_spectrum.cycle_phasors(waves)
    _, envelope = ramp_envelope.cycle_envelope(waves["time"], waves["v(rfout)"])
    assert np.allclose(np.abs(phasors), envelope, rtol=1e-12, atol=1e-15)


def test_splice_rebuilds_the_burst(project):
    rise = plot_ramp.read_edge(Path(FOLDERS["rise"]), "rise")
    fall = plot_ramp.read_edge(Path(FOLDERS["fall"]), "fall")
    time, step, envelope, splice = plot_ramp_spectrum.bench_burst(rise, fall, HOLD_S)
    assert step == pytest.approx(1 / 915e6)
    assert time[-1] + step == pytest.approx(plot_ramp_spectrum.RECORD_S, abs=step)
    assert splice["held_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert splice["fall_scale"] == pytest.approx(1, rel=1e-3)
    # each value is its cycle's, so it is compared with the burst at the cycle's middle
    expected = expected_burst(time + step / 2)
    assert np.max(np.abs(np.abs(envelope) - expected)) < 0.01 * np.max(expected)


def test_fall_is_scaled_onto_the_rise(project):
    write_ramp_run(Path(FOLDERS["fall"]), FALL, amplitude=1.02 * AMPLITUDE, lag=0)
    rise = plot_ramp.read_edge(Path(FOLDERS["rise"]), "rise")
    fall = plot_ramp.read_edge(Path(FOLDERS["fall"]), "fall")
    time, step, envelope, splice = plot_ramp_spectrum.bench_burst(rise, fall, HOLD_S)
    assert splice["fall_scale"] == pytest.approx(1 / 1.02, rel=1e-3)
    assert np.max(np.abs(np.abs(envelope) - expected_burst(time + step / 2))) < 0.01 * AMPLITUDE / 10


def test_writes_png_and_prints_figures(project, capsys):
    assert plot_ramp_spectrum.main(arguments()) == 0
    assert (project / "doc" / "ramp_spectrum.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    figures = printed(capsys.readouterr().out)
    assert figures["fast_ramp_us"] == pytest.approx(1e6 * RAMP_S)
    assert figures["loop_dc_gain"] == pytest.approx(1.0714, rel=1e-3)
    assert figures["vpd_held_v"] == pytest.approx(1.0714 * 1.5, rel=1e-3)
    assert figures["bench_held_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert figures["fall_scale"] == pytest.approx(1, rel=1e-3)

    # the spliced burst's spectrum against that of the burst it should be
    step = 1 / 915e6
    time = np.arange(int(round(plot_ramp_spectrum.RECORD_S / step))) * step
    offset, density = ramp.spectrum(expected_burst(time + step / 2), step)
    total = np.sum(density) * (offset[1] - offset[0])
    for edge_hz in plot_ramp_spectrum.REPORT_OFFSETS_HZ:
        beyond = 10 * np.log10(ramp.power_beyond(offset, density, edge_hz) / total)
        assert figures[f"bench_beyond_{edge_hz / 1e3:g}khz_db"] == pytest.approx(beyond, abs=0.5)
        assert figures[f"bench_amplitude_beyond_{edge_hz / 1e3:g}khz_db"] == pytest.approx(beyond, abs=0.5)

    # slower ramps keep more of the power near the carrier
    for edge_hz in plot_ramp_spectrum.REPORT_OFFSETS_HZ:
        name = f"{edge_hz / 1e3:g}khz_db"
        assert figures[f"model_slow_beyond_{name}"] < figures[f"model_fast_beyond_{name}"]
        assert figures[f"model_fast_beyond_{name}"] < figures[f"step_beyond_{name}"]


def test_caption_names_runs_inside_the_project(project):
    folders = {name: Path(folder) for name, folder in FOLDERS.items()}
    _, note = plot_ramp_spectrum.plot(folders, COMMANDS, VERSION, project / "spectrum.png", hold_s=HOLD_S)
    text = " ".join(note.split())
    assert f"ramp_rise and ramp_fall: {COMMANDS['rise']}" in text
    assert f"model: {COMMANDS['model']}" in text and f"loop: {COMMANDS['loop']}" in text
    assert FOLDERS["model"] in text and FOLDERS["fall"] in text
    assert f"commit {VERSION}" in text
    assert str(project) not in note and "/tmp" not in note


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / FOLDERS["loop"] / "closed_loop.txt").unlink(), "closed_loop.txt"),
    (lambda root: (root / FOLDERS["model"] / "power_vpd.txt").unlink(), "power_vpd.txt"),
    (lambda root: (root / FOLDERS["model"] / "parameters.json").unlink(), "parameters.json"),
    (lambda root: (root / FOLDERS["fall"] / "ramp_waves.txt").unlink(), "ramp_waves.txt"),
    (lambda root: (root / FOLDERS["rise"] / "ramp_timing.txt").unlink(), "ramp_timing.txt"),
    (lambda root: shutil.copy(CASES / "closed_loop_garbled.txt", root / FOLDERS["loop"] / "closed_loop.txt"),
     "closed_loop.txt"),
])
def test_missing_or_garbled_file_fails(project, capsys, damage, message):
    damage(project)
    assert plot_ramp_spectrum.main(arguments()) == 1
    assert message in capsys.readouterr().err
    assert not (project / "doc" / "ramp_spectrum.png").exists()


@pytest.mark.parametrize("name", ["rise", "fall"])
def test_short_file_fails(project, capsys, name):
    path = project / FOLDERS[name] / "ramp_waves.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * 0.8)]) + "\n")
    assert plot_ramp_spectrum.main(arguments()) == 1
    assert re.match(r"plot_ramp_spectrum: .*(short of|not over)", capsys.readouterr().err)
    assert not (project / "doc" / "ramp_spectrum.png").exists()


@pytest.mark.parametrize("extra, changes, message", [
    (("--level", "1.2"), {}, "hold VRAMP at 1.5 V, not at the 1.2 V"),
    (("--hold-us", "0.3"), {}, "shorter than the ramp runs hold by themselves"),
    ((), {"fall": FOLDERS["rise"]}, "holds a rise run"),
    ((), {"loop": "/tmp/loop/spec/loop/tt"}, "relative to the project root"),
    ((), {"model_command": COMMANDS["model"] + " -D root=/tmp/x"}, "outside the project"),
])
def test_bad_arguments_fail(project, capsys, extra, changes, message):
    assert plot_ramp_spectrum.main(arguments(extra=extra, **changes)) == 1
    assert message in capsys.readouterr().err


def test_script_exits_non_zero_without_runs():
    words = []
    for name in FOLDERS:
        words += [f"--{name}", f"build/no-such-run/{name}", f"--{name}-command", f"signoff sim c {name}"]
    done = subprocess.run([sys.executable, "scripts/plot_ramp_spectrum.py", *words, "--out", os.devnull],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "plot_ramp_spectrum: build/no-such-run/model/power_vpd.txt: no such power curve" in done.stderr
