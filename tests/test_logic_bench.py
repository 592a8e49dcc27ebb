import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic" / "run.py"
FAULT = ROOT / "tests" / "faults" / "thermometer_off_by_one.patch"

spec = importlib.util.spec_from_file_location("logic_run", SCRIPT)
logic_run = importlib.util.module_from_spec(spec)
sys.modules["logic_run"] = logic_run
spec.loader.exec_module(logic_run)

RUNS = {run.name: run for run in logic_run.RUNS}
NETLIST = ROOT / "build" / "flow" / "torgm_ctrl_routed.v"


def run_script(*arguments, folder, environment=None):
    environment = dict(os.environ if environment is None else environment)
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figure_lines(output):
    return [line for line in output.splitlines() if " = " in line]


# log parsing

def test_icarus_log_known_answer():
    text = (CASES / "logic_icarus_mismatches.log").read_text()
    assert logic_run.parse_log(text, "mismatches") == (2303, 3)


def test_verilator_log_known_answer():
    text = (CASES / "logic_verilator_clean.log").read_text()
    assert logic_run.parse_log(text, "mismatches") == (2303, 0)


def test_reset_log_known_answer():
    text = (CASES / "logic_reset_unknown.log").read_text()
    assert logic_run.parse_log(text, "unknown_bits") == (1110, 16)


@pytest.mark.parametrize("case", [
    "logic_empty.log",
    "logic_garbled.log",
    "logic_two_results.log",
    "logic_stray_line.log",
    "logic_unreported.log",
    "logic_no_checks.log",
])
def test_bad_log_fails(case):
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_log((CASES / case).read_text(), "mismatches")


def test_log_of_the_other_bench_fails():
    text = (CASES / "logic_reset_unknown.log").read_text()
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_log(text, "mismatches")


# totals over runs

@pytest.mark.parametrize("counts", [(0, 5, 2), (2, 5, 0), (5, 0, 2)])
def test_failures_are_summed_in_any_order(counts):
    results = {f"bench_{index}": ("bench", 2303, count) for index, count in enumerate(counts)}
    results["reset_0"] = ("reset", 1111, 3)
    results["reset_1"] = ("reset", 1111, 0)
    assert logic_run.totals(results) == {"failures": 7, "unknown_outputs": 3}


def test_unknowns_are_summed_in_both_orders():
    for counts in ((0, 9), (9, 1)):
        results = {f"reset_{index}": ("reset", 1111, count) for index, count in enumerate(counts)}
        assert logic_run.totals(results) == {"unknown_outputs": sum(counts)}


def test_figure_without_runs_is_not_printed():
    assert logic_run.totals({"bench_0": ("bench", 2303, 0)}) == {"failures": 0}
    assert logic_run.totals({}) == {}


@pytest.mark.parametrize("checks", [(2303, 2300), (2300, 2303)])
def test_runs_with_unequal_check_counts_fail(checks):
    results = {f"bench_{index}": ("bench", count, 0) for index, count in enumerate(checks)}
    with pytest.raises(logic_run.BenchError):
        logic_run.same_checks(results, "bench")


def test_runs_with_equal_check_counts_pass():
    results = {"bench_0": ("bench", 2303, 0), "bench_1": ("bench", 2303, 4),
               "reset_0": ("reset", 1111, 0)}
    logic_run.same_checks(results, "bench")
    logic_run.same_checks(results, "reset")


# command failures print no figure

def test_missing_netlist_fails(tmp_path):
    result = run_script("--netlist", tmp_path / "absent.v", folder=tmp_path)
    assert result.returncode != 0
    assert "absent.v" in result.stderr
    assert figure_lines(result.stdout) == []


def test_missing_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_script(folder=tmp_path, environment=environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert figure_lines(result.stdout) == []


def test_missing_simulator_fails(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module torgm_ctrl; endmodule\n")
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty), PDK_ROOT=str(fake_kit(tmp_path)))
    result = run_script("--netlist", netlist, folder=tmp_path / "run", environment=environment)
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert figure_lines(result.stdout) == []


# sources of each run

def fake_kit(folder):
    kit = folder / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    kit.mkdir(parents=True)
    for name in ("sg13g2_udp.v", "sg13g2_stdcell.v"):
        (kit / name).write_text("")
    return folder / "kit"


def test_rtl_runs_take_the_clock_gate_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module torgm_ctrl; endmodule\n")
    for run in logic_run.RUNS:
        files = logic_run.sources(run, netlist)
        names = [path.name for path in files]
        if run.gates:
            assert netlist in files and "sg13g2_stdcell.v" in names
            assert logic_run.CLOCK_GATE not in files
        else:
            assert logic_run.CLOCK_GATE in files and logic_run.RTL in files
            assert "sg13g2_stdcell.v" not in names


def test_missing_clock_gate_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_run, "CLOCK_GATE", tmp_path / "sg13g2_lgcp_1.sv")
    with pytest.raises(logic_run.BenchError, match="sg13g2_lgcp_1.sv"):
        logic_run.sources(RUNS["bench_verilator_rtl"], NETLIST)


# the benches themselves, in Icarus

@pytest.mark.parametrize("name", ["reset_icarus_rtl", "reset_icarus_gates"])
def test_reset_test_counts_unknowns_without_reset(name, tmp_path):
    run = RUNS[name]
    checks, unknown = logic_run.simulate(run, tmp_path, NETLIST, reset_clocks=0)
    assert checks > 1000
    assert unknown > 0
    assert logic_run.simulate(run, tmp_path, NETLIST)[1] == 0


def test_bench_catches_the_thermometer_fault(tmp_path):
    rtl = tmp_path / "rtl" / "torgm_ctrl.sv"
    rtl.parent.mkdir()
    shutil.copy(ROOT / "rtl" / "torgm_ctrl.sv", rtl)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    run = RUNS["bench_icarus_rtl"]
    assert logic_run.simulate(run, tmp_path / "fault", rtl=rtl)[1] > 0
    assert logic_run.simulate(run, tmp_path / "clean")[1] == 0
