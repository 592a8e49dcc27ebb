import copy
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("finish_netlist", ROOT / "scripts" / "finish_netlist.py")
finish_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(finish_netlist)

KIT = Path(finish_netlist.default_kit())
needs_kit = pytest.mark.skipif(not KIT.is_file(), reason="sg13g2 standard-cell SPICE not installed")

SMALL_PORTS = "clk rst_n sel0 sel1 dout0 dout1 flag".split()
SMALL_RENAMES = {"out": "dout"}


@pytest.fixture(scope="module")
def kit_cells():
    return finish_netlist.read_kit_cells(KIT.read_text())


@pytest.fixture
def small():
    return json.loads((CASES / "finish_small.json").read_text())


def finish_small(netlist, kit_cells):
    return finish_netlist.finish(netlist, kit_cells, "toy", SMALL_PORTS, SMALL_RENAMES)


def small_cell(netlist, kind):
    cells = netlist["modules"]["toy"]["cells"].values()
    return next(cell for cell in cells if cell["type"] == kind)


# kit pin order

@needs_kit
@pytest.mark.parametrize(
    "cell, pins",
    [
        ("sg13g2_dfrbp_1", "Q Q_N CLK D RESET_B VDD VSS"),
        ("sg13g2_dfrbpq_1", "Q CLK D RESET_B VDD VSS"),
        ("sg13g2_nand2b_1", "Y A_N B VDD VSS"),
        ("sg13g2_mux2_1", "X A0 A1 S VDD VSS"),
        ("sg13g2_tiehi", "L_HI VDD VSS"),
        ("sg13g2_tielo", "L_LO VDD VSS"),
    ],
)
def test_kit_pin_order(kit_cells, cell, pins):
    assert kit_cells[cell] == pins.split()


def test_kit_continuation_lines():
    text = ".SUBCKT cell_a Y\n+ A B VDD VSS\nM1 Y A VSS VSS nmos\n.ENDS\n"
    assert finish_netlist.read_kit_cells(text) == {"cell_a": ["Y", "A", "B", "VDD", "VSS"]}


def test_kit_without_subcircuits():
    with pytest.raises(finish_netlist.NetlistError):
        finish_netlist.read_kit_cells("* nokit standard cells\n")


# known answer

@needs_kit
def test_small_known_answer(small, kit_cells):
    assert finish_small(small, kit_cells) == (CASES / "finish_small.spice").read_text()


@needs_kit
def test_supplies_appended(small, kit_cells):
    instances = [line for line in finish_small(small, kit_cells).splitlines() if line.startswith("x")]
    assert len(instances) == 6
    for line in instances:
        fields = line.split()
        assert fields[-3:-1] == ["vdd", "vss"]
        assert len(fields) - 2 == len(kit_cells[fields[-1]])


@needs_kit
def test_command_line(tmp_path):
    output = tmp_path / "toy.spice"
    status = finish_netlist.main(
        [str(CASES / "finish_small.json"), "-o", str(output), "--kit", str(KIT),
         "--top", "toy", "--ports", " ".join(SMALL_PORTS), "--rename", "out=dout"]
    )
    assert status == 0
    assert output.read_text() == (CASES / "finish_small.spice").read_text()


# inputs that must fail

@needs_kit
def test_garbled_input_fails(tmp_path, capsys):
    output = tmp_path / "garbled.spice"
    status = finish_netlist.main(
        [str(CASES / "finish_garbled.json"), "-o", str(output), "--kit", str(KIT), "--top", "toy",
         "--ports", " ".join(SMALL_PORTS), "--rename", "out=dout"]
    )
    assert status != 0
    assert not output.exists()
    assert "finish_netlist:" in capsys.readouterr().err


def unknown_cell(netlist):
    small_cell(netlist, "sg13g2_inv_1")["type"] = "nokit_inv_1"


def constant_pin(netlist):
    small_cell(netlist, "sg13g2_mux2_1")["connections"]["A0"] = ["0"]


def unknown_pin(netlist):
    small_cell(netlist, "sg13g2_inv_1")["connections"]["Z"] = [10]


def floating_input(netlist):
    del small_cell(netlist, "sg13g2_nand2b_1")["connections"]["B"]


def undriven_net(netlist):
    small_cell(netlist, "sg13g2_mux2_1")["connections"]["A1"] = [40]


def two_drivers(netlist):
    small_cell(netlist, "sg13g2_tielo")["connections"]["L_LO"] = [10]


def shorted_ports(netlist):
    netlist["modules"]["toy"]["ports"]["flag"]["bits"] = [6]


def missing_module(netlist):
    netlist["modules"]["other"] = netlist["modules"].pop("toy")


def wide_pin(netlist):
    small_cell(netlist, "sg13g2_inv_1")["connections"]["A"] = [10, 11]


@needs_kit
@pytest.mark.parametrize(
    "damage",
    [unknown_cell, constant_pin, unknown_pin, floating_input, undriven_net,
     two_drivers, shorted_ports, missing_module, wide_pin],
)
def test_unmappable_netlist_fails(small, kit_cells, damage):
    broken = copy.deepcopy(small)
    damage(broken)
    with pytest.raises(finish_netlist.NetlistError):
        finish_small(broken, kit_cells)


@needs_kit
def test_port_list_mismatch_fails(small, kit_cells):
    with pytest.raises(finish_netlist.NetlistError):
        finish_netlist.finish(small, kit_cells, "toy", SMALL_PORTS[:-1] + ["flags"], SMALL_RENAMES)


@needs_kit
def test_supply_name_clash_fails(small, kit_cells):
    with pytest.raises(finish_netlist.NetlistError):
        finish_netlist.finish(small, kit_cells, "toy", SMALL_PORTS[:-1] + ["vdd"], {**SMALL_RENAMES, "flag": "vdd"})


# cells without devices

def test_empty_cells_found():
    text = (
        ".subckt filler VDD VSS\n.ends\n"
        "* a comment between cells\n"
        ".subckt diode A\n+ VDD VSS\nD1 VSS A dnwell\n.ends\n"
        ".SUBCKT spacer VDD VSS\n* no devices\n.ENDS\n"
    )
    assert finish_netlist.read_empty_cells(text) == {"filler", "spacer"}


@needs_kit
def test_kit_empty_cells_are_the_fillers():
    empty = finish_netlist.read_empty_cells(KIT.read_text())
    assert empty == {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"}


def add_fillers(netlist):
    cells = netlist["modules"]["toy"]["cells"]
    for name, kind in [("FILLER_0_0", "sg13g2_fill_1"), ("FILLER_0_1", "sg13g2_fill_8"),
                       ("FILLER_1_0", "sg13g2_fill_1")]:
        cells[name] = {"type": kind, "port_directions": {}, "connections": {}}


@needs_kit
def test_fillers_left_out(small, kit_cells):
    add_fillers(small)
    empty = finish_netlist.read_empty_cells(KIT.read_text())
    text = finish_netlist.finish(small, kit_cells, "toy", SMALL_PORTS, SMALL_RENAMES, empty)
    expected = (CASES / "finish_small.spice").read_text().replace(
        "netlist\n",
        "netlist\n* left out, as their kit subcircuits hold no devices: "
        "2 sg13g2_fill_1, 1 sg13g2_fill_8\n",
        1,
    )
    assert text == expected


@needs_kit
def test_fillers_kept_without_empty_list(small, kit_cells):
    add_fillers(small)
    text = finish_small(small, kit_cells)
    assert text.count("vdd vss sg13g2_fill_1\n") == 2
    assert "left out" not in text


@needs_kit
def test_empty_cell_with_signal_pin_fails(small, kit_cells):
    add_fillers(small)
    small["modules"]["toy"]["cells"]["FILLER_0_0"]["connections"]["A"] = [10]
    with pytest.raises(finish_netlist.NetlistError):
        finish_netlist.finish(small, kit_cells, "toy", SMALL_PORTS, SMALL_RENAMES, {"sg13g2_fill_1"})


@needs_kit
def test_device_cell_in_empty_list_fails(small, kit_cells):
    with pytest.raises(finish_netlist.NetlistError):
        finish_netlist.finish(small, kit_cells, "toy", SMALL_PORTS, SMALL_RENAMES, {"sg13g2_inv_1"})


# net names from the routed netlist

@pytest.mark.parametrize("name, expected", [("_09_", "n_09"), ("00", "n_00"), ("sync[1]", "sync_1"), ("net7", "net7")])
def test_numeric_net_names_prefixed(name, expected):
    assert finish_netlist.spice_name(name) == expected


@needs_kit
def test_routed_net_names(small, kit_cells):
    netnames = small["modules"]["toy"]["netnames"]
    netnames["_10_"] = netnames.pop("$abc$51$new_n10")
    netnames["_10_"].pop("hide_name", None)
    text = finish_small(small, kit_cells)
    assert "x2 n_10 sel0 sel1 vdd vss sg13g2_nand2b_1" in text


# torgm_ctrl's own port list

TORGM_CTRL_HEADER = (
    ".subckt torgm_ctrl clk test_en cal_en code0 code1 code2 decision input_en0"
    " input_en1 input_en2 input_en3 input_en4 input_en5 input_en6 input_en7"
    " pair_en0 pair_en1 pair_en2 pair_en3 pair_en4 pair_en5 pair_en6 pair_en7"
    " loop_en0 loop_en1 loop_en2 loop_en3 loop_en4 loop_en5 loop_en6 loop_en7"
    " cal_enable stim_p stim_n strobe trim0 trim1 trim2 trim3 trim4 cal_done vdd vss"
)

CTRL_INPUTS = {"clk": 1, "test_en": 1, "cal_en": 1, "code": 3, "decision": 1}
CTRL_OUTPUTS = {"input_enable": 8, "pair_enable": 8, "loop_enable": 8, "cal_enable": 1,
                "stim_p": 1, "stim_n": 1, "strobe": 1, "trim": 5, "cal_done": 1}


def buffered_ctrl(inputs=CTRL_INPUTS, outputs=CTRL_OUTPUTS):
    """A torgm_ctrl netlist in Yosys's form whose every output bit is a buffer of clk."""
    ports, cells = {}, {}
    bit = 2
    for name, width in inputs.items():
        ports[name] = {"direction": "input", "bits": list(range(bit, bit + width))}
        bit += width
    for name, width in outputs.items():
        ports[name] = {"direction": "output", "bits": list(range(bit, bit + width))}
        for index in range(width):
            cells[f"buffer_{name}_{index}"] = {
                "type": "sg13g2_buf_1",
                "port_directions": {"A": "input", "X": "output"},
                "connections": {"A": [2], "X": [bit + index]},
            }
        bit += width
    return {"modules": {"torgm_ctrl": {"ports": ports, "cells": cells, "netnames": {}}}}


def test_torgm_ctrl_port_list():
    header = " ".join([".subckt torgm_ctrl"] + finish_netlist.TORGM_CTRL_PORTS + ["vdd", "vss"])
    assert header == TORGM_CTRL_HEADER


@needs_kit
def test_torgm_ctrl_subcircuit_header(kit_cells):
    text = finish_netlist.finish(buffered_ctrl(), kit_cells, "torgm_ctrl",
                                 finish_netlist.TORGM_CTRL_PORTS, finish_netlist.TORGM_CTRL_RENAMES)
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    header = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        header += line[1:]
    assert header == TORGM_CTRL_HEADER
    assert "x1 input_en0 clk vdd vss sg13g2_buf_1" in lines


@needs_kit
@pytest.mark.parametrize("missing", ["cal_en", "decision", "input_enable", "trim"])
def test_torgm_ctrl_without_a_port_fails(kit_cells, missing):
    inputs = {name: width for name, width in CTRL_INPUTS.items() if name != missing}
    outputs = {name: width for name, width in CTRL_OUTPUTS.items() if name != missing}
    with pytest.raises(finish_netlist.NetlistError):
        finish_netlist.finish(buffered_ctrl(inputs, outputs), kit_cells, "torgm_ctrl",
                              finish_netlist.TORGM_CTRL_PORTS, finish_netlist.TORGM_CTRL_RENAMES)
