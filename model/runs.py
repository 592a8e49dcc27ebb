"""Readers for the block runs that feed the model. Anything missing or garbled raises."""

import math
import re
from pathlib import Path

import numpy as np

from model.biquad import Cell, Node

CODES = range(8)
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


def read_figures(log, names):
    """The 'name = value' lines of an ngspice log; every name must appear once."""
    path = Path(log)
    if not path.is_file():
        raise RunError(f"{path}: no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise RunError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} = {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: missing {', '.join(missing)}")
    return found


def read_table(path, columns):
    """A wrdata file with one frequency column and the given number of others."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no data")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns + 1:
            raise RunError(f"{path}:{number}: {len(fields)} columns, expected {columns + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise RunError(f"{path}: fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path}: frequencies not rising")
    return table


def complex_columns(table, first):
    return table[:, first] + 1j * table[:, first + 1]


def cells_from_array_run(folder):
    """The cell at each code, and the density of one array's i_p - i_n noise."""
    folder = Path(folder)
    names = ["r_hold"]
    for c in CODES:
        names += [f"{name}_c{c}" for name in
                  ("g_low_re", "g_low_im", "g_4mhz_re", "g_4mhz_im", "cin", "y_out_re", "y_out_im")]
    values = read_figures(folder / "run.log", names)
    hold = values["r_hold"]
    if hold <= 0:
        raise RunError(f"{folder}: the hold resistors must be positive")
    cells, noise = {}, {}
    for c in CODES:
        units = c + 1
        # the hold resistors: the measured admittance is Y / (1 + R Y)
        measured = values[f"y_out_re_c{c}"] + 1j * values[f"y_out_im_c{c}"]
        y_out = measured / (1 - hold * measured)
        go = y_out.real
        cout = y_out.imag / (2 * math.pi * 1e6)
        # and the output current is G v / (1 + R Y)
        low = (values[f"g_low_re_c{c}"] + 1j * values[f"g_low_im_c{c}"]) * (1 + hold * go)
        high = (values[f"g_4mhz_re_c{c}"] + 1j * values[f"g_4mhz_im_c{c}"]) \
            * (1 + hold * (go + 2j * math.pi * 4e6 * cout))
        if abs(low) == 0:
            raise RunError(f"{folder}: no transconductance at code {c}")
        excess = np.angle(high / low)
        tau = -math.tan(excess) / (2 * math.pi * 4e6)
        cells[c] = Cell(units=units, gu=abs(low) / units, tau=tau, go=go, cout=cout,
                        cin=values[f"cin_c{c}"])

        table = read_table(folder / f"array_noise_c{c}", 1)
        freq, density = table[:, 0], table[:, 1] ** 2
        s = 2j * np.pi * freq
        noise[c] = (freq, density * np.abs(1 / hold + go + s * cout) ** 2)
    return cells, noise


def nodes_from_node_run(folder, fit_hz=4e6):
    """Node 1 and node 2 as C with a series R, fitted at fit_hz, with the
    follower's response and both followers' output noise density."""
    folder = Path(folder)
    table = read_table(folder / "nodes_ac.txt", 6)
    freq = table[:, 0]
    k = int(np.argmin(np.abs(np.log(freq / fit_hz))))
    if abs(math.log(freq[k] / fit_hz)) > 1e-3:
        raise RunError(f"{folder}: no point at {fit_hz:g} Hz")
    omega = 2 * math.pi * freq[k]
    nodes = []
    for first in (1, 3):
        impedance = 1 / complex_columns(table, first)[k]
        if impedance.imag >= 0:
            raise RunError(f"{folder}: node impedance is not capacitive")
        nodes.append(Node(c=-1 / (omega * impedance.imag), r=impedance.real))
    follower = (freq, complex_columns(table, 5))
    noise = read_table(folder / "follower_noise.txt", 1)
    return nodes[0], nodes[1], follower, (noise[:, 0], noise[:, 1] ** 2)


def filter_responses(folder):
    """The whole circuit's output and node-2 responses at every code."""
    responses = {}
    for c in CODES:
        table = read_table(Path(folder) / f"filter_c{c}", 4)
        responses[c] = (table[:, 0], complex_columns(table, 1), complex_columns(table, 3))
    return responses


def on_grid(freq, grid, values):
    """values, given at grid, interpolated in log frequency at freq inside it."""
    freq = np.asarray(freq, dtype=float)
    if freq[0] < grid[0] * (1 - 1e-6) or freq[-1] > grid[-1] * (1 + 1e-6):
        raise RunError("frequencies outside the block runs' range")
    log_f, log_grid = np.log10(freq), np.log10(grid)
    return np.interp(log_f, log_grid, values.real) + 1j * np.interp(log_f, log_grid, values.imag)
