import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bench_tops.py"
SMALL = ROOT / "tests" / "cases" / "bench_tops_small.spice"

spec = importlib.util.spec_from_file_location("bench_tops", SCRIPT)
bench_tops = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_tops)

SMALL_COSIM = """\
* generated from toy.spice by scripts/bench_tops.py, with xctrl on torgm_ctrl_cosim
* toy top
.subckt torgm a b clk en vdd vss
xctrl clk en q0 q1 trim0 trim1 trim2 trim3 trim4 vdd vss torgm_ctrl_cosim
xbias a trim0 trim1 trim2 trim3 trim4
+ q0 vb vdd vss bias
xload q0 q1 a b vb vdd vss load
.ends torgm
"""

SMALL_TRIMMED = """\
* generated from toy.spice by scripts/bench_tops.py, with xctrl on torgm_ctrl_static and xbias's trim on ports of torgm_trimmed
* toy top
.subckt torgm_trimmed a b clk en forced_trim0 forced_trim1 forced_trim2 forced_trim3 forced_trim4 vdd vss
xctrl clk en q0 q1 trim0 trim1 trim2 trim3 trim4 vdd vss torgm_ctrl_static
xbias a forced_trim0 forced_trim1 forced_trim2 forced_trim3 forced_trim4 q0 vb vdd vss bias
xload q0 q1 a b vb vdd vss load
.ends torgm_trimmed
"""


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def logical(text):
    """Cards of a SPICE text as field lists, continuations joined, comments dropped."""
    lines = text.splitlines()
    return [" ".join(lines[i].lstrip("+") for i in group).split()
            for group in bench_tops.cards(text) if not lines[group[0]].startswith("*")]


def test_small_known_answers():
    assert bench_tops.retarget(SMALL.read_text(), "toy.spice") == SMALL_COSIM
    assert bench_tops.static(SMALL.read_text(), "toy.spice") == SMALL_COSIM.replace(
        "torgm_ctrl_cosim", "torgm_ctrl_static")
    assert bench_tops.trimmed(SMALL.read_text(), "toy.spice") == SMALL_TRIMMED


@pytest.mark.parametrize("make, target", [
    (bench_tops.retarget, "torgm_ctrl_cosim"), (bench_tops.static, "torgm_ctrl_static")])
def test_product_top_changes_only_the_controller(make, target):
    source = logical((ROOT / "circuit" / "torgm.spice").read_text())
    top = logical(make((ROOT / "circuit" / "torgm.spice").read_text()))
    changed = [(old, new) for old, new in zip(source, top) if old != new]
    assert len(top) == len(source)
    assert len(changed) == 1
    old, new = changed[0]
    assert old[:-1] == new[:-1]
    assert (old[-1], new[-1]) == ("torgm_ctrl", target)


def test_product_trimmed_top_changes_the_bias_trim_and_the_name():
    text = (ROOT / "circuit" / "torgm.spice").read_text()
    source, top = logical(text), logical(bench_tops.trimmed(text))
    changed = [(old, new) for old, new in zip(source, top) if old != new]
    assert [old[0] for old, _ in changed] == [".subckt", "xctrl", "xbias", ".ends"]
    (_, header), (_, controller), (old_bias, new_bias), _ = changed
    assert controller[-1] == "torgm_ctrl_static"
    assert header[1] == "torgm_trimmed"
    assert header[-7:] == [f"forced_trim{bit}" for bit in range(5)] + ["vdd", "vss"]
    assert [f for f in new_bias if f not in old_bias] == [f"forced_trim{bit}" for bit in range(5)]
    assert not any(f.startswith("trim") for f in new_bias)


@pytest.mark.parametrize("top", ["cosim", "static", "trimmed"])
def test_command_line(tmp_path, top):
    output = tmp_path / "top.spice"
    result = run(top, SMALL, "-o", output)
    assert result.returncode == 0, result.stderr
    expected = {"cosim": SMALL_COSIM, "trimmed": SMALL_TRIMMED,
                "static": SMALL_COSIM.replace("torgm_ctrl_cosim", "torgm_ctrl_static")}[top]
    assert output.read_text().splitlines()[1:] == expected.splitlines()[1:]


@pytest.mark.parametrize("text, count", [
    ("* no controller\n.subckt toy a vdd vss\nxload a vdd vss load\n.ends toy\n", 0),
    ("xctrl a b torgm_ctrl\nxctrl2 c d torgm_ctrl\n", 2),
    ("* xctrl a b torgm_ctrl\n", 0),
])
def test_controller_not_found_once_fails(tmp_path, text, count):
    source = tmp_path / "torgm.spice"
    source.write_text(text)
    result = run("cosim", source, "-o", tmp_path / "top.spice")
    assert result.returncode != 0
    assert f"has {count} instances of torgm_ctrl, not one" in result.stderr
    assert not (tmp_path / "top.spice").exists()


@pytest.mark.parametrize("text, message", [
    (".subckt torgm a vdd vss\nxc a torgm_ctrl\nxbias a trim0 trim1 trim2 trim3 vdd vss bias\n"
     ".ends torgm\n", "the bias card has 0 pins trim4"),
    (".subckt torgm a vdd vss\nxc a torgm_ctrl\nxbias trim0 trim0 trim1 trim2 trim3 trim4 vdd vss "
     "bias\n.ends torgm\n", "the bias card has 2 pins trim0"),
    ("xc a torgm_ctrl\nxbias trim0 trim1 trim2 trim3 trim4 vdd vss bias\n",
     "has 0 .subckt torgm lines"),
    (".subckt torgm a vdd vss\nxbias trim0 trim1 trim2 trim3 trim4 vdd vss bias\n.ends torgm\n",
     "has 0 instances of torgm_ctrl"),
])
def test_bad_bias_card_fails(tmp_path, text, message):
    source = tmp_path / "torgm.spice"
    source.write_text(text)
    result = run("trimmed", source, "-o", tmp_path / "top.spice")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "top.spice").exists()


def test_missing_source_fails(tmp_path):
    result = run("cosim", tmp_path / "absent.spice", "-o", tmp_path / "top.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
