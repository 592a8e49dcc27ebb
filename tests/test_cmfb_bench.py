import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "cmfb.sp"

# A linear stand-in for each common-mode loop, with the bench's node and
# source names: the load side (load) is a gate capacitance and a leak, it
# drives an integrator (the integrating node), and that drives the cmfb output
# (cmfb), a diode conductance with its own capacitance.
LOOP = """\
g{n}f 0 int{n} load{n} 0 {gm1}
cint{n} int{n} 0 {cint}
rint{n} int{n} 0 {rint}
g{n}d cmfb{n} 0 int{n} 0 {gm2}
rd{n} cmfb{n} 0 {rd}
cd{n} cmfb{n} 0 {cd}
rl{n} load{n} 0 {rl}
cl{n} load{n} 0 {cl}
vinj{n} load{n} cmfb{n} dc 0 ac 0
iinj{n} 0 load{n} dc 0 ac 0
"""

# node 1 like node 1 at code 0 (diode and gates of the same order near the
# crossover), node 2 with a stiff diode
LOOPS = {
    1: dict(gm1=15e-6, cint=3.5e-12, rint=1e8, gm2=35e-6, rd=1 / 5e-6, cd=80e-15,
            rl=1e9, cl=370e-15),
    2: dict(gm1=15e-6, cint=3.5e-12, rint=1e8, gm2=35e-6, rd=1 / 40e-6, cd=80e-15,
            rl=1e9, cl=120e-15),
}


def impedances(freq, values):
    s = 2j * math.pi * freq
    source = 1 / (1 / values["rd"] + s * values["cd"])
    load = 1 / (1 / values["rl"] + s * values["cl"])
    node = 1 / (1 / values["rint"] + s * values["cint"])
    # open-circuit cmfb voltage against the load-side voltage, negated
    forward = values["gm1"] * node * values["gm2"] * source
    return forward, source, load


def margin(freq, loop):
    crossing = np.nonzero(np.abs(loop) < 1)[0][0]
    f = np.interp(0, -20 * np.log10(np.abs(loop[crossing - 1:crossing + 1])),
                  np.log10(freq[crossing - 1:crossing + 1]))
    phase = np.interp(f, np.log10(freq), np.unwrap(np.angle(loop)))
    return 180 + math.degrees(phase), 10 ** f


def expected(values):
    freq = np.logspace(3, 9, 60001)
    forward, source, load = impedances(freq, values)
    true_loop = forward * load / (source + load)
    voltage_only = forward + source / load
    return margin(freq, true_loop), margin(freq, voltage_only)


def control_block():
    text = BENCH.read_text()
    start = text.index("\n.control")
    return text[start + 1:text.index(".endc", start) + len(".endc")]


def run_bench(tmp_path, loops):
    deck = ["cmfb bench control block on a linear stand-in",
            "vdd vdd 0 1.2"]
    deck += ["vcode%d c%d 0 0\nrcode%d c%d 0 1k" % (b, b, b, b) for b in range(3)]
    deck += [LOOP.format(n=n, **values) for n, values in loops.items()]
    deck += [control_block(), ".end", ""]
    (tmp_path / "cmfb.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "cmfb.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    return result.stdout + result.stderr


def figures(output, name):
    return {match[0]: float(match[1]) for match in
            re.findall(r"^(%s\S*) = ([-+0-9.eE]+)\s*$" % name, output, re.M)}


def test_stand_in_separates_the_injections():
    # the case the bench exists for: a voltage injection alone reads node 1
    # tens of degrees too high
    (true_pm, _), (voltage_pm, _) = expected(LOOPS[1])
    assert voltage_pm - true_pm > 30
    (true_pm, _), (voltage_pm, _) = expected(LOOPS[2])
    assert abs(voltage_pm - true_pm) < 5


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("cmfb"), LOOPS)


def test_double_injection_reads_the_loop(bench_output):
    output = bench_output
    margins = figures(output, "pm_deg_c")
    crossovers = figures(output, "ugf_mhz_c")
    assert len(margins) == 4 and len(crossovers) == 4, output
    for node, values in LOOPS.items():
        (pm, ugf), _ = expected(values)
        for code in (0, 7):
            assert margins["pm_deg_c%d_node%d" % (code, node)] == pytest.approx(pm, abs=0.5)
            assert crossovers["ugf_mhz_c%d_node%d" % (code, node)] == pytest.approx(ugf / 1e6,
                                                                                    rel=0.01)
    # the figure that signoff judges is each loop's margin again
    plain = [float(value) for value in re.findall(r"^pm_deg = ([-+0-9.eE]+)\s*$", output, re.M)]
    assert sorted(plain) == sorted(margins.values())


def test_load_ratio_at_the_crossover(bench_output):
    ratios = figures(bench_output, "load_ratio_c")
    for node, values in LOOPS.items():
        (_, ugf), _ = expected(values)
        _, source, load = impedances(np.array([ugf]), values)
        assert ratios["load_ratio_c0_node%d" % node] == pytest.approx(abs(source / load)[0],
                                                                      rel=0.02)


def test_loop_without_crossover_gives_no_margin(tmp_path):
    weak = {n: dict(values, gm2=values["gm2"] * 1e-4) for n, values in LOOPS.items()}
    output = run_bench(tmp_path, weak)
    assert not figures(output, "pm_deg"), output
