"""The controller's normal-mode stand-in against the thermometer decode and the routed ports."""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "benches" / "torgm_ctrl_static.spice"

spec = importlib.util.spec_from_file_location("finish_netlist", ROOT / "scripts" / "finish_netlist.py")
finish_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(finish_netlist)

# kit cells by function, output first as in the kit's subcircuits
CELLS = {
    "sg13g2_tiehi": lambda: 1,
    "sg13g2_tielo": lambda: 0,
    "sg13g2_buf_1": lambda a: a,
    "sg13g2_or2_1": lambda a, b: a | b,
    "sg13g2_or3_1": lambda a, b, c: a | b | c,
    "sg13g2_and2_1": lambda a, b: a & b,
    "sg13g2_and3_1": lambda a, b, c: a & b & c,
    "sg13g2_a21o_1": lambda a1, a2, b1: (a1 & a2) | b1,
}
TRIM_RESET = 12


def read_stand_in(text):
    """(ports, [(cell, output, inputs)]) of the one subcircuit, continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    header = lines[0].split()
    assert header[:2] == [".subckt", "torgm_ctrl_static"]
    assert lines[-1].split() == [".ends", "torgm_ctrl_static"]
    instances = []
    for line in lines[1:-1]:
        fields = line.split()
        cell, pins = fields[-1], fields[1:-1]
        if cell not in CELLS or pins[-2:] != ["vdd", "vss"]:
            raise ValueError(f"unexpected card: {line}")
        instances.append((cell, pins[0], pins[1:-2]))
    return header[2:], instances


def evaluate(instances, inputs):
    """Every net's level, the cells evaluated until none changes."""
    nets = dict(inputs)
    for _ in range(len(instances) + 1):
        changed = False
        for cell, output, pins in instances:
            if all(pin in nets for pin in pins):
                level = CELLS[cell](*(nets[pin] for pin in pins))
                if nets.get(output) != level:
                    nets[output] = level
                    changed = True
        if not changed:
            return nets
    raise ValueError("the cells do not settle")


def test_ports_are_the_routed_controllers():
    ports, _ = read_stand_in(STAND_IN.read_text())
    assert ports == list(finish_netlist.TORGM_CTRL_PORTS) + ["vdd", "vss"]


def test_every_output_has_its_own_buffer():
    ports, instances = read_stand_in(STAND_IN.read_text())
    drivers = {output: cell for cell, output, _ in instances}
    outputs = ports[7:-2]
    assert [drivers.get(name) for name in outputs] == ["sg13g2_buf_1"] * len(outputs)
    assert len([output for _, output, _ in instances if output in outputs]) == len(outputs)


@pytest.mark.parametrize("code", range(8))
def test_normal_mode_outputs(code):
    _, instances = read_stand_in(STAND_IN.read_text())
    pins = {f"code{bit}": (code >> bit) & 1 for bit in range(3)}
    nets = evaluate(instances, pins)
    for word in ("input_en", "pair_en", "loop_en"):
        assert [nets[f"{word}{unit}"] for unit in range(8)] == [int(unit <= code) for unit in range(8)]
    for name in ("cal_enable", "stim_p", "stim_n", "strobe", "cal_done"):
        assert nets[name] == 0
    assert sum(nets[f"trim{bit}"] << bit for bit in range(5)) == TRIM_RESET


def test_a_wrong_decode_is_seen(tmp_path):
    text = STAND_IN.read_text().replace("xt6 unit6 code1 code2", "xt6 unit6 code0 code2")
    _, instances = read_stand_in(text)
    nets = evaluate(instances, {"code0": 0, "code1": 1, "code2": 1})
    assert [nets[f"pair_en{unit}"] for unit in range(8)] != [int(unit <= 6) for unit in range(8)]


def test_unknown_card_fails():
    text = STAND_IN.read_text().replace("sg13g2_and3_1", "sg13g2_and4_1")
    with pytest.raises(ValueError, match="unexpected card"):
        read_stand_in(text)
