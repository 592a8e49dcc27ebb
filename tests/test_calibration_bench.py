import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import calibration  # noqa: E402
import signals  # noqa: E402
from model.runs import RunError  # noqa: E402

SUPPLY = 1.2
START, DONE = 0.3e-6, 45.05e-6


def clock_edge(index, delay=1.2e-9):
    """Time just before the edge that follows rising clock edge `index` by delay."""
    return 20e-9 + delay + index * 125e-9 - 0.05e-9


def square(time, period, delay, first, last):
    """Logic square of the given period, its edges delay after clock edges, from rising clock
    edge first to last."""
    phase = np.floor((time - 20e-9 - delay) / (period / 2))
    inside = (time > clock_edge(first, delay)) & (time < clock_edge(last, delay))
    return np.where(inside & (phase % 2 == 0), SUPPLY, 0.0)


def write_record(path, trim=21, amplitude=0.03, done_at=DONE, trim_level=None, drop=None,
                 late_strobe=0.0, stop=50e-6):
    """A search record: cal_en at START, cal_done at done_at, node 2 a 2 MHz sine, the
    stimulus and strobe edges 1.2 ns after clock edges."""
    edges = 20e-9 + 1.2e-9 + np.arange(0, 400) * 125e-9
    time = np.union1d(np.arange(0, stop, 5e-9),
                      np.concatenate(([START, START + 1e-9, DONE, DONE + 1e-9], edges - 0.1e-9,
                                      edges + 0.1e-9, edges - 62.5e-9 - 0.1e-9,
                                      edges - 62.5e-9 + 0.1e-9, edges + late_strobe - 0.1e-9,
                                      edges + late_strobe + 0.1e-9)))
    time = time[time <= stop]
    columns = {
        "time": time,
        "supply": np.full(time.size, SUPPLY),
        "enable": np.where(time > START, SUPPLY, 0.0),
        "done": np.where(time > done_at, SUPPLY, 0.0) if done_at else np.zeros(time.size),
        "node2": amplitude * np.sin(2 * np.pi * 2e6 * time + 0.3) + 0.001,
        "stim": square(time, 500e-9, 1.2e-9, 6, 352),
        "strobe": square(time, 125e-9, 1.2e-9, 54, 58),
    }
    if late_strobe:
        late = (time > 7.0e-6) & (time < 7.05e-6)
        columns["strobe"][late] = square(time, 125e-9, 1.2e-9 + late_strobe, 54, 58)[late]
    for bit in range(5):
        level = SUPPLY * ((trim >> bit) & 1)
        columns[f"trim{bit}"] = np.full(time.size, level)
    if trim_level is not None:
        columns["trim2"][-1] = trim_level
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("trim, amplitude", [(21, 0.03), (0, 0.05), (31, 0.012)])
def test_search_known_answers(tmp_path, trim, amplitude):
    duration, code, node2, spread = calibration.search_figures(
        write_record(tmp_path / "r.txt", trim=trim, amplitude=amplitude))
    assert spread < 0.1e-9
    assert duration == pytest.approx(DONE - START, abs=2e-9)
    assert code == trim
    assert node2 == pytest.approx(amplitude, rel=1e-3)


def test_search_ending_at_cal_done(tmp_path):
    # the deck stops the run a few steps after cal_done rises
    duration, code, node2, _ = calibration.search_figures(
        write_record(tmp_path / "r.txt", stop=DONE + 5e-9))
    assert duration == pytest.approx(DONE - START, abs=2e-9)
    assert code == 21
    assert node2 == pytest.approx(0.03, rel=1e-3)


def test_search_with_a_late_strobe_edge_fails(tmp_path):
    with pytest.raises(signals.SignalError, match="edges spread by 2.0"):
        calibration.search_figures(write_record(tmp_path / "r.txt", late_strobe=2e-9))


def test_search_with_a_silent_strobe_fails(tmp_path):
    record = write_record(tmp_path / "r.txt")
    columns = signals.read_wrdata(record)
    columns["strobe"][:] = 0.0
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(signals.SignalError, match="strobe never switches"):
        calibration.search_figures(record)


def test_reversal_lines_are_known_and_nothing_else():
    log = ("Error: time reversal (8.95e-07->8.832943713e-07) in Icarus Shim VPI!\n"
           "Error: no such vector\n")
    left = calibration.REVERSAL.sub("", log)
    assert left == "Error: no such vector\n"


def test_search_without_cal_done_fails(tmp_path):
    with pytest.raises(signals.SignalError, match="cal_done never rises"):
        calibration.search_figures(write_record(tmp_path / "r.txt", done_at=None))


def test_search_with_a_trim_bit_between_levels_fails(tmp_path):
    with pytest.raises(signals.SignalError, match="trim2 is 0.50 of the supply"):
        calibration.search_figures(write_record(tmp_path / "r.txt", trim_level=0.6))


def test_search_missing_column_fails(tmp_path):
    with pytest.raises(signals.SignalError, match="no column node2"):
        calibration.search_figures(write_record(tmp_path / "r.txt", drop="node2"))


def ac_log(values):
    return "".join(f"fc_c{code} = {value}\n" for code, value in values) + "done\n"


def test_cutoffs_and_errors_known_answer():
    values = [(code, 0.5 * (code + 1) * (1.02 if code == 5 else 0.99)) for code in range(8)]
    fcs = calibration.cutoffs(ac_log(reversed(values)))
    errs = calibration.errors(fcs)
    assert errs[5] == pytest.approx(2.0)
    assert errs[0] == pytest.approx(-1.0)
    assert max(abs(e) for e in errs) == pytest.approx(2.0)


def test_errors_follow_the_clock():
    assert calibration.errors([0.5] * 8, clock=4e6)[0] == pytest.approx(100.0)


@pytest.mark.parametrize("log, message", [
    (ac_log([(code, 1.0) for code in range(7)]), r"no cutoff for codes \[7\]"),
    (ac_log([(code, 1.0) for code in range(8)] + [(3, 1.0)]), "fc_c3 printed twice"),
    (ac_log([(code, "1.0.0" if code == 2 else 1.0) for code in range(8)]), "fc_c2 is not a number"),
    ("", r"no cutoff for codes \[0, 1, 2, 3, 4, 5, 6, 7\]"),
])
def test_cutoffs_bad_log_fails(log, message):
    with pytest.raises(RunError, match=message):
        calibration.cutoffs(log)


def test_cosim_netlist_copied_under_a_lowercase_relative_name(tmp_path):
    compiled = tmp_path / "Upper" / "torgm_ctrl_cosim.vvp"
    compiled.parent.mkdir()
    compiled.write_text("compiled controller\n")
    folder = tmp_path / "Run" / "tran"
    text = calibration.cosim_text(folder, compiled)
    assert 'sim_args=["./controller.vvp"]' in text
    assert "$ROOT" not in text and str(tmp_path) not in text
    assert (folder / "controller.vvp").read_text() == "compiled controller\n"


def test_cosim_netlist_missing_fails(tmp_path):
    with pytest.raises(OSError):
        calibration.cosim_text(tmp_path / "tran", tmp_path / "absent.vvp")
