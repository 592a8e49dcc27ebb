#!/usr/bin/env python3
"""Controller benches in Icarus and Verilator, printed as failures and unknown_outputs."""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "torgm_ctrl.sv"
NETLIST = Path("build/flow/torgm_ctrl_routed.v")

# Verilator can't read the kit's UDP cell models, so the RTL runs take a
# behavioural model of the one kit cell that the RTL instantiates.
CLOCK_GATE = BENCH / "sg13g2_lgcp_1.sv"

BUILD_SECONDS = 300
RUN_SECONDS = 60

RESULT = re.compile(r"RESULT checks=(\d+) (mismatches|unknown_bits)=(\d+)")
REPORT = re.compile(r"(MISMATCH|UNKNOWN) at ")

# what Icarus and Verilator print themselves at $finish
SIMULATOR_LINE = re.compile(r"\S+:\d+: \$finish called at \d+|- \S")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    simulator: str
    gates: bool

    @property
    def top(self):
        return "torgm_ctrl_tb" if self.bench == "bench" else "torgm_ctrl_reset_tb"


RUNS = (
    Run("bench_icarus_rtl", "bench", "icarus", False),
    Run("bench_verilator_rtl", "bench", "verilator", False),
    Run("bench_icarus_gates", "bench", "icarus", True),
    Run("reset_icarus_rtl", "reset", "icarus", False),
    Run("reset_icarus_gates", "reset", "icarus", True),
)


# log parsing

def parse_log(text, counter):
    """(checks, count) from a bench's log; any other line than the bench's own fails."""
    results = []
    reports = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = RESULT.fullmatch(line)
        if match:
            if match.group(2) != counter:
                raise BenchError(f"the log counts {match.group(2)}, not {counter}: {line}")
            results.append((int(match.group(1)), int(match.group(3))))
        elif REPORT.match(line):
            reports += 1
        elif not SIMULATOR_LINE.match(line):
            raise BenchError(f"unexpected line in the log: {line}")
    if len(results) != 1:
        raise BenchError(f"the log has {len(results)} result lines, not one")
    checks, count = results[0]
    if checks == 0:
        raise BenchError("the bench made no check")
    if (count > 0) != (reports > 0):
        raise BenchError(f"the log reports {reports} lines for {count} {counter}")
    return checks, count


def same_checks(results, bench):
    """Every run of one bench must reach the same number of check points."""
    counts = {name: checks for name, (kind, checks, _) in results.items() if kind == bench}
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{name} {checks}" for name, checks in counts.items())
        raise BenchError(f"the {bench} runs stopped at different check counts: {listed}")


def totals(results):
    """failures and unknown_outputs summed over the runs that made them."""
    figures = {}
    for kind, figure in (("bench", "failures"), ("reset", "unknown_outputs")):
        counts = [count for run_kind, _, count in results.values() if run_kind == kind]
        if counts:
            figures[figure] = sum(counts)
    return figures


# simulation

def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def sources(run, netlist, rtl=RTL):
    bench = BENCH / ("torgm_ctrl_tb.sv" if run.bench == "bench" else "torgm_ctrl_reset_tb.sv")
    files = [bench]
    if not (BENCH / "torgm_ctrl_stimulus.svh").is_file():
        raise BenchError(f"{run.name}: {BENCH / 'torgm_ctrl_stimulus.svh'} is missing")
    if run.bench == "bench":
        files.append(BENCH / "torgm_ctrl_model.sv")
    files += [netlist, *kit_models()] if run.gates else [rtl, CLOCK_GATE]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{run.name}: {path} is missing")
    return files


def execute(command, log, seconds, what):
    try:
        with open(log, "w") as output:
            result = subprocess.run([str(part) for part in command], stdout=output,
                                    stderr=subprocess.STDOUT, timeout=seconds)
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end after {seconds} s, log in {log}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise BenchError(f"{what} exited with {result.returncode}, log in {log}:\n{tail}")


def simulate(run, folder, netlist=NETLIST, reset_clocks=None, rtl=RTL):
    """Build and run one bench; returns (checks, count)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(run, Path(netlist), Path(rtl))
    build_log = folder / f"{run.name}.build.log"
    log = folder / f"{run.name}.log"
    plusargs = [] if reset_clocks is None else [f"+reset_clocks={reset_clocks}"]

    # Icarus reports every edge-sensitive specify path of the kit's cells, which
    # it ignores, so its messages stay in the build log unless the build fails.
    if run.simulator == "icarus":
        image = folder / f"{run.name}.vvp"
        execute(["iverilog", "-g2012", "-I", BENCH, "-s", run.top, "-o", image, *files],
                build_log, BUILD_SECONDS, f"{run.name}: iverilog")
        execute(["vvp", "-n", image, *plusargs], log, RUN_SECONDS, f"{run.name}: vvp")
    else:
        model_folder = folder / f"{run.name}.verilator"
        execute(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2", f"-I{BENCH}",
                 "--timescale", "1ns/10ps", "--top-module", run.top,
                 "--Mdir", model_folder, "-o", run.name, *files],
                build_log, BUILD_SECONDS, f"{run.name}: verilator")
        execute([model_folder / run.name, *plusargs], log, RUN_SECONDS, f"{run.name}: model")

    counter = "mismatches" if run.bench == "bench" else "unknown_bits"
    try:
        return parse_log(log.read_text(errors="replace"), counter)
    except BenchError as error:
        raise BenchError(f"{run.name}: {error} (log in {log})") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="gate-level netlist of torgm_ctrl (default %(default)s)")
    options = parser.parse_args(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic_bench")
    results = {}
    try:
        for run in RUNS:
            sources(run, Path(options.netlist))
        for run in RUNS:
            start = time.monotonic()
            checks, count = simulate(run, folder, options.netlist)
            results[run.name] = (run.bench, checks, count)
            what = "mismatches" if run.bench == "bench" else "unknown output bits"
            print(f"{run.name}: {count} {what} in {checks} checks, "
                  f"{time.monotonic() - start:.1f} s")
        same_checks(results, "bench")
        same_checks(results, "reset")
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in totals(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
