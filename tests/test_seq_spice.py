import importlib.util
import re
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


def flop(name, d, q, q_pin="Q"):
    return {name: {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [9], "D": [d], "RESET_B": [8], q_pin: [q]},
                   "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", q_pin: "output"}}}


def nand(name, a, b, y):
    return {name: {"type": "sg13g2_nand2_1", "connections": {"A": [a], "B": [b], "Y": [y]},
                   "port_directions": {"A": "input", "B": "input", "Y": "output"}}}


def test_ports_must_follow_the_interface_order():
    seq_spice.check_ports(module({}), ["a", "y"])
    with pytest.raises(seq_spice.NetlistError, match="expected y a"):
        seq_spice.check_ports(module({}), ["y", "a"])
    with pytest.raises(seq_spice.NetlistError, match="expected a y b"):
        seq_spice.check_ports(module({}), ["a", "y", "b"])


def test_output_from_a_flop_passes_through_inverters():
    seq_spice.check_registered_outputs(module(flop("$1", 2, 3)), [])
    cells = {**flop("$1", 2, 4, "Q_N"), **inverter("$2", 4, 5), **inverter("$3", 5, 3)}
    seq_spice.check_registered_outputs(module(cells), [])


def test_output_from_a_gate_is_refused_unless_named():
    cells = {**flop("$1", 2, 4), **nand("$2", 4, 2, 3)}
    with pytest.raises(seq_spice.NetlistError, match="y comes from sg13g2_nand2_1"):
        seq_spice.check_registered_outputs(module(cells), [])
    seq_spice.check_registered_outputs(module(cells), ["y"])


def test_output_behind_an_inverter_of_a_gate_is_refused():
    cells = {**nand("$1", 2, 2, 4), **inverter("$2", 4, 3)}
    with pytest.raises(seq_spice.NetlistError, match="nand2"):
        seq_spice.check_registered_outputs(module(cells), [])


def test_output_straight_from_an_input_is_refused():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    with pytest.raises(seq_spice.NetlistError, match="not driven by a cell"):
        seq_spice.check_registered_outputs(module({}, ports), [])


def test_cosimulation_wrapper_has_the_gate_netlist_pins():
    root = Path(__file__).resolve().parent.parent
    pins = seq_spice.WAKE_SEQ_PINS.split()

    deck = (root / "circuits" / "wake_seq_cosim.sp").read_text()
    subckt = re.search(r"^\.subckt\s+wake_seq\s+(.*)$", deck, re.MULTILINE | re.IGNORECASE)
    assert subckt and subckt.group(1).split() == pins + ["VDD", "VSS"]
    # the bridges, continuation lines joined
    joined = re.sub(r"\n\+", " ", deck)
    vectors = {name: [group.split() for group in re.findall(r"\[([^]]*)\]", line)]
               for name, line in re.findall(r"^(Ain|Aseq|Aout)\s+(.*)$", joined, re.MULTILINE)}
    assert vectors["Ain"][0] + vectors["Aout"][1] == pins
    assert vectors["Aseq"] == [vectors["Ain"][1], vectors["Aout"][0]]

    # the wrapper's vector bits, inputs first, in index order
    wrapper = (root / "rtl" / "wake_seq_cosim.sv").read_text()
    bits = re.findall(r"\.(\w+)\s*\(\s*(inputs|outputs)\[(\d+)\]\s*\)", wrapper)
    order = sorted(bits, key=lambda bit: (bit[1] != "inputs", int(bit[2])))
    assert [name for name, _, _ in order] == pins
    for vector in ("inputs", "outputs"):
        indices = sorted(int(index) for _, kind, index in bits if kind == vector)
        assert indices == list(range(len(indices)))
