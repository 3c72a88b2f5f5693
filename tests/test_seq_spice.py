import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("seq_spice", Path(__file__).resolve().parent.parent / "scripts" / "seq_spice.py")
seq_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq_spice)

PINS = seq_spice.cell_pins(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n.ends\n"
                           ".SUBCKT sg13g2_nand2_1 Y A B VDD VSS\n.ends\n")


def module(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    return {"ports": ports, "cells": cells,
            "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "$abc$5": {"bits": [4], "hide_name": 1},
                         "\\state[0]": {"bits": [4]}}}


def inverter(name, a, y):
    return {name: {"type": "sg13g2_inv_1", "connections": {"A": [a], "Y": [y]},
                   "port_directions": {"A": "input", "Y": "output"}}}


def test_pins_are_read_in_subcircuit_order():
    assert PINS["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert PINS["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_instances_follow_the_cell_pin_order_with_named_nets():
    cells = {**inverter("$1", 2, 4), **inverter("$2", 4, 3)}
    text = seq_spice.to_spice(module(cells), "top", PINS)
    assert ".subckt top a y VDD VSS" in text
    assert "X_1 state_0_ a VDD VSS sg13g2_inv_1" in text
    assert "X_2 y state_0_ VDD VSS sg13g2_inv_1" in text
    # one load on each of a and state[0]
    assert "CW_state_0_ state_0_ VSS 1.5f" in text
    assert "CW_y y VSS 1f" in text


def test_bus_port_is_refused():
    ports = {"a": {"direction": "input", "bits": [2, 5]}}
    with pytest.raises(seq_spice.NetlistError, match="bus"):
        seq_spice.to_spice(module({}, ports), "top", PINS)


def test_unknown_cell_is_refused():
    cells = {"$1": {"type": "sg13g2_nokit_1", "connections": {}}}
    with pytest.raises(seq_spice.NetlistError, match="no subcircuit"):
        seq_spice.to_spice(module(cells), "top", PINS)


def test_open_pin_is_refused():
    cells = {"$1": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}
    with pytest.raises(seq_spice.NetlistError, match="open"):
        seq_spice.to_spice(module(cells), "top", PINS)


def test_constant_input_is_refused():
    cells = {"$1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [3]}}}
    with pytest.raises(seq_spice.NetlistError, match="constant"):
        seq_spice.to_spice(module(cells), "top", PINS)
