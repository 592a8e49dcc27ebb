#!/usr/bin/env python3
"""Tables and plots of the long sweeps, read from their signoff sim folders."""

import csv
import io
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import signals  # noqa: E402

LIMITS = ROOT / "signoff" / "torgm.limits.toml"
CODES = 8
UNITS = 8


class SweepError(Exception):
    """A run folder that cannot give its figures."""


# Limits

def limits(name, path=LIMITS):
    """Least and greatest of a specification row; None where the row sets no bound."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise SweepError(f"{path} has {len(found)} rows named {name}, not one")
    least, greatest = found[0].get("min"), found[0].get("max")
    if least is None and greatest is None:
        raise SweepError(f"row {name} of {path} has no limit")
    return least, greatest


def within(value, bounds):
    least, greatest = bounds
    return (least is None or value >= least) and (greatest is None or value <= greatest)


def bounds_text(bounds):
    least, greatest = bounds
    if least is None:
        return f"at most {greatest:g}"
    if greatest is None:
        return f"at least {least:g}"
    return f"{least:g} to {greatest:g}"


# Run folders

def bench_folder(run, bench, name):
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise SweepError(f"no run folder {folder}")
    return folder


def printed(path, name):
    """Every value that a log prints as 'name = number', in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SweepError(f"{path} is not a text file") from None
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("=")
        if len(fields) != 2 or fields[0].strip() != name:
            continue
        try:
            value = float(fields[1])
        except ValueError:
            raise SweepError(
                f"{path} line {number}: {name} is {fields[1].strip()!r}, not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path} line {number}: {name} is not finite")
        values.append(value)
    return values


def printed_once(path, name):
    values = printed(path, name)
    if len(values) != 1:
        raise SweepError(f"{path} prints {name} {len(values)} times, not once")
    return values[0]


def spectrum(path, column):
    """Frequency and one column of an ngspice wrdata record of an AC or noise run."""
    record = signals.read_wrdata(path)
    scale = next(iter(record))
    if scale != "frequency":
        raise SweepError(f"{path} has scale {scale}, not frequency")
    if column not in record:
        raise SweepError(f"{path} has no column {column}")
    frequency = record["frequency"]
    if frequency.size < 2 or not (np.diff(frequency) > 0).all() or frequency[0] <= 0:
        raise SweepError(f"{path}: frequencies are not positive and rising")
    return frequency, record[column]


# Sweeps

def hd3_results(run, corner, amplitudes):
    """HD3 in dBc at each amplitude, from the post log of its run."""
    results = []
    for amplitude in amplitudes:
        folder = bench_folder(run, "hd3", f"{corner}_vpp_{amplitude}")
        results.append((float(amplitude), printed_once(folder / "post.log", "hd3_dbc")))
    return results


def pair_gains(log):
    gains = [printed_once(log, f"pair_gain_k{pair}") for pair in range(UNITS)]

    # pair_gain is the row's figure, so the per-pair names must repeat it
    if printed(log, "pair_gain") != gains:
        raise SweepError(f"{log}: pair_gain and pair_gain_k0 to k7 differ")
    return gains


def testmode_gains(run, corner, samples):
    """Gains of the eight pairs without mismatch, and in samples 1 to N, a row a sample.

    signoff sim runs the corner's nominal models in the folder named after the
    corner and sample n in CORNER_sample_n.
    """
    nominal = np.array(pair_gains(bench_folder(run, "testmode", corner) / "post.log"))
    gains = np.empty((samples, UNITS))
    for sample in range(1, samples + 1):
        folder = bench_folder(run, "testmode", f"{corner}_sample_{sample}")
        gains[sample - 1] = pair_gains(folder / "post.log")
    return nominal, gains


def pair_summary(gains, bounds):
    """Least, mean and greatest gain of each pair, and how many samples fall outside."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 2 or gains.shape[0] < 1:
        raise SweepError("pair gains must be a table with a row a sample")
    rows = []
    for pair in range(gains.shape[1]):
        column = gains[:, pair]
        outside = sum(not within(gain, bounds) for gain in column)
        rows.append((pair, float(column.min()), float(column.mean()), float(column.max()), outside))
    return rows


def ac_results(run, corner):
    """Cutoff (MHz) and Q of each code, and each code's response in dB."""
    folder = bench_folder(run, "ac", corner)
    log = folder / "run.log"
    cutoffs = [printed_once(log, f"fc_c{code}") for code in range(CODES)]
    q = printed(log, "q")
    if len(q) != CODES:
        raise SweepError(f"{log} prints q {len(q)} times, not once a code")
    curves = [spectrum(folder / f"ac_c{code}.txt", "hdb") for code in range(CODES)]
    return cutoffs, q, curves


def noise_results(run, corner):
    """Output noise density (V/sqrt(Hz)) and the bench's integrated figure in uV."""
    folder = bench_folder(run, "noise", corner)
    total = printed_once(folder / "run.log", "vn_uv")
    frequency, density = spectrum(folder / "noise.txt", "onoise_spectrum")
    if not (density > 0).all():
        raise SweepError(f"{folder / 'noise.txt'}: noise density is not positive")
    return frequency, density, total


def integrated_uv(frequency, density):
    """rms noise in uV of a density in V/sqrt(Hz), the power taken as linear between points."""
    power = np.asarray(density, dtype=float) ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2) * 1e6)


# Tables

def rst_table(header, rows):
    """reStructuredText simple table."""
    cells = [list(map(str, header))] + [list(map(str, row)) for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(*cells)]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *map(line, cells[1:]), rule]) + "\n"


def generated(command):
    return f".. Generated by scripts/sweeps.py ({command}); edits are lost.\n\n"


def hd3_table(results, corner, row, stretch):
    header = ["Input (mVpp)", "HD3 (dBc)", f"Row hd3 ({bounds_text(row)} at 200 mVpp)"]
    rows = []
    for amplitude, level in results:
        status = "not a row of the specification"
        if math.isclose(amplitude, 0.2):
            status = "met" if within(level, row) else "unmet"
            status += ", stretch met" if within(level, stretch) else ", stretch unmet"
        rows.append((f"{amplitude * 1e3:g}", f"{level:.1f}", status))
    return rst_table(header, rows) + f"\nCorner {corner}, code 7, 100 kHz.\n"


def testmode_table(nominal, gains, corner, bounds):
    summary = pair_summary(gains, bounds)
    rows = [(pair, f"{nominal[pair]:.4f}", f"{least:.4f}", f"{mean:.4f}", f"{greatest:.4f}",
             outside)
            for pair, least, mean, greatest, outside in summary]
    header = ["Pair k", "No mismatch", "Least", "Mean", "Greatest",
              f"Samples outside {bounds_text(bounds)}"]
    misses = sum(outside for *_, outside in summary)
    text = rst_table(header, rows)
    text += (f"\n{gains.shape[0]} samples at {corner}. Least gain over every pair "
             f"{gains.min():.4f}, greatest {gains.max():.4f}, "
             f"{misses} pair gains outside the row.\n")
    return text


def ac_table(results, cutoff_rows, q_row, stretch_rows):
    corners = list(results)
    header = ["Code", "Limit (MHz)", *corners]
    rows = []
    misses = []
    for code in range(CODES):
        cells = []
        for corner in corners:
            cutoff = results[corner][0][code]
            cells.append(f"{cutoff:.3f}")
            if not within(cutoff, cutoff_rows[code]):
                misses.append(f"fc_c{code} at {corner}")
        rows.append((code, bounds_text(cutoff_rows[code]), *cells))
    text = "Cutoff (MHz)\n\n" + rst_table(header, rows)

    rows = []
    for code in range(CODES):
        cells = []
        for corner in corners:
            q = results[corner][1][code]
            cells.append(f"{q:.3f}")
            if not within(q, q_row):
                misses.append(f"q of code {code} at {corner}")
        rows.append((code, bounds_text(q_row), *cells))
    header[1] = "Limit"
    text += "\nQ\n\n" + rst_table(header, rows)

    spans = ", ".join(
        f"{corner} {min(results[corner][0]):.3f} to {max(results[corner][0]):.3f} MHz"
        for corner in corners)
    text += f"\nCutoff from code 0 to code 7: {spans}.\n"
    if misses:
        text += "Outside the specification's limits: " + ", ".join(misses) + ".\n"
    else:
        text += "Every cutoff and Q is within its row's limits.\n"

    stretch_misses = []
    for corner in corners:
        codes = [str(code) for code in range(CODES)
                 if not within(results[corner][0][code], stretch_rows[code])]
        if codes:
            stretch_misses.append(f"codes {', '.join(codes)} at {corner}")
    if stretch_misses:
        text += ("Outside the cutoff's 12% stretch rows (cutoff_c0_12pct to cutoff_c7_12pct): "
                 + "; ".join(stretch_misses) + ".\n")
    else:
        text += "Every cutoff is within its 12% stretch row.\n"
    return text


def hertz(frequency):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def noise_table(frequency, density, total, corner, row):
    header = ["Frequency", "Density (nV/sqrt(Hz))"]
    rows = []
    # ngspice's last point of a decade sweep may fall short of the stop frequency
    for spot in (100.0, 1e3, 10e3, 100e3, 1e6, frequency[-1]):
        if not frequency[0] <= spot <= frequency[-1]:
            raise SweepError(f"the noise record does not reach {spot:g} Hz")
        value = math.exp(np.interp(math.log(spot), np.log(frequency), np.log(density)))
        rows.append((hertz(spot), f"{value * 1e9:.1f}"))
    text = rst_table(header, rows)
    text += (f"\nIntegrated from {hertz(frequency[0])} to {hertz(frequency[-1])} at {corner}: "
             f"vn_uv = {total:.1f} uV as the bench prints it (row noise, {bounds_text(row)} uV), "
             f"{integrated_uv(frequency, density):.1f} uV from the written spectrum "
             f"taken as linear between its points.\n")
    return text


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SweepError("matplotlib is not installed (make plotdeps)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, dpi=100):
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)


def hd3_plot(results, corner, row, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4))
    amplitudes = [amplitude * 1e3 for amplitude, _ in results]
    axes.plot(amplitudes, [level for _, level in results], "o-", label="HD3")
    axes.axhline(row[1], color="red", linestyle="--", label=f"row hd3, {row[1]:g} dBc")
    axes.axvline(200, color="grey", linestyle=":", label="the row's 200 mVpp")
    axes.set_xlabel("input (mVpp differential)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title(f"HD3 at 100 kHz, code 7, {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, path)


def testmode_plot(nominal, gains, corner, bounds, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4))
    spread = np.linspace(-0.2, 0.2, gains.shape[0])
    for pair in range(gains.shape[1]):
        axes.plot(pair + spread, gains[:, pair], ".", color="tab:blue", markersize=4,
                  label="samples" if pair == 0 else None)
    axes.plot(range(len(nominal)), nominal, "_", color="black", markersize=16,
              label="no mismatch")
    for bound in bounds:
        axes.axhline(bound, color="red", linestyle="--")
    axes.set_xticks(range(gains.shape[1]))
    axes.set_xlabel("pair k")
    axes.set_ylabel("DC gain")
    axes.set_title(f"Test-mode pair gains, {gains.shape[0]} samples, {corner}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper center", fontsize=8, ncol=2)
    save(figure, path)


def ac_plot(results, path):
    plt = pyplot()
    figure, grid = plt.subplots(2, 3, figsize=(8, 5), sharex=True, sharey=True)
    panels = grid.flatten()
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, CODES))
    for axes, (corner, (_, _, curves)) in zip(panels, results.items()):
        for code, (frequency, level) in enumerate(curves):
            axes.semilogx(frequency, level, color=colours[code], linewidth=1, label=f"code {code}")
        axes.set_title(corner, fontsize=9)
        axes.set_ylim(-40, 5)
        axes.grid(True, alpha=0.3)
    # the panel above the legend keeps its own frequency labels
    grid[0, 2].xaxis.set_tick_params(labelbottom=True)
    for axes in (*grid[1, :2], grid[0, 2]):
        axes.set_xlabel("frequency (Hz)")
    for axes in grid[:, 0]:
        axes.set_ylabel("|H| (dB)")
    handles, labels = panels[0].get_legend_handles_labels()
    for axes in panels[len(results):]:
        axes.axis("off")
    panels[-1].legend(handles, labels, loc="center", fontsize=8)
    save(figure, path, dpi=90)


def noise_plot(frequency, density, total, corner, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.loglog(frequency, density * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title(f"Differential output noise, code 7, {corner}, {total:.0f} uV rms")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


# Command line

def write(path, text):
    if path:
        Path(path).write_text(text)


def run_hd3(arguments, command):
    amplitudes = arguments.amplitudes.split(",")
    results = hd3_results(arguments.run, arguments.corner, amplitudes)
    row, stretch = limits("hd3"), limits("hd3_36dbc")
    write(arguments.table, generated(command) + hd3_table(results, arguments.corner, row, stretch))
    if arguments.plot:
        hd3_plot(results, arguments.corner, row, arguments.plot)


def run_testmode(arguments, command):
    nominal, gains = testmode_gains(arguments.run, arguments.corner, arguments.samples)
    bounds = limits("testmode")
    table = testmode_table(nominal, gains, arguments.corner, bounds)
    write(arguments.table, generated(command) + table)
    if arguments.csv:
        text = io.StringIO()
        writer = csv.writer(text, lineterminator="\n")
        writer.writerow(["sample", *(f"pair_gain_k{pair}" for pair in range(UNITS))])
        for sample, row in [("nominal", nominal), *enumerate(gains, 1)]:
            writer.writerow([sample, *(f"{gain:.6g}" for gain in row)])
        write(arguments.csv, text.getvalue())
    if arguments.plot:
        testmode_plot(nominal, gains, arguments.corner, bounds, arguments.plot)


def run_ac(arguments, command):
    results = {corner: ac_results(arguments.run, corner) for corner in arguments.corners.split(",")}
    cutoff_rows = [limits(f"cutoff_c{code}") for code in range(CODES)]
    stretch_rows = [limits(f"cutoff_c{code}_12pct") for code in range(CODES)]
    table = ac_table(results, cutoff_rows, limits("q"), stretch_rows)
    write(arguments.table, generated(command) + table)
    if arguments.plot:
        ac_plot(results, arguments.plot)


def run_noise(arguments, command):
    frequency, density, total = noise_results(arguments.run, arguments.corner)
    text = noise_table(frequency, density, total, arguments.corner, limits("noise"))
    write(arguments.table, generated(command) + text)
    if arguments.plot:
        noise_plot(frequency, density, total, arguments.corner, arguments.plot)


def main():
    parser = signals.Parser(description="Tables and plots of the long sweeps.")
    sweeps = parser.add_subparsers(dest="sweep", required=True)
    commands = {}
    for name, action in (("hd3", run_hd3), ("testmode", run_testmode),
                         ("ac", run_ac), ("noise", run_noise)):
        sub = sweeps.add_parser(name)
        sub.add_argument("run", help="the --out folder of the signoff sim run")
        sub.add_argument("--table", metavar="RST")
        sub.add_argument("--plot", metavar="PNG")
        commands[name] = (sub, action)
    commands["hd3"][0].add_argument("--corner", required=True)
    commands["hd3"][0].add_argument("--amplitudes", required=True, metavar="V,V,...",
                                    help="the vpp values as given to --at")
    commands["testmode"][0].add_argument("--corner", required=True)
    commands["testmode"][0].add_argument("--samples", required=True, type=signals.whole_number)
    commands["testmode"][0].add_argument("--csv", metavar="CSV")
    commands["ac"][0].add_argument("--corners", required=True, metavar="C,C,...")
    commands["noise"][0].add_argument("--corner", required=True)

    arguments = parser.parse_args()
    if not (arguments.table or arguments.plot):
        parser.error("nothing to write: give --table or --plot")
    command = "scripts/sweeps.py " + " ".join(sys.argv[1:])
    try:
        commands[arguments.sweep][1](arguments, command)
    except (SweepError, signals.SignalError) as error:
        sys.exit(f"sweeps.py: {error}")


if __name__ == "__main__":
    main()
