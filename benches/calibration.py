#!/usr/bin/env python3
"""Calibration bench: the start-up search in transient, then the cutoff at every code with its trim.

Run by signoff as a command bench from the project root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Prints the worst calibrated cutoff
error over the codes, the search's time from cal_en, the trim it found and
node 2's amplitude at the stimulus frequency.
"""

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import signals  # noqa: E402
from model.bench import run_deck  # noqa: E402
from model.runs import RunError  # noqa: E402

DECKS = ROOT / "benches" / "calibration"
COSIM = ROOT / "benches" / "torgm_ctrl_cosim.spice"
COMPILED = ROOT / "build" / "torgm_ctrl_cosim.vvp"
COMPILED_PATH = "$ROOT/build/torgm_ctrl_cosim.vvp"

CLOCK = 8e6
STIMULUS = CLOCK / 4
CODES = range(8)
TRIM_BITS = 5
# the row's limit on the search time and a little more
STOP = 61e-6

# A logic level counts as high above 0.8 and as low below 0.2 of the supply.
HIGH, LOW = 0.8, 0.2

# node 2 is fitted over the last three stimulus periods before cal_done,
# inside the last bit's decide phase, where the trim no longer moves
FIT_PERIODS = 3
FIT_GAP = 0.1e-6

FIGURE = re.compile(r"^fc_c(\d) = (\S+)\s*$", re.MULTILINE)

# ngspice's Icarus interface reports an analog step rejected after the
# controller has run ahead to a clock edge. Icarus can't go back, so the
# controller keeps its state, and the run is kept only if every stimulus and
# strobe edge still sits at one fixed delay after its clock edge.
REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!\n", re.MULTILINE)
FIRST_EDGE = 20e-9
EDGE_SPREAD = 0.5e-9


def at_level(time, signal, level, index):
    """Interpolated times at which signal meets level between samples index - 1 and index."""
    before, after = signal[index - 1], signal[index]
    return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)


def rising(time, signal, level, after=0.0):
    """First time after `after` at which signal crosses level upwards, interpolated."""
    above = signal >= level
    index = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    index = index[time[index] > after]
    return float(at_level(time, signal, level, index[0])) if index.size else None


def logic_level(value, rail, name):
    level = value / rail
    if level > HIGH:
        return 1
    if level < LOW:
        return 0
    raise signals.SignalError(f"{name} is {level:.2f} of the supply, neither high nor low")


def crossings(time, signal, level):
    """Interpolated times at which signal crosses level, either way."""
    above = signal >= level
    return at_level(time, signal, level, np.flatnonzero(above[1:] != above[:-1]) + 1)


def edge_spread(time, signals_by_name, rail, clock=CLOCK):
    """Spread in s of the edges' delays after their nearest clock edge, over every signal given.

    Edges fall on rising and falling clock edges alike, so the delay is taken
    modulo half a clock period."""
    delays = []
    for name, signal in signals_by_name.items():
        edges = crossings(time, signal, rail / 2)
        if edges.size == 0:
            raise signals.SignalError(f"{name} never switches")
        half = 0.5 / clock
        delays.append((edges - FIRST_EDGE) % half)
    delays = np.concatenate(delays)
    return float(delays.max() - delays.min())


def search_figures(path, stimulus=STIMULUS):
    """(time from cal_en to cal_done in s, trim code, node 2's amplitude in V, edge spread in s)."""
    bits = [f"trim{bit}" for bit in range(TRIM_BITS)]
    time, (supply, enable, done, node2, stim, strobe, *trim) = signals.load(
        path, "supply", "enable", "done", "node2", "stim", "strobe", *bits)
    rail = float(supply[-1])
    if not rail > 0:
        raise signals.SignalError(f"supply is {rail:g} V at the end")
    start = rising(time, enable, rail / 2)
    if start is None:
        raise signals.SignalError("cal_en never rises")
    finish = rising(time, done, rail / 2, after=start)
    if finish is None:
        raise signals.SignalError(f"cal_done never rises by {time[-1] * 1e6:.1f} us")
    code = sum(logic_level(float(level[-1]), rail, name) << index
               for index, (name, level) in enumerate(zip(bits, trim)))
    spread = edge_spread(time, {"stim": stim, "strobe": strobe}, rail)
    if spread > EDGE_SPREAD:
        raise signals.SignalError(
            f"stimulus and strobe edges spread by {spread * 1e9:.2f} ns about the clock")

    end = finish - FIT_GAP
    amplitude, _ = signals.tone(time, node2, stimulus, end - FIT_PERIODS / stimulus, end)
    return finish - start, code, amplitude, spread


def cutoffs(log):
    """Cutoff in MHz at every code from an ac run's log; a missing or repeated code fails."""
    found = {}
    for match in FIGURE.finditer(log):
        code = int(match.group(1))
        if code in found:
            raise RunError(f"fc_c{code} printed twice")
        try:
            found[code] = float(match.group(2))
        except ValueError:
            raise RunError(f"fc_c{code} is not a number: {match.group(2)}") from None
    missing = [code for code in CODES if code not in found]
    if missing:
        raise RunError(f"no cutoff for codes {missing}")
    return [found[code] for code in CODES]


def errors(cutoffs_mhz, clock=CLOCK):
    """Error of each code's cutoff against (code+1) x f_clk/16, in percent."""
    return [(fc / ((code + 1) * clock / 16 / 1e6) - 1) * 100
            for code, fc in zip(CODES, cutoffs_mhz)]


def cosim_text(folder, compiled=COMPILED):
    """The co-simulated controller, its compiled netlist copied into the run folder.

    ngspice lowercases the d_cosim model's sim_args, so an absolute path with
    capitals in it (a clone under mktemp's folder) names no file. The deck
    takes a lowercase name relative to the run folder instead."""
    text = COSIM.read_text()
    if COMPILED_PATH not in text:
        raise RunError(f"{COSIM}: no {COMPILED_PATH} to replace")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(compiled, folder / "controller.vvp")
    return text.replace(COMPILED_PATH, "./controller.vvp")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    search = run_deck("tran", work / "tran", header, netlist, DECKS,
                      extra=(("@COSIM@", cosim_text(work / "tran")), ("@STOP@", STOP)),
                      known=REVERSAL)
    reversals = len(REVERSAL.findall((search / "run.log").read_text(errors="replace")))
    duration, trim, amplitude, spread = search_figures(search / "calibration.txt")
    print(f"reversals = {reversals}")
    print(f"edge_spread_ns = {spread * 1e9:.3f}")
    print(f"time_us = {duration * 1e6:.3f}")
    print(f"trim = {trim}")
    print(f"node2_mv = {amplitude * 1e3:.2f}")

    trimmed = run_deck("ac", work / "ac", header, netlist, DECKS, extra=(("@TRIM@", trim),))
    fcs = cutoffs((trimmed / "run.log").read_text(errors="replace"))
    errs = errors(fcs)
    for code, (fc, err) in enumerate(zip(fcs, errs)):
        print(f"fc_c{code} = {fc:.5f}")
        print(f"err_c{code}_pct = {err:+.3f}")
    print(f"cutoff_err_pct = {max(abs(err) for err in errs):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, signals.SignalError, OSError) as error:
        sys.exit(f"calibration.py: {error}")
