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


def write_record(path, trim=21, amplitude=0.03, done_at=DONE, trim_level=None, drop=None):
    """A search record: cal_en at START, cal_done at done_at, node 2 a 2 MHz sine."""
    time = np.union1d(np.arange(0, 50e-6, 5e-9), [START, START + 1e-9, DONE, DONE + 1e-9])
    columns = {
        "time": time,
        "supply": np.full(time.size, SUPPLY),
        "enable": np.where(time > START, SUPPLY, 0.0),
        "done": np.where(time > done_at, SUPPLY, 0.0) if done_at else np.zeros(time.size),
        "node2": amplitude * np.sin(2 * np.pi * 2e6 * time + 0.3) + 0.001,
    }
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
    duration, code, node2 = calibration.search_figures(
        write_record(tmp_path / "r.txt", trim=trim, amplitude=amplitude))
    assert duration == pytest.approx(DONE - START, abs=2e-9)
    assert code == trim
    assert node2 == pytest.approx(amplitude, rel=1e-3)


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
