"""Tests of the bench measurement scripts in benches/post."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(POST))

import signals  # noqa: E402


# Helpers

def uneven_time(stop, step, breakpoints=(), seed=1):
    """Simulator-like time points from 0 to stop, steps of 0.3 to 1.7 x step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / step) + 10) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.union1d(np.append(time, stop), breakpoints)


def write_wrdata(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run(script, *arguments, folder=None, cwd=ROOT):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(POST / f"{script}.py"), *map(str, arguments)],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values.append((name, float(value)))
    return values


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0]


def db(value):
    return 10 ** (value / 20)


# Synthetic records

PASS_FREQ, STOP_FREQ, SWITCH = 200e3, 8e6, 30e-6
PASS_WINDOW, STOP_WINDOW = (10e-6, 30e-6), (31e-6, 33e-6)


def function_record(path, pass_db, stop_db, output_first=False):
    """Input tone at 200 kHz and then 8 MHz, output scaled, delayed and offset."""
    time = uneven_time(33e-6, 2e-9)
    early = time < SWITCH
    freq = np.where(early, PASS_FREQ, STOP_FREQ)
    gain = np.where(early, db(pass_db), db(stop_db))
    lag = np.where(early, 0.7, 2.5)
    angle = 2 * np.pi * freq * time
    source = 0.05 * np.sin(angle) + 0.002
    output = 0.05 * gain * np.sin(angle - lag) - 0.03
    if output_first:
        return write_wrdata(path, {"time": time, "v(out)": output, "vin": source})
    return write_wrdata(path, {"time": time, "vin": source, "v(out)": output})


def function_arguments(name):
    return [name, "--input", "vin", "--output", "v(out)",
            "--pass", PASS_FREQ, *PASS_WINDOW, "--stop", STOP_FREQ, *STOP_WINDOW]


def added_record(path, pass_db, stop_db):
    """Pass tone throughout with the stop tone added at 20 us, as the function deck does."""
    time = uneven_time(30e-6, 2e-9, [20e-6])
    late = time >= 20e-6
    pass_angle = 2 * np.pi * PASS_FREQ * time
    stop_angle = 2 * np.pi * STOP_FREQ * (time - 20e-6)
    source = 0.05 * np.sin(pass_angle) + np.where(late, 0.05 * np.sin(stop_angle), 0.0)
    output = (0.05 * db(pass_db) * np.sin(pass_angle - 0.7)
              + np.where(late, 0.05 * db(stop_db) * np.sin(stop_angle - 2.5), 0.0))
    return write_wrdata(path, {"time": time, "vin": source, "vout": output})


HD3_FREQ = 100e3


def hd3_record(path, hd3_dbc):
    time = uneven_time(50e-6, 5e-9)
    angle = 2 * np.pi * HD3_FREQ * time
    output = (0.7 + 0.1 * np.sin(angle + 0.4)
              + 0.1 * db(hd3_dbc) * np.sin(3 * angle + 1.0)
              + 0.1 * db(-55) * np.sin(2 * angle - 0.3)
              + 0.1 * db(-70) * np.sin(5 * angle))
    return write_wrdata(path, {"time": time, "v(outp)": output, "v(outn)": 1.4 - output})


START, TOLERANCE = 1e-6, 5e-3


def startup_record(path, settle, sign=1.0, stop=20e-6):
    """Output that reaches the 5 mV band of a ramping target exactly settle s after START."""
    time = uneven_time(stop, 4e-9)
    tau = settle / math.log(0.5 / TOLERANCE)
    error = sign * 0.5 * np.exp(-np.clip(time - START, 0, None) / tau)
    target = 0.6 + 0.1 * np.clip(time / 10e-6, 0, 1)
    return write_wrdata(path, {"time": time, "v(out)": target + error, "vcm": target})


def startup_arguments(*names):
    return [*names, "--output", "v(out)", "--target", "vcm",
            "--tolerance", TOLERANCE, "--start", START]


STEP, AVERAGE, FIRST = 8e-6, 1e-6, 2e-6
UNITS, SUPPLY = 8, 1.2


def sequencer_columns(time, gains, swing, pair_units, loop_units, settle, input_units=None,
                      calibrating=False):
    """Input, output, supply and enables of a test-mode sequence on the given time points.

    Before the first step and after the last the enables hold pair unit 0
    and loop unit 0, as normal mode at code 0 and the wrapped counter do.
    """
    steps = len(gains)
    boundaries = FIRST + np.arange(2 * steps + 1) * STEP / 2
    levels = [swing if half % 2 == 0 else -swing for half in range(2 * steps)] + [0.0]
    knots = [0.0]
    values = [0.0]
    for boundary, level in zip(boundaries, levels):
        knots += [boundary, boundary + 20e-9]
        values += [values[-1], level]

    # the pair, like the enables, changes 1 ns after each step boundary
    level = np.interp(time, knots, values)
    step = np.floor((time - FIRST - 1e-9) / STEP).astype(int)
    pair = np.clip(step, 0, steps - 1)
    source = level + 0.003
    goal = 0.02 + np.asarray(gains)[pair] * level

    output = np.empty_like(time)
    output[0] = goal[0]
    decay = np.exp(-np.diff(time) / settle) if settle else np.zeros(time.size - 1)
    for index in range(1, time.size):
        output[index] = goal[index] + (output[index - 1] - goal[index]) * decay[index - 1]

    input_units = pair_units if input_units is None else input_units
    running = (step >= 0) & (step < steps)
    input_on = np.where(running, np.asarray(input_units)[np.clip(step, 0, steps - 1)], 0)
    pair_on = np.where(running, np.asarray(pair_units)[np.clip(step, 0, steps - 1)], 0)
    loop_on = np.where(running, np.asarray(loop_units)[np.clip(step, 0, steps - 1)], 0)
    columns = {"time": time, "vind": source, "voutd": output,
               "vdd": np.full(time.size, SUPPLY),
               "cal": np.full(time.size, SUPPLY if calibrating else 0.0)}
    for unit in range(UNITS):
        columns[f"ie{unit}"] = np.where(input_on == unit, SUPPLY, 0.0)
    for unit in range(UNITS):
        columns[f"pe{unit}"] = np.where(pair_on == unit, SUPPLY, 0.0)
    for unit in range(UNITS):
        columns[f"le{unit}"] = np.where(loop_on == unit, SUPPLY, 0.0)
    return columns


def sequencer_record(path, gains, swing=0.05, tail=STEP, pair_units=None, loop_units=None,
                     **enables):
    """Sequencer record: +swing then -swing in each step, output settling with 0.3 us.

    As in a deck, every input edge starts on a half-step boundary with a
    simulator point there, so the averaging windows end just before it.
    Pair unit k and loop unit 0 are on in step k unless told otherwise.
    """
    steps = len(gains)
    pair_units = list(range(steps)) if pair_units is None else pair_units
    loop_units = [0] * steps if loop_units is None else loop_units
    boundaries = FIRST + np.arange(2 * steps + 1) * STEP / 2
    edges = np.concatenate((boundaries, boundaries + 1e-9, boundaries + 2e-9, boundaries + 20e-9))
    time = uneven_time(FIRST + steps * STEP + tail, 5e-9, edges)
    columns = sequencer_columns(time, gains, swing, pair_units, loop_units, 0.3e-6, **enables)
    return write_wrdata(path, columns)


def sequencer_arguments(name, steps, start=FIRST):
    return [name, "--input", "vind", "--output", "voutd", "--supply", "vdd",
            "--input-enable", "ie", "--pair-enable", "pe", "--loop-enable", "le",
            "--cal-enable", "cal", "--start", start,
            "--step", STEP, "--steps", steps, "--average", AVERAGE]


# The test-mode cases in tests/cases are written by sequence_case_text: eight
# steps at the given gains, on the edges and half-step boundaries alone, with
# the output following the input at once.

CASE_GAINS = [0.99, 0.98, 1.0, 0.97, 1.01, 0.99, 0.96, 1.02]
# Each case is (input units, pair units) by step. input_thermometer is a
# controller that leaves input_enable at the thermometer code of code 0 in
# test mode: every pair reads about the same gain, so only the enables show it.
CASE_SEQUENCES = {
    "good": (list(range(UNITS)), list(range(UNITS))),
    "stuck": ([0] * UNITS, [0] * UNITS),
    "reversed": (list(reversed(range(UNITS))), list(reversed(range(UNITS)))),
    "input_thermometer": ([0] * UNITS, list(range(UNITS))),
}


def sequence_case_text(units):
    input_units, pair_units = units
    boundaries = FIRST + np.arange(2 * UNITS + 1) * STEP / 2
    time = np.union1d(
        [0.0, FIRST + UNITS * STEP + STEP / 2],
        np.concatenate((boundaries, boundaries + 1e-9, boundaries + 2e-9, boundaries + 20e-9)))
    columns = sequencer_columns(time, CASE_GAINS, 0.05, pair_units, [0] * UNITS, 0,
                                input_units=input_units)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    return "\n".join(lines) + "\n"


# read_wrdata

def test_read_wrdata_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_wrdata(tmp_path / "w.txt", {"time": time, "v(out)": 2 * time, "vdiff": -time})
    record = signals.read_wrdata(path)
    assert list(record) == ["time", "v(out)", "vdiff"]
    assert np.allclose(record["v(out)"], 2 * time, rtol=1e-8, atol=0)
    assert np.allclose(record["vdiff"], -time, rtol=1e-8, atol=0)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(out)\n",
    " 0.0 1.0\n 1.0 2.0\n",
    " time v(out)\n 0.0 1.0\n 1.0 abc\n",
    " time v(out)\n 0.0 1.0\n 1.0 1,5\n",
    " time v(out)\n 0.0 1.0\n 1.0\n",
    " time v(out)\n 0.0 1.0 2.0\n",
    " time v(out)\n 0.0 1.0\n 1.0 nan\n",
    " time v(out)\n 0.0 -inf\n 1.0 1.0\n",
    " time v(out) v(out)\n 0.0 1.0 1.0\n",
], ids=["empty", "blank", "header only", "no names", "text", "comma", "short row",
        "long row", "nan", "inf", "repeated name"])
def test_read_wrdata_refuses_garbled_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(signals.SignalError):
        signals.read_wrdata(path)


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(signals.SignalError, match="cannot read"):
        signals.read_wrdata(tmp_path / "absent.txt")


def test_load_names_the_bad_line(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n\n 1.0 2.0\n 2.0 nan\n")
    with pytest.raises(signals.SignalError, match="line 5: v\\(out\\) is not finite"):
        signals.read_wrdata(path)


def test_load_refuses_other_scale_and_missing_column(tmp_path):
    write_wrdata(tmp_path / "ac.txt", {"frequency": np.arange(3.0), "v(out)": np.ones(3)})
    with pytest.raises(signals.SignalError, match="not time"):
        signals.load(str(tmp_path / "ac.txt"), "v(out)")
    write_wrdata(tmp_path / "tran.txt", {"time": np.arange(3.0), "v(out)": np.ones(3)})
    with pytest.raises(signals.SignalError, match="no column v\\(in\\)"):
        signals.load(str(tmp_path / "tran.txt"), "v(out)", "v(in)")


def test_load_refuses_time_going_backwards(tmp_path):
    write_wrdata(tmp_path / "w.txt", {"time": np.array([0.0, 2.0, 1.0]), "v": np.ones(3)})
    with pytest.raises(signals.SignalError, match="backwards"):
        signals.load(str(tmp_path / "w.txt"), "v")


# tone, harmonics and average

def test_tone_amplitude_and_phase():
    time = uneven_time(60e-6, 10e-9)
    signal = 0.7 + 0.37 * np.sin(2 * np.pi * 200e3 * time + 0.6)
    amplitude, phase = signals.tone(time, signal, 200e3, 10e-6, 60e-6)
    assert amplitude == pytest.approx(0.37, rel=1e-6)
    assert phase == pytest.approx(0.6, abs=1e-6)

    inverted = 0.7 - 0.1 * np.sin(2 * np.pi * 200e3 * time)
    amplitude, phase = signals.tone(time, inverted, 200e3, 10e-6, 60e-6)
    assert amplitude == pytest.approx(0.1, rel=1e-6)
    assert abs(phase) == pytest.approx(math.pi, abs=1e-6)


def test_tone_over_part_periods():
    time = uneven_time(25e-6, 5e-9)
    signal = 0.2 + 0.25 * np.cos(2 * np.pi * 200e3 * time)
    amplitude, phase = signals.tone(time, signal, 200e3, 3e-6, 3e-6 + 3.5 / 200e3)
    assert amplitude == pytest.approx(0.25, rel=1e-6)
    assert phase == pytest.approx(math.pi / 2, abs=1e-6)


def test_tone_ignores_other_tone():
    time = uneven_time(50e-6, 5e-9)
    signal = 0.1 * np.sin(2 * np.pi * 200e3 * time) + 0.3 * np.sin(2 * np.pi * 1e6 * time)
    assert signals.tone(time, signal, 200e3, 0, 50e-6)[0] == pytest.approx(0.1, rel=1e-4)
    assert signals.tone(time, signal, 1e6, 0, 50e-6)[0] == pytest.approx(0.3, rel=1e-4)


def test_tone_with_other_tone_fitted_alongside():
    # 2 us holds 16 periods of 8 MHz and 0.4 of 200 kHz
    time = uneven_time(12e-6, 2e-9)
    slow = 0.4 * np.sin(2 * np.pi * 200e3 * time + 0.3)
    signal = 0.7 + slow + 0.01 * np.sin(2 * np.pi * 8e6 * time - 1.1)
    amplitude, phase = signals.tone(time, signal, 8e6, 8e-6, 10e-6, [200e3])
    assert amplitude == pytest.approx(0.01, rel=1e-4)
    assert phase == pytest.approx(-1.1, abs=1e-3)
    alone = signals.tone(time, signal, 8e6, 8e-6, 10e-6)[0]
    assert abs(alone / 0.01 - 1) > 10 * abs(amplitude / 0.01 - 1)


def test_tone_refuses_bad_other_frequency():
    time = uneven_time(50e-6, 10e-9)
    signal = np.sin(2 * np.pi * 200e3 * time)
    with pytest.raises(signals.SignalError, match="positive"):
        signals.tone(time, signal, 200e3, 10e-6, 40e-6, [0.0])


@pytest.mark.parametrize("window, message", [
    ((10e-6, 14e-6), "under one period"),
    ((10e-6, 10e-6), "empty"),
    ((-5e-6, 20e-6), "outside the record"),
    ((40e-6, 60e-6), "outside the record"),
])
def test_tone_refuses_bad_window(window, message):
    time = uneven_time(50e-6, 10e-9)
    signal = np.sin(2 * np.pi * 200e3 * time)
    with pytest.raises(signals.SignalError, match=message):
        signals.tone(time, signal, 200e3, *window)


def test_tone_refuses_coarse_record():
    time = np.linspace(0, 50e-6, 200)
    with pytest.raises(signals.SignalError, match="too coarse"):
        signals.tone(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 0, 50e-6)


def test_tone_refuses_nan():
    time = uneven_time(50e-6, 10e-9)
    signal = np.sin(2 * np.pi * 200e3 * time)
    signal[100] = np.nan
    with pytest.raises(signals.SignalError, match="not finite"):
        signals.tone(time, signal, 200e3, 0, 50e-6)


def test_harmonics_fitted_together():
    time = uneven_time(40e-6, 5e-9)
    angle = 2 * np.pi * 100e3 * time
    signal = (0.5 + 0.1 * np.sin(angle) + 0.003 * np.sin(2 * angle + 1.0)
              + 0.001 * np.sin(3 * angle - 0.5))
    amplitudes = signals.harmonics(time, signal, 100e3, 3, 10e-6, 40e-6)
    assert amplitudes == pytest.approx([0.1, 0.003, 0.001], abs=1e-8)


def test_average_of_ramp():
    time = uneven_time(1.0, 1e-3)
    assert signals.average(time, time, 0.2, 0.6) == pytest.approx(0.4, abs=1e-9)
    assert signals.average(time, 3 - time, 0.5, 1.0) == pytest.approx(2.25, abs=1e-9)
    with pytest.raises(signals.SignalError, match="outside the record"):
        signals.average(time, time, 0.5, 1.5)


# settle_time

@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["from above", "from below"])
def test_settle_time_of_exponential(sign):
    time = uneven_time(10e-6, 2e-9)
    tau = 0.5e-6
    signal = 1 + sign * np.exp(-np.clip(time - 1e-6, 0, None) / tau)
    settled = signals.settle_time(time, signal, 1.0, 0.01, 1e-6)
    assert settled == pytest.approx(1e-6 + tau * math.log(100), abs=2e-9)


def test_settle_time_takes_last_exit():
    # 1.2 overshoot, 0.95 undershoot, then into the 2% band for good at 2.6
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.2, 0.95, 1.0, 1.0])
    assert signals.settle_time(time, signal, 1.0, 0.02, 0.0) == pytest.approx(2.6)
    assert signals.settle_time(time, signal, 1.0, 0.02, 2.8) == pytest.approx(2.8)


def test_settle_time_refuses_unsettled():
    time = np.linspace(0, 10, 101)
    with pytest.raises(signals.SignalError, match="never"):
        signals.settle_time(time, time, 20.0, 0.5, 0.0)
    signal = np.where(time < 9.5, 1.0, 1.1)
    with pytest.raises(signals.SignalError, match="not settled"):
        signals.settle_time(time, signal, 1.0, 0.05, 0.0)
    with pytest.raises(signals.SignalError, match="outside the record"):
        signals.settle_time(time, np.ones_like(time), 1.0, 0.05, 12.0)


# function.py

@pytest.mark.parametrize("output_first", [False, True], ids=["input first", "output first"])
@pytest.mark.parametrize("pass_db, stop_db", [(-6.0, -30.0), (-1.0, 3.0)])
def test_function_gains(tmp_path, pass_db, stop_db, output_first):
    function_record(tmp_path / "function.txt", pass_db, stop_db, output_first)
    result = figures(run("function", *function_arguments("function.txt"), folder=tmp_path))
    assert [name for name, _ in result] == ["passband_gain_db", "stopband_rejection_db"]
    assert result[0][1] == pytest.approx(pass_db, abs=0.05)
    assert result[1][1] == pytest.approx(pass_db - stop_db, abs=0.05)


def test_function_options_in_any_order(tmp_path):
    function_record(tmp_path / "function.txt", -6.0, -30.0)
    result = figures(run("function", "--stop", STOP_FREQ, *STOP_WINDOW, "--output", "v(out)",
                         "--pass", PASS_FREQ, *PASS_WINDOW, "--input", "vin", "function.txt",
                         folder=tmp_path))
    assert result[0][1] == pytest.approx(-6.0, abs=0.05)
    assert result[1][1] == pytest.approx(24.0, abs=0.05)


@pytest.mark.parametrize("stop_window", [(25e-6, 30e-6), (22e-6, 24e-6)],
                         ids=["whole pass period", "under a pass period"])
def test_function_with_stop_tone_added(tmp_path, stop_window):
    added_record(tmp_path / "function.txt", -6.0, -30.0)
    result = figures(run("function", "function.txt", "--input", "vin", "--output", "vout",
                         "--pass", PASS_FREQ, 10e-6, 20e-6, "--stop", STOP_FREQ, *stop_window,
                         folder=tmp_path))
    assert result[0][1] == pytest.approx(-6.0, abs=0.05)
    assert result[1][1] == pytest.approx(24.0, abs=0.05)


def test_function_refuses_wrong_tone(tmp_path):
    function_record(tmp_path / "function.txt", -6.0, -30.0)
    arguments = function_arguments("function.txt")
    arguments[arguments.index(PASS_FREQ)] = 1.5 * PASS_FREQ
    assert_failed(run("function", *arguments, folder=tmp_path))


def test_function_on_ngspice_record(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    # RC low-pass with a 2 kHz corner: 1 kHz up to 3 ms, then 20 kHz
    (tmp_path / "rc.sp").write_text("""rc low-pass
B1 in 0 v = time < 3m ? sin(2*pi*1k*time) : sin(2*pi*20k*time)
R1 in out 1k
C1 out 0 79.5775n
.control
set wr_singlescale
set wr_vecnames
tran 0.2u 5m 0 0.2u
wrdata rc.txt v(in) v(out)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True,
                   timeout=120, check=True)
    assert list(signals.read_wrdata(tmp_path / "rc.txt")) == ["time", "v(in)", "v(out)"]
    result = figures(run("function", "rc.txt", "--input", "v(in)", "--output", "v(out)",
                         "--pass", 1e3, 1e-3, 3e-3, "--stop", 20e3, 4e-3, 5e-3, folder=tmp_path))
    assert result[0][1] == pytest.approx(-10 * math.log10(1.25), abs=0.005)
    assert result[1][1] == pytest.approx(10 * math.log10(101 / 1.25), abs=0.01)


# hd3.py

@pytest.mark.parametrize("level", [-40.0, -65.0])
def test_hd3(tmp_path, level):
    hd3_record(tmp_path / "hd3.txt", level)
    result = figures(run("hd3", "hd3.txt", "--output", "v(outp)", "--freq", HD3_FREQ,
                         "--from", 20e-6, "--to", 50e-6, folder=tmp_path))
    assert result == [("hd3_dbc", pytest.approx(level, abs=0.05))]


def test_hd3_over_part_periods(tmp_path):
    hd3_record(tmp_path / "hd3.txt", -40.0)
    result = figures(run("hd3", "hd3.txt", "--output", "v(outn)", "--freq", HD3_FREQ,
                         "--from", 22e-6, "--to", 47e-6, folder=tmp_path))
    assert result == [("hd3_dbc", pytest.approx(-40.0, abs=0.05))]


def test_hd3_refuses_wrong_frequency(tmp_path):
    hd3_record(tmp_path / "hd3.txt", -40.0)
    assert_failed(run("hd3", "hd3.txt", "--output", "v(outp)", "--freq", 1e6,
                      "--from", 20e-6, "--to", 50e-6, folder=tmp_path))


# startup.py

def test_startup_files_in_order_given(tmp_path):
    startup_record(tmp_path / "fast.txt", 2e-6, sign=1.0)
    startup_record(tmp_path / "slow.txt", 5e-6, sign=-1.0)

    result = figures(run("startup", *startup_arguments("fast.txt", "slow.txt"), folder=tmp_path))
    assert result == [("settle_us", pytest.approx(2.0, abs=0.01)),
                      ("settle_us", pytest.approx(5.0, abs=0.01))]

    result = figures(run("startup", *startup_arguments("slow.txt", "fast.txt"), folder=tmp_path))
    assert result == [("settle_us", pytest.approx(5.0, abs=0.01)),
                      ("settle_us", pytest.approx(2.0, abs=0.01))]


def test_startup_counts_from_start(tmp_path):
    startup_record(tmp_path / "run.txt", 3e-6)
    arguments = startup_arguments("run.txt")
    arguments[-1] = 0.0
    result = figures(run("startup", *arguments, folder=tmp_path))
    assert result == [("settle_us", pytest.approx(4.0, abs=0.01))]


def test_startup_refuses_unsettled_record(tmp_path):
    startup_record(tmp_path / "fast.txt", 2e-6)
    startup_record(tmp_path / "late.txt", 30e-6)
    assert_failed(run("startup", *startup_arguments("fast.txt", "late.txt"), folder=tmp_path))


# testmode.py

def pair_figures(gains, tolerance):
    """pair_gain for each step in order, then pair_gain_k0 onwards with the same gains."""
    return ([("pair_gain", pytest.approx(gain, abs=tolerance)) for gain in gains]
            + [(f"pair_gain_k{pair}", pytest.approx(gain, abs=tolerance))
               for pair, gain in enumerate(gains)])


@pytest.mark.parametrize("gains", [[0.9, 1.1, 1.0, 0.95], [1.1, 0.9]])
def test_testmode_pair_gains(tmp_path, gains):
    sequencer_record(tmp_path / "testmode.txt", gains)
    result = figures(run("testmode", *sequencer_arguments("testmode.txt", len(gains)),
                         folder=tmp_path))
    assert result == pair_figures(gains, 1e-3)


def test_testmode_refuses_half_step_shift(tmp_path):
    sequencer_record(tmp_path / "testmode.txt", [0.9, 1.1])
    shifted = sequencer_arguments("testmode.txt", 2, start=FIRST + STEP / 2)
    assert_failed(run("testmode", *shifted, folder=tmp_path))


def test_testmode_refuses_small_input(tmp_path):
    sequencer_record(tmp_path / "testmode.txt", [0.9, 1.1], swing=0.4e-3)
    assert_failed(run("testmode", *sequencer_arguments("testmode.txt", 2), folder=tmp_path))


def test_testmode_refuses_long_average(tmp_path):
    sequencer_record(tmp_path / "testmode.txt", [0.9, 1.1])
    arguments = sequencer_arguments("testmode.txt", 2)
    arguments[-1] = 5e-6
    assert_failed(run("testmode", *arguments, folder=tmp_path))


def test_testmode_refuses_stuck_sequence(tmp_path):
    sequencer_record(tmp_path / "testmode.txt", [0.9, 1.1, 1.0], pair_units=[0, 0, 0])
    result = run("testmode", *sequencer_arguments("testmode.txt", 3), folder=tmp_path)
    assert_failed(result)
    assert "step 1: input units [0], pair units [0]" in result.stderr


def test_testmode_refuses_swapped_enables(tmp_path):
    sequencer_record(tmp_path / "testmode.txt", [0.9, 1.1, 1.0],
                     pair_units=[0, 0, 0], loop_units=[0, 1, 2])
    result = run("testmode", *sequencer_arguments("testmode.txt", 3), folder=tmp_path)
    assert_failed(result)
    assert "loop units [1]" in result.stderr


def test_testmode_refuses_calibration_cell_on(tmp_path):
    sequencer_record(tmp_path / "testmode.txt", [0.9, 1.1], calibrating=True)
    result = run("testmode", *sequencer_arguments("testmode.txt", 2), folder=tmp_path)
    assert_failed(result)
    assert "with the calibration cell" in result.stderr


def test_testmode_refuses_input_word_a_step_behind(tmp_path):
    sequencer_record(tmp_path / "testmode.txt", [0.9, 1.1, 1.0], input_units=[0, 0, 1])
    result = run("testmode", *sequencer_arguments("testmode.txt", 3), folder=tmp_path)
    assert_failed(result)
    assert "step 1: input units [0], pair units [1]" in result.stderr


def second_pair_enable(columns):
    columns["pe5"] = np.full(columns["time"].size, SUPPLY)


def loop_enable_between_levels(columns):
    columns["le3"] = np.full(columns["time"].size, SUPPLY / 2)


def missing_loop_enable(columns):
    del columns["le7"]


@pytest.mark.parametrize("edit, message", [
    (second_pair_enable, "pair units [0, 5]"),
    (loop_enable_between_levels, "le3"),
    (missing_loop_enable, "no column le7"),
])
def test_testmode_refuses_bad_enable_column(tmp_path, edit, message):
    record = sequencer_record(tmp_path / "testmode.txt", [0.9, 1.1])
    columns = signals.read_wrdata(record)
    edit(columns)
    write_wrdata(record, columns)
    result = run("testmode", *sequencer_arguments("testmode.txt", 2), folder=tmp_path)
    assert_failed(result)
    assert message in result.stderr


@pytest.mark.parametrize("case", list(CASE_SEQUENCES))
def test_testmode_case_files_match_their_generator(case):
    text = (ROOT / "tests" / "cases" / f"testmode_{case}.txt").read_text()
    assert text == sequence_case_text(CASE_SEQUENCES[case])


def test_testmode_good_case(tmp_path):
    result = figures(run("testmode", *sequencer_arguments("testmode_good.txt", UNITS),
                         folder=CASES))
    assert result == pair_figures(CASE_GAINS, 1e-6)
    assert dict(result[UNITS:])["pair_gain_k6"] == pytest.approx(0.96, abs=1e-6)
    assert dict(result[UNITS:])["pair_gain_k7"] == pytest.approx(1.02, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("stuck", "step 1: input units [0], pair units [0] and loop units [0] are on, "
              "not input and pair unit 1"),
    ("reversed", "step 0: input units [7], pair units [7] and loop units [0] are on, "
                 "not input and pair unit 0"),
    ("input_thermometer", "step 1: input units [0], pair units [1] and loop units [0] are on, "
                          "not input and pair unit 1"),
])
def test_testmode_bad_sequence_case_fails(case, message):
    result = run("testmode", *sequencer_arguments(f"testmode_{case}.txt", UNITS), folder=CASES)
    assert_failed(result)
    assert message in result.stderr


def test_testmode_truncated_case_fails(tmp_path):
    lines = (CASES / "testmode_good.txt").read_text().splitlines()
    cut = lines[:20] + [" ".join(lines[20].split()[:7])]
    (tmp_path / "testmode.txt").write_text("\n".join(cut) + "\n")
    result = run("testmode", *sequencer_arguments("testmode.txt", UNITS), folder=tmp_path)
    assert_failed(result)
    assert "line 21 has 7 values for 29 columns" in result.stderr


# Faults common to every script

def script_case(script, folder):
    """A good record of the script, its arguments, and arguments with a window outside it."""
    if script == "function":
        function_record(folder / "run.txt", -6.0, -30.0)
        arguments = function_arguments("run.txt")
        outside = list(arguments)
        outside[outside.index(STOP_WINDOW[1])] = 40e-6
        return arguments, outside, "v(out)"
    if script == "hd3":
        hd3_record(folder / "run.txt", -40.0)
        arguments = ["run.txt", "--output", "v(outp)", "--freq", HD3_FREQ, "--from", 20e-6]
        return arguments + ["--to", 50e-6], arguments + ["--to", 60e-6], "v(outp)"
    if script == "startup":
        startup_record(folder / "run.txt", 2e-6)
        arguments = startup_arguments("run.txt")
        return arguments, arguments[:-1] + [25e-6], "vcm"
    sequencer_record(folder / "run.txt", [0.9, 1.1])
    return (sequencer_arguments("run.txt", 2), sequencer_arguments("run.txt", 4), "voutd")


SCRIPTS = ["function", "hd3", "startup", "testmode"]


@pytest.mark.parametrize("script", SCRIPTS)
def test_good_case_passes(tmp_path, script):
    arguments, _, _ = script_case(script, tmp_path)
    assert figures(run(script, *arguments, folder=tmp_path))


FAULTS = {
    "missing file": "cannot read",
    "empty file": "no column names",
    "missing column": "no column v(absent)",
    "text": "'abc' is not a number",
    "nan": "is not finite",
    "outside": "outside the record",
}


@pytest.mark.parametrize("fault", list(FAULTS))
@pytest.mark.parametrize("script", SCRIPTS)
def test_garbled_input_fails(tmp_path, script, fault):
    arguments, outside, column = script_case(script, tmp_path)
    record = tmp_path / "run.txt"
    if fault == "missing file":
        record.unlink()
    elif fault == "empty file":
        record.write_text("")
    elif fault == "missing column":
        arguments = [argument if argument != column else "v(absent)" for argument in arguments]
    elif fault in ("text", "nan"):
        lines = record.read_text().splitlines()
        fields = lines[500].split()
        fields[1] = "abc" if fault == "text" else "nan"
        lines[500] = " ".join(fields)
        record.write_text("\n".join(lines) + "\n")
    else:
        arguments = outside
    result = run(script, *arguments, folder=tmp_path)
    assert_failed(result)
    assert FAULTS[fault] in result.stderr


@pytest.mark.parametrize("arguments", [
    ["run.txt", "--output", "v(out)", "--target", "vcm", "--start", 1e-6],
    ["run.txt", "--output", "v(out)", "--target", "vcm", "--tolerance", "-1", "--start", 1e-6],
    ["run.txt", "--output", "v(out)", "--target", "vcm", "--tolerance", "nan", "--start", 1e-6],
    ["run.txt", "--output", "v(out)", "--target", "vcm", "--tolerance", "5m", "--start", 1e-6],
], ids=["missing option", "negative", "nan", "suffix"])
def test_bad_arguments_fail(tmp_path, arguments):
    startup_record(tmp_path / "run.txt", 2e-6)
    assert_failed(run("startup", *arguments, folder=tmp_path))


# Where records are read from

def test_relative_record_read_from_signoff_dir(tmp_path):
    hd3_record(tmp_path / "hd3.txt", -40.0)
    arguments = ["--output", "v(outp)", "--freq", HD3_FREQ, "--from", 20e-6, "--to", 50e-6]
    assert figures(run("hd3", "hd3.txt", *arguments, folder=tmp_path))
    assert_failed(run("hd3", "hd3.txt", *arguments))
    assert figures(run("hd3", "hd3.txt", *arguments, cwd=tmp_path))
    assert figures(run("hd3", tmp_path / "hd3.txt", *arguments, folder=ROOT))
