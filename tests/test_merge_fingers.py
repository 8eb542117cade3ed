import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from merge_fingers import NetlistError, merge  # noqa: E402

HEADER = ".subckt flat A B S VSS\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_sum_and_count():
    text = HEADER + (
        "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=6 l=0.15\n"
        "X1 A B S VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.25 ps=0.5 w=6 l=0.15\n"
        "X2 A B S VSS sky130_fd_pr__nfet_01v8 ad=2 pd=3 as=4 ps=5 w=6 l=0.15\n"
        ".ends\n")
    [device] = devices(merge(text, "core"))
    assert device[1:6] == ["A", "B", "S", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = params(device)
    assert int(values["nf"]) == 3
    assert float(values["w"]) == pytest.approx(18)
    assert float(values["ad"]) == pytest.approx(3.5)
    assert float(values["as"]) == pytest.approx(7.25)
    assert float(values["pd"]) == pytest.approx(6)
    assert float(values["ps"]) == pytest.approx(9.5)


@pytest.mark.parametrize("order", ["drain_first", "source_first"])
def test_swapped_finger_keeps_areas_with_their_nets(order):
    # the second finger names the same pair the other way round; its areas follow the nets
    straight = "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=6 l=0.15\n"
    swapped = "X1 S B A VSS sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=6 l=0.15\n"
    body = straight + swapped if order == "drain_first" else swapped + straight
    [device] = devices(merge(HEADER + body + ".ends\n", "core"))
    values = params(device)
    area = {device[1]: float(values["ad"]), device[3]: float(values["as"])}
    perimeter = {device[1]: float(values["pd"]), device[3]: float(values["ps"])}
    assert area == {"A": pytest.approx(9), "S": pytest.approx(6)}
    assert perimeter == {"A": pytest.approx(90), "S": pytest.approx(60)}


def test_unequal_devices_stay_apart():
    text = HEADER + (
        "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.15\n"
        "X1 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.5\n"
        "X2 A S B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.15\n"
        "X3 A B S VSS sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.15\n"
        ".ends\n")
    assert len(devices(merge(text, "core"))) == 4


def test_ports_continuation_and_capacitors():
    text = ("* header\n.subckt flat A B\n+ S VSS\n"
            "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1\n+ w=6 l=0.15\n"
            "C0 A VSS 1.5f\nC1 B S 0\n.ends\n")
    merged = merge(text, "core")
    assert ".subckt core A B S VSS" in merged
    assert [line for line in merged.splitlines() if line.startswith("C")] == ["C0 A VSS 1.5f"]
    assert merged.rstrip().endswith(".ends core")


@pytest.mark.parametrize("text, message", [
    ("", "expected one .subckt"),
    (HEADER + ".ends\n", "no transistors"),
    (HEADER + "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=6 l=0.15\n.ends\n", "missing ps"),
    (HEADER + "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=nan w=6 l=0.15\n.ends\n", "not a size"),
    (HEADER + "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=x w=6 l=0.15\n.ends\n", "not a number"),
    (HEADER + "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=-6 l=0.15\n.ends\n", "not a size"),
    (HEADER + "R0 A B 10\n.ends\n", "not understood"),
    (HEADER + "X0 A B S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.15\n", "no .ends"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(text, "core")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           "--cell", "core", "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "merge_fingers:" in done.stderr
    assert not (tmp_path / "out.spice").exists()
