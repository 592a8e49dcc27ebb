"""Model bench: block runs at the corner, the model, and the whole circuit against it.

Run by signoff as a command bench from the project root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP set. Prints the model's
agreement with the configured netlist and with the schematic, and its own
figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.biquad import Biquad, cutoff, integrated, quality
from model.runs import (CODES, RunError, cells_from_array_run, filter_responses,
                        nodes_from_node_run, on_grid)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
NOISE_BAND = (100.0, 4e6)
# ngspice warns of a singular matrix at some gmin steps of an operating point
# and goes on; a singular matrix that stops an analysis is reported otherwise.
FAILED = re.compile(r"^\s*Error\b|aborted|[Tt]imestep too small|^(?!Warning: ).*singular matrix",
                    re.MULTILINE)


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def schematic_netlist(configured, path):
    """The configured cells with gm_array's schematic in place of its layout."""
    text = Path(configured).read_text()
    match = re.search(r"^\.subckt gm_array\b.*?^\.ends\b[^\n]*\n", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise RunError(f"{configured}: no gm_array subcircuit")
    text = text[:match.start()] + text[match.end():]
    path.write_text(text + f".include {ROOT / 'circuit' / 'gm_array.spice'}\n")
    return path


def run_deck(name, folder, header, netlist, decks=DECKS, extra=(), known=None):
    """Run decks/NAME.sp in folder with its placeholders filled, failing on any ngspice error.

    extra holds more (placeholder, text) pairs for the deck, and known a
    pattern of whole log lines that the caller checks itself, which are then
    not taken for errors."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = (decks / f"{name}.sp").read_text()
    places = (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT),
              ("@PDK_ROOT@", os.environ["PDK_ROOT"]))
    for key, value in (*places, *extra):
        deck = deck.replace(key, str(value))
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    if known is not None:
        log = known.sub("", log)
    failed = FAILED.search(log)
    if result.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit {result.returncode}"
        raise RunError(f"{folder}: ngspice failed ({reason}) {result.stderr.strip()[-300:]}")
    return folder


def model_at_codes(cells, node1, node2, follower, freq):
    """fc, Q and the responses of the model at every code, on the given frequencies."""
    follower_freq, follower_response = follower
    hf = on_grid(freq, follower_freq, follower_response)
    figures = {}
    for c in CODES:
        biquad = Biquad(cells[c], node1, node2)
        output, node2_response = biquad.response(freq, hf)
        figures[c] = (cutoff(freq, output), quality(freq, node2_response), biquad, output)
    return figures


def compare(model, responses):
    """Worst |model/transistor - 1| of the cutoff over codes, in percent."""
    errors = []
    for c in CODES:
        freq, output, _ = responses[c]
        errors.append(abs(model[c][0] / cutoff(freq, output) - 1) * 100)
    return max(errors), errors


def print_noise(model, array_noise, follower, follower_noise, temp):
    """Integrated output noise at code 7 on the noise runs' grid."""
    noise_freq, array_density = array_noise[7]
    hf = on_grid(noise_freq, follower[0], follower[1])
    fol = on_grid(noise_freq, follower_noise[0], follower_noise[1]).real
    density = model[7][2].output_noise(noise_freq, hf, array_density, fol, temp)
    print(f"vn_uv = {integrated(noise_freq, density, *NOISE_BAND) * 1e6:.3f}")


def main(argv):
    """With --model-only, the block runs and the model alone, for long sweeps."""
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    configured = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])

    nodes = nodes_from_node_run(run_deck("nodes", work / "nodes", header, configured))
    node1, node2, follower, follower_noise = nodes

    if "--model-only" in argv:
        cells, array_noise = cells_from_array_run(
            run_deck("array", work / "configured" / "array", header, configured))
        freq = np.logspace(4, np.log10(40e6), 351)
        model = model_at_codes(cells, node1, node2, follower, freq)
        for c in CODES:
            print(f"fc_c{c} = {model[c][0] / 1e6:.5f}")
            print(f"q_c{c} = {model[c][1]:.4f}")
        print_noise(model, array_noise, follower, follower_noise, temp)
        return 0

    schematic = schematic_netlist(configured, work / "schematic_cells.spice")
    figures = {}
    for variant, netlist in (("configured", configured), ("schematic", schematic)):
        cells, array_noise = cells_from_array_run(
            run_deck("array", work / variant / "array", header, netlist))
        responses = filter_responses(run_deck("filter", work / variant / "filter", header, netlist))
        freq = responses[0][0]
        model = model_at_codes(cells, node1, node2, follower, freq)
        worst, errors = compare(model, responses)
        figures[variant] = (worst, errors, model, cells, array_noise)

    worst, errors, model, cells, array_noise = figures["configured"]
    print(f"cutoff_err_pct = {worst:.4f}")
    print(f"cutoff_err_schematic_pct = {figures['schematic'][0]:.4f}")
    print(f"fc_c7 = {model[7][0] / 1e6:.5f}")
    print(f"fc_c0 = {model[0][0] / 1e6:.5f}")
    print(f"q_c7 = {model[7][1]:.4f}")
    print(f"gu_us_c7 = {cells[7].gu * 1e6:.4f}")
    for c in CODES:
        print(f"cutoff_err_pct_c{c} = {errors[c]:.4f}")
    print_noise(model, array_noise, follower, follower_noise, temp)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunError, KeyError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
