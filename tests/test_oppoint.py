"""Tests of the oppoint bench's post script on a small hand-made circuit."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "oppoint.py"
CASES = ROOT / "tests" / "cases"
CASE_FILES = ("oppoint_netlist.txt", "oppoint_a.txt", "oppoint_b.txt")
OPTIONS = ("--netlist", "oppoint_netlist.txt", "--logic", "xdut.xctrl.", "--supply", "vdd",
           "--ground", "0", "--off-current", "50e-9", "--on-drive", "0.2")


@pytest.fixture
def folder(tmp_path):
    for name in CASE_FILES:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def run(folder, *dumps, options=OPTIONS):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *dumps, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def set_value(dump, device, key, value):
    """Rewrite one operating-point value of one device in a dump."""
    lines = dump.read_text().splitlines()
    start = lines.index(f"n.xdut.{device}:")
    for index in range(start + 2, start + 13):
        if lines[index].split()[0] == key:
            lines[index] = f"{key:>11} {value:>21}"
    dump.write_text("\n".join(lines) + "\n")


def assert_fails(result, text):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert text in result.stderr


# Known answer

def test_known_answer(folder):
    values = figures(run(folder, "oppoint_a.txt", "oppoint_b.txt"))
    # vtail at point a: 110 uS into 100 fF of tail gate, 4 fF of switch
    # drains and a 20 fF capacitor
    pole = 110e-6 / (2 * math.pi * 124e-15) / 1e6
    assert values["switch_pole_mhz"] == pytest.approx(pole, rel=1e-5)
    assert values["switch_ron_kohm"] == pytest.approx(1 / 110e-6 / 1e3, rel=1e-5)
    assert values["sat_margin_mv"] == pytest.approx(60.0)


@pytest.mark.parametrize("order", [("oppoint_a.txt", "oppoint_b.txt"), ("oppoint_b.txt", "oppoint_a.txt")])
def test_worst_in_either_order(folder, order):
    result = run(folder, *order)
    values = figures(result)
    assert values["sat_margin_mv"] == pytest.approx(60.0)
    assert values["switch_pole_mhz"] == pytest.approx(141.186, rel=1e-5)
    assert "worst saturation margin at oppoint_b: xdut.xmp" in result.stdout
    assert "worst switch pole at oppoint_a: node xdut.vtail" in result.stdout


def test_single_point_names_its_own_worst(folder):
    result = run(folder, "oppoint_a.txt")
    assert figures(result)["sat_margin_mv"] == pytest.approx(80.0)
    assert "xdut.xmt" in result.stdout


def test_roles(folder):
    result = run(folder, "oppoint_a.txt", options=OPTIONS + ("--report", "report.txt"))
    figures(result)
    report = (folder / "report.txt").read_text()
    assert "off xdut.xdum" in report
    assert "switch xdut.enb" in report
    assert "xctrl" not in report
    assert "margin xdut.xen" not in report
    assert "analog devices 9, switches 4 on 2 nodes" in result.stdout


def test_inverter_with_ends_swapped(folder):
    # extracted netlists name a device's ends in either order
    netlist = folder / "oppoint_netlist.txt"
    text = netlist.read_text()
    text = text.replace("nsg13_lv_nmos xdut.enb en 0 0", "nsg13_lv_nmos 0 en xdut.enb 0")
    text = text.replace("nsg13_lv_pmos xdut.enb en vdd vdd", "nsg13_lv_pmos vdd en xdut.enb vdd")
    netlist.write_text(text)
    result = run(folder, "oppoint_a.txt", "oppoint_b.txt", options=OPTIONS + ("--report", "report.txt"))
    assert figures(result)["switch_pole_mhz"] == pytest.approx(141.186, rel=1e-5)
    assert "switch xdut.enb" in (folder / "report.txt").read_text()


def test_switch_off_everywhere_is_idle(folder):
    dump = folder / "oppoint_a.txt"
    set_value(dump, "xen.xtn.nsg13_lv_nmos", "vgs", "0")
    set_value(dump, "xen.xtp.nsg13_lv_pmos", "vgs", "0")
    result = run(folder, "oppoint_a.txt", options=OPTIONS + ("--report", "report.txt"))
    figures(result)
    assert "idle xdut.vtail" in (folder / "report.txt").read_text()


# Inputs that must fail

def test_missing_dump_fails(folder):
    assert_fails(run(folder, "oppoint_a.txt", "oppoint_c.txt"), "oppoint_c.txt")


def test_missing_netlist_fails(folder):
    (folder / "oppoint_netlist.txt").unlink()
    assert_fails(run(folder, "oppoint_a.txt"), "oppoint_netlist.txt")


def test_garbled_value_fails(folder):
    set_value(folder / "oppoint_b.txt", "xmp.nsg13_lv_nmos", "vsat", "0.0.6")
    assert_fails(run(folder, "oppoint_a.txt", "oppoint_b.txt"), "oppoint_b.txt")


def test_garbled_line_fails(folder):
    dump = folder / "oppoint_a.txt"
    dump.write_text(dump.read_text() + "Error: simulation interrupted\n")
    assert_fails(run(folder, "oppoint_a.txt"), "not a device dump line")


def test_device_missing_from_dump_fails(folder):
    dump = folder / "oppoint_a.txt"
    lines = dump.read_text().splitlines()
    start = lines.index("n.xdut.xmp.nsg13_lv_nmos:")
    dump.write_text("\n".join(lines[:start] + lines[start + 13:]) + "\n")
    assert_fails(run(folder, "oppoint_a.txt"), "no operating point for xdut.xmp")


def test_value_missing_from_dump_fails(folder):
    dump = folder / "oppoint_a.txt"
    dump.write_text("\n".join(line for line in dump.read_text().splitlines() if "cjd" not in line) + "\n")
    assert_fails(run(folder, "oppoint_a.txt"), "has no cjd")


def test_listing_cut_short_fails(folder):
    listing = folder / "oppoint_netlist.txt"
    listing.write_text(listing.read_text().replace(": .end", ": .model xdut.xmp:cut"))
    assert_fails(run(folder, "oppoint_a.txt"), "cut short")


def test_other_element_on_switched_node_fails(folder):
    listing = folder / "oppoint_netlist.txt"
    listing.write_text(listing.read_text().replace(
        "c.xdut.xw.c1 xdut.vtail 0 c=", "c.xdut.xw.c1 xdut.vtail 0 cmim_core l="))
    assert_fails(run(folder, "oppoint_a.txt"), "not a plain capacitor")


def load_script():
    import importlib.util
    sys.path.insert(0, str(ROOT / "benches" / "post"))
    spec = importlib.util.spec_from_file_location("oppoint", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("lines, driven", [
    # the gate line has more terminals, but the other side carries a resistor
    ({"vref"}, "gate"),
    # with no resistor the side with fewer terminals is driven, as before
    (set(), "vref"),
])
def test_switch_never_drives_a_resistor_line(lines, driven):
    oppoint = load_script()
    Mos = oppoint.Mos
    devices = {
        "xctrl.inv": Mos("xctrl.inv", "n", "en", "clk", "0", "0"),
        "pass": Mos("pass", "n", "gate", "en", "vref", "0"),
        "unit1": Mos("unit1", "n", "d1", "gate", "t1", "0"),
        "unit2": Mos("unit2", "n", "d2", "gate", "t2", "0"),
        "unit3": Mos("unit3", "n", "d3", "gate", "t3", "0"),
        "sense": Mos("sense", "n", "d4", "vref", "t4", "0"),
    }
    _, switches = oppoint.roles(devices, "xctrl.", "vdd", "0", lines)
    assert switches == {driven: ["pass"]}
