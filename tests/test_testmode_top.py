import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "testmode_top.py"
SMALL = ROOT / "tests" / "cases" / "testmode_top_small.spice"

spec = importlib.util.spec_from_file_location("testmode_top", SCRIPT)
testmode_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode_top)

SMALL_TOP = """\
* generated from toy.spice by scripts/testmode_top.py, with xctrl on torgm_ctrl_cosim
* toy top
.subckt toy a b clk en vdd vss
xctrl clk en q0 q1 vdd vss torgm_ctrl_cosim
xload q0 q1 a b vdd vss load
.ends toy
"""


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_small_known_answer():
    assert testmode_top.retarget(SMALL.read_text(), "toy.spice") == SMALL_TOP


def test_product_top_changes_only_the_controller():
    source = (ROOT / "circuit" / "torgm.spice").read_text().splitlines()
    top = testmode_top.retarget("\n".join(source)).splitlines()
    assert top[0].startswith("* generated from circuit/torgm.spice")
    changed = [(old, new) for old, new in zip(source, top[1:]) if old != new]
    assert len(top) == len(source) + 1
    assert len(changed) == 1
    old, new = changed[0]
    assert old.split()[:-1] == new.split()[:-1]
    assert (old.split()[-1], new.split()[-1]) == ("torgm_ctrl", "torgm_ctrl_cosim")


def test_command_line(tmp_path):
    output = tmp_path / "top.spice"
    result = run(SMALL, "-o", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[1:] == SMALL_TOP.splitlines()[1:]


@pytest.mark.parametrize("text, count", [
    ("* no controller\n.subckt toy a vdd vss\nxload a vdd vss load\n.ends toy\n", 0),
    ("xctrl a b torgm_ctrl\nxctrl2 c d torgm_ctrl\n", 2),
    ("* xctrl a b torgm_ctrl\n", 0),
])
def test_controller_not_found_once_fails(tmp_path, text, count):
    source = tmp_path / "torgm.spice"
    source.write_text(text)
    result = run(source, "-o", tmp_path / "top.spice")
    assert result.returncode != 0
    assert f"has {count} instances of torgm_ctrl, not one" in result.stderr
    assert not (tmp_path / "top.spice").exists()


def test_missing_source_fails(tmp_path):
    result = run(tmp_path / "absent.spice", "-o", tmp_path / "top.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
