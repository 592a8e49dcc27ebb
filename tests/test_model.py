import math

import numpy as np
import pytest

from model.bench import compare, run_deck
from model.biquad import Biquad, Cell, Node, cutoff, integrated, quality
from model.runs import RunError, cells_from_array_run, read_figures, read_table

FREQ = np.logspace(4, np.log10(40e6), 300)
GU = 15.5e-6


def ideal(units=8, c1=3.5e-12, c2=7e-12, gu=GU):
    cell = Cell(units=units, gu=gu, tau=0.0, go=0.0, cout=0.0, cin=0.0)
    return Biquad(cell, Node(c=c1, r=0.0), Node(c=c2, r=0.0))


def test_ideal_biquad_cutoff_and_q():
    # f0 = G / (2 pi sqrt(C1 C2)) and Q = sqrt(C1 / C2); at Q = 0.707,
    # |H|^2 = 1 / (1 + x^4) falls 3 dB at x^4 = 10^0.3 - 1
    output, node2 = ideal().response(FREQ, 1.0)
    f0 = 8 * GU / (2 * math.pi * math.sqrt(3.5e-12 * 7e-12))
    assert cutoff(FREQ, output) == pytest.approx(f0 * (10 ** 0.3 - 1) ** 0.25, rel=5e-4)
    assert quality(FREQ, node2) == pytest.approx(math.sqrt(0.5), rel=5e-3)


def test_ideal_biquad_at_q_half():
    # Q = 0.5: |H|^2 = 1 / (1 + x^2)^2 falls 3 dB at x^2 = 10^0.15 - 1
    output, node2 = ideal(c2=14e-12).response(FREQ, 1.0)
    f0 = 8 * GU / (2 * math.pi * math.sqrt(3.5e-12 * 14e-12))
    assert cutoff(FREQ, output) == pytest.approx(f0 * math.sqrt(10 ** 0.15 - 1), rel=5e-4)
    assert quality(FREQ, node2) == pytest.approx(0.5, rel=5e-3)


def test_cutoff_scales_with_units():
    for units in (1, 4, 8):
        output, _ = ideal(units=units).response(FREQ, 1.0)
        assert cutoff(FREQ, output) == pytest.approx(units * 0.4979e6, rel=1e-3)


def test_follower_response_multiplies_the_output():
    follower = 1 / (1 + 1j * FREQ / 20e6)
    plain, node2 = ideal().response(FREQ, 1.0)
    buffered, node2_buffered = ideal().response(FREQ, follower)
    assert np.allclose(buffered, plain * follower)
    assert np.allclose(node2, node2_buffered)


def responses_of(biquads):
    result = {}
    for code, biquad in biquads.items():
        output, node2 = biquad.response(FREQ, 1.0)
        result[code] = (FREQ, output, node2)
    return result


def models_of(biquads):
    model = {}
    for code, biquad in biquads.items():
        output, node2 = biquad.response(FREQ, 1.0)
        model[code] = (cutoff(FREQ, output), quality(FREQ, node2), biquad, output)
    return model


def test_factor_of_two_in_one_parameter_is_caught():
    transistors = {c: ideal(units=c + 1) for c in range(8)}
    right = compare(models_of(transistors), responses_of(transistors))[0]
    wrong_c2 = compare(models_of({c: ideal(units=c + 1, c2=14e-12) for c in range(8)}),
                       responses_of(transistors))[0]
    wrong_gu = compare(models_of({c: ideal(units=c + 1, gu=2 * GU) for c in range(8)}),
                       responses_of(transistors))[0]
    assert right < 0.1
    assert wrong_c2 > 20
    assert wrong_gu > 50


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_code_is_taken_in_either_place(worst):
    transistors = {c: ideal(units=c + 1) for c in range(8)}
    model = {c: ideal(units=c + 1, gu=GU * (1.04 if c == worst else 1.01)) for c in range(8)}
    error, errors = compare(models_of(model), responses_of(transistors))
    assert error == pytest.approx(4.0, abs=0.1)
    assert errors[worst] == error
    assert max(errors[c] for c in range(8) if c != worst) == pytest.approx(1.0, abs=0.1)


def test_source_noise_alone_at_low_frequency():
    biquad = ideal()
    freq = np.logspace(2, 3, 11)
    density = biquad.output_noise(freq, 1.0, np.zeros(11), np.zeros(11), temp_c=27.0)
    kt = 1.380649e-23 * 300.15
    assert density[0] == pytest.approx(4 * kt * 2e3, rel=1e-3)


def test_integrated_noise_of_a_flat_density():
    freq = np.linspace(100, 4e6, 50)
    assert integrated(freq, np.full(50, 1e-16), 100, 4e6) == pytest.approx(math.sqrt(1e-16 * (4e6 - 100)))
    with pytest.raises(ValueError):
        integrated(freq, np.full(50, 1e-16), 5e6, 6e6)


def write_array_run(folder, phase_deg=-1.0, hold=100.0, lines_out=()):
    # what the deck reads through its hold resistors: Y / (1 + R Y) and
    # G / (1 + R Y) for an array of Y = 0.4 uS + s 44 fF
    lines = [f"r_hold = {hold}"]
    y_1mhz = 4e-7 + 2j * math.pi * 1e6 * 4.4e-14
    y_4mhz = 4e-7 + 2j * math.pi * 4e6 * 4.4e-14
    for c in range(8):
        g = (c + 1) * GU
        low = g / (1 + hold * 4e-7)
        high = g * complex(math.cos(math.radians(phase_deg)), math.sin(math.radians(phase_deg)))
        high /= 1 + hold * y_4mhz
        y_out = y_1mhz / (1 + hold * y_1mhz)
        values = {"g_low_re": low, "g_low_im": 0.0, "g_4mhz_re": high.real, "g_4mhz_im": high.imag,
                  "cin": 4.6e-13, "y_out_re": y_out.real, "y_out_im": y_out.imag}
        for name, value in values.items():
            if f"{name}_c{c}" not in lines_out:
                lines.append(f"{name}_c{c} = {value:.9E}")
        (folder / f"array_noise_c{c}").write_text(
            "".join(f" {f:.6e}  {1e-8:.6e}\n" for f in (100.0, 1e3, 1e4)))
    (folder / "run.log").write_text("Circuit: model array run\n" + "\n".join(lines) + "\n")


def test_array_run_gives_unit_gm_and_pole(tmp_path):
    write_array_run(tmp_path, phase_deg=-1.0)
    cells, noise = cells_from_array_run(tmp_path)
    assert cells[0].gu == pytest.approx(GU, rel=1e-5)
    assert cells[7].gu == pytest.approx(GU, rel=1e-5)
    assert cells[7].units == 8
    assert cells[3].tau == pytest.approx(math.tan(math.radians(1.0)) / (2 * math.pi * 4e6), rel=1e-4)
    assert cells[3].cout == pytest.approx(4.4e-14, rel=1e-5)
    assert cells[3].go == pytest.approx(4e-7, rel=1e-5)
    freq, density = noise[0]
    assert len(freq) == 3 and density[0] > 0


def test_array_run_lead_gives_negative_time_constant(tmp_path):
    write_array_run(tmp_path, phase_deg=+0.5)
    cells, _ = cells_from_array_run(tmp_path)
    assert cells[0].tau < 0


def test_array_run_missing_figure_fails(tmp_path):
    write_array_run(tmp_path, lines_out=("cin_c5",))
    with pytest.raises(RunError, match="cin_c5"):
        cells_from_array_run(tmp_path)


def test_array_run_missing_noise_file_fails(tmp_path):
    write_array_run(tmp_path)
    (tmp_path / "array_noise_c6").unlink()
    with pytest.raises(RunError):
        cells_from_array_run(tmp_path)


def test_garbled_figure_and_table_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x = 1.0\ny = nan\n")
    assert read_figures(log, ["x"]) == {"x": 1.0}
    with pytest.raises(RunError):
        read_figures(log, ["x", "y"])
    log.write_text("x = 1.0\nx = 2.0\n")
    with pytest.raises(RunError, match="twice"):
        read_figures(log, ["x"])
    log.write_text("x = 1.0e\n")
    with pytest.raises(RunError):
        read_figures(log, ["x"])
    table = tmp_path / "table"
    table.write_text(" 1.0 2.0 3.0\n 2.0 2.0\n")
    with pytest.raises(RunError, match="columns"):
        read_table(table, 2)
    table.write_text(" 2.0 2.0 3.0\n 1.0 2.0 3.0\n")
    with pytest.raises(RunError, match="rising"):
        read_table(table, 2)
    with pytest.raises(RunError):
        read_table(tmp_path / "absent", 2)


def test_failing_ngspice_run_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    # the array deck instantiates gm_array, which this netlist lacks
    with pytest.raises(RunError):
        run_deck("array", tmp_path / "run", header, netlist)


@pytest.mark.parametrize("log, fails", [
    ("Warning: singular matrix:  check node xdut.xcore.vref\nNote: Dynamic gmin stepping completed\n",
     False),
    ("doAnalyses: singular matrix\n", True),
    ("Error: singular matrix in transient\n", True),
    ("Warning: timestep too small; time = 1e-6\n", True),
    ("fc_c0 = 0.5\n", False),
])
def test_failure_pattern(log, fails):
    from model.bench import FAILED
    assert bool(FAILED.search(log)) == fails
