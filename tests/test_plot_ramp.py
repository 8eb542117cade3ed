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

F0 = 915e6
STEP = 10e-12
HELD = 1.605
AMPLITUDE = 1.05
GAIN = 1.07
ENVELOPE_LAG = 20e-9
LINE_LAG = 30e-9
VERSION = "abc1234"

RISE = {"rise_start": 100e-9, "ramp_time": 200e-9, "stop_time": 850e-9}
FALL = {"fall_start": 100e-9, "ramp_time": 200e-9, "stop_time": 350e-9}
LINE = {"rise_start": 200e-9, "ramp_time": 200e-9, "fall_start": 600e-9, "ramp_stop": 1000e-9,
        "step_start": 200e-9, "step_time": 100e-9, "step_stop": 400e-9, "enable_time": 20e-9, "enable_stop": 1200e-9}

FOLDERS = {"rise": "build/ramp/spec/ramp_rise/tt_vpa_2.4", "fall": "build/ramp/spec/ramp_fall/tt_vpa_2.4",
           "line": "build/line/spec/line/tt_vpa_2.4"}
RAMP_COMMAND = "signoff sim signoff/louvra.toml ramp_rise ramp_fall --corner tt --at vpa=2.4 -j 2 --out build/ramp"
LINE_COMMAND = "signoff sim signoff/louvra.toml line --corner tt --at vpa=2.4 --out build/line"


def edge(time, start, ramp_time, rising):
    progress = np.clip((time - start) / ramp_time, 0, 1)
    up = 0.5 * (1 - np.cos(np.pi * progress))
    return up if rising else 1 - up


def write_timing(path, timing):
    path.write_text("".join(f"{name} = {value:.6E}\n" for name, value in timing.items()))


def write_table(path, columns, rows):
    np.savetxt(path, np.column_stack(rows), fmt="%.10e", header=" ".join(columns), comments="")


def write_ramp_run(folder, timing, held=HELD, amplitude=AMPLITUDE, lag=ENVELOPE_LAG):
    """One ramp run: VPD follows VRAMP exactly, the RFOUT envelope lags it by lag."""
    folder.mkdir(parents=True, exist_ok=True)
    rising = "rise_start" in timing
    start = timing["rise_start"] if rising else timing["fall_start"]
    time = np.arange(0, timing["stop_time"] + STEP / 2, STEP)
    shape = edge(time, start, timing["ramp_time"], rising)
    envelope = amplitude * edge(time, start + lag, timing["ramp_time"], rising)
    rfout = envelope * np.sin(2 * np.pi * F0 * time + 0.4)
    write_timing(folder / "ramp_timing.txt", timing)
    write_table(folder / "ramp_waves.txt", ["time", "v(rfout)", "v(vpd)", "v(vramp)"],
                [time, rfout, held * shape, held / GAIN * shape])


def write_line_run(folder, timing=LINE, lag=LINE_LAG):
    """The line ramp: VPD is 1.07 VRAMP delayed by lag."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, timing["ramp_stop"] + 0.5e-9, 1e-9)

    def vramp(at):
        return (HELD / GAIN * (edge(at, timing["rise_start"], timing["ramp_time"], True)
                               - 1 + edge(at, timing["fall_start"], timing["ramp_time"], False)))

    write_timing(folder / "line_timing.txt", timing)
    write_table(folder / "line_ramp.txt", ["time", "v(vpd)", "v(vramp)", "v(xdut.xl.pg)", "v(xdut.xl.pf)"],
                [time, GAIN * vramp(time - lag), vramp(time), np.full(len(time), 1.2), np.full(len(time), 0.9)])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """A project-like folder holding a rise, a fall and a line run."""
    root = tmp_path_factory.mktemp("project")
    write_ramp_run(root / FOLDERS["rise"], RISE)
    write_ramp_run(root / FOLDERS["fall"], FALL)
    write_line_run(root / FOLDERS["line"])
    return root


@pytest.fixture
def project(runs, tmp_path, monkeypatch):
    """A copy of the runs as the working folder, with a fixed commit."""
    shutil.copytree(runs, tmp_path / "project")
    monkeypatch.chdir(tmp_path / "project")
    monkeypatch.setattr(plot_ramp, "commit", lambda: VERSION)
    return tmp_path / "project"


def arguments(out="doc/ramp_burst.png", **changes):
    values = {"rise": FOLDERS["rise"], "fall": FOLDERS["fall"], "line": FOLDERS["line"],
              "rise_command": RAMP_COMMAND, "fall_command": RAMP_COMMAND, "line_command": LINE_COMMAND}
    values.update(changes)
    return [values["rise"], values["fall"], values["line"], "--rise-command", values["rise_command"],
            "--fall-command", values["fall_command"], "--line-command", values["line_command"], "--out", out]


def printed(text):
    """{run: {figure: value}} from the lines 'run: name value, name value'."""
    runs = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+): (.*)", line)
        if match:
            runs[match[1]] = {name: float(value) for name, value in
                              (pair.split(" ") for pair in match[2].split(", "))}
    return runs


def test_writes_png_and_prints_figures(project, capsys):
    assert plot_ramp.main(arguments()) == 0
    assert (project / "doc" / "ramp_burst.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"ramp_rise", "ramp_fall", "line"}

    rise, fall, line = figures["ramp_rise"], figures["ramp_fall"], figures["line"]
    assert rise["vpd_held_v"] == pytest.approx(HELD, rel=1e-3)
    assert fall["envelope_held_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert rise["envelope_lag_ns"] == pytest.approx(1e9 * ENVELOPE_LAG, abs=0.6)
    assert fall["envelope_lag_ns"] == pytest.approx(1e9 * ENVELOPE_LAG, abs=0.6)
    assert rise["envelope_slope_ratio"] == pytest.approx(1, abs=0.02)
    assert rise["vpd_overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert rise["envelope_reversals"] == 0
    assert line["vpd_held_v"] == pytest.approx(HELD, rel=1e-3)
    assert line["lag_rise_ns"] == pytest.approx(1e9 * LINE_LAG, abs=0.5)
    assert line["lag_fall_ns"] == pytest.approx(1e9 * LINE_LAG, abs=0.5)
    assert line["slope_rise_ratio"] == pytest.approx(1, abs=0.02)


def test_caption_names_runs_inside_the_project(project):
    folders = {name: Path(folder) for name, folder in FOLDERS.items()}
    commands = {"rise": RAMP_COMMAND, "fall": RAMP_COMMAND, "line": LINE_COMMAND}
    _, note = plot_ramp.plot(folders, commands, VERSION, project / "burst.png")
    text = " ".join(note.split())
    assert f"ramp_rise and ramp_fall: {RAMP_COMMAND}" in text
    assert f"line: {LINE_COMMAND}" in text
    assert FOLDERS["rise"] in text and FOLDERS["line"] in text
    assert f"commit {VERSION}" in text
    assert "half-height lag 20." in text
    assert str(project) not in note and "/tmp" not in note


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / FOLDERS["fall"] / "ramp_waves.txt").unlink(), "ramp_waves.txt"),
    (lambda root: (root / FOLDERS["rise"] / "ramp_timing.txt").unlink(), "ramp_timing.txt"),
    (lambda root: (root / FOLDERS["line"] / "line_ramp.txt").unlink(), "line_ramp.txt"),
    (lambda root: (root / FOLDERS["line"] / "line_timing.txt").unlink(), "line_timing.txt"),
])
def test_missing_file_fails(project, capsys, damage, message):
    damage(project)
    assert plot_ramp.main(arguments()) == 1
    assert message in capsys.readouterr().err
    assert not (project / "doc" / "ramp_burst.png").exists()


def truncate(path, share):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * share)]) + "\n")


@pytest.mark.parametrize("name", [f"{FOLDERS['rise']}/ramp_waves.txt", f"{FOLDERS['fall']}/ramp_waves.txt",
                                  f"{FOLDERS['line']}/line_ramp.txt"])
def test_short_file_fails(project, capsys, name):
    truncate(project / name, 0.8)
    assert plot_ramp.main(arguments()) == 1
    assert re.match(r"plot_ramp: .*(short of|not over)", capsys.readouterr().err)
    assert not (project / "doc" / "ramp_burst.png").exists()


@pytest.mark.parametrize("changes, message", [
    ({"rise": FOLDERS["fall"]}, "holds a fall run"),
    ({"line": "/tmp/line/spec/line/tt_vpa_2.4"}, "relative to the project root"),
    ({"line": "../line/spec/line/tt_vpa_2.4"}, "relative to the project root"),
    ({"line_command": LINE_COMMAND.replace("--out build/line", "--out /tmp/line")}, "outside the project"),
    ({"line_command": LINE_COMMAND.replace("build/line", "build/other")}, "is not in build/other"),
    ({"rise_command": "python3 bench.py"}, "not a signoff sim command"),
])
def test_bad_arguments_fail(project, capsys, changes, message):
    assert plot_ramp.main(arguments(**changes)) == 1
    assert message in capsys.readouterr().err


def test_script_exits_non_zero_without_runs():
    done = subprocess.run([sys.executable, "scripts/plot_ramp.py", "build/no-such-run/rise", "build/no-such-run/fall",
                           "build/no-such-run/line", "--rise-command", "signoff sim c ramp_rise",
                           "--fall-command", "signoff sim c ramp_fall", "--line-command", "signoff sim c line",
                           "--out", os.devnull], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "plot_ramp: cannot read build/no-such-run/rise/ramp_timing.txt" in done.stderr
