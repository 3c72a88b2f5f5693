import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge", Path(__file__).resolve().parent.parent / "layout" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)

FINGER = "ad=0.76p pd=4.38u as=0.5p ps=2.5u w=4u l=0.13u pre_layout=0"


def test_parallel_fingers_become_one_device():
    lines = [".subckt core D G S B",
             f"X0 D G S B sg13_lv_nmos {FINGER}",
             f"X1 S G D B sg13_lv_nmos {FINGER}",
             "C0 D S 1e-15",
             ".ends core"]
    merged, count = merge.merge(lines)
    assert count == 1
    device = [line for line in merged if line.startswith("XM")][0].split()
    assert device[1:6] == ["D", "G", "S", "B", "sg13_lv_nmos"]
    params = dict(item.split("=") for item in device[6:])
    assert params["ng"] == "2"
    assert merge.value(params["w"]) == pytest.approx(8e-6)
    # the second finger is flipped, so its source area counts as drain area
    assert merge.value(params["ad"]) == pytest.approx(1.26e-12)
    assert merge.value(params["as"]) == pytest.approx(1.26e-12)
    assert "C0 D S 1e-15" in merged


def test_different_gates_stay_apart():
    lines = [f"X0 D G1 S B sg13_lv_pmos {FINGER}", f"X1 D G2 S B sg13_lv_pmos {FINGER}"]
    _, count = merge.merge(lines)
    assert count == 2


def test_unreadable_value_fails():
    with pytest.raises(ValueError):
        merge.value("4x")


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    with pytest.raises(SystemExit):
        merge.main(["merge.py", str(source), str(tmp_path / "out.spice")])


def test_parallel_mim_units_and_resistors_take_a_multiplier():
    lines = [".subckt pa_decap VDDPA VSS",
             "X0 VDDPA damp cap_cmim l=72u w=72u",
             "X1 VDDPA VSS cap_cmim l=72u w=72u",
             "X2 VDDPA damp cap_cmim l=72u w=72u",
             "X3 damp VSS VSS rsil l=7.3u w=4u",
             "X4 VSS damp VSS rsil l=7.3u w=4u",
             "Cw0 VDDPA VSS 3e-13",
             ".ends pa_decap"]
    merged, count = merge.merge_passives(lines)
    assert count == 3
    assert "XC0 VDDPA damp cap_cmim l=72u w=72u m=2" in merged
    # a lone unit keeps its line, and the resistor's ends may come either way round
    assert "X1 VDDPA VSS cap_cmim l=72u w=72u" in merged
    assert "XR2 damp VSS VSS rsil l=7.3u w=4u m=2" in merged
    assert "Cw0 VDDPA VSS 3e-13" in merged


def test_mim_plates_are_not_interchangeable():
    lines = ["X0 A B cap_cmim l=72u w=72u", "X1 B A cap_cmim l=72u w=72u"]
    _, count = merge.merge_passives(lines)
    assert count == 2


def test_different_sizes_stay_apart():
    lines = ["X0 A B cap_cmim l=72u w=72u", "X1 A B cap_cmim l=66u w=66u"]
    _, count = merge.merge_passives(lines)
    assert count == 2


def test_passive_with_multiplier_fails():
    with pytest.raises(ValueError):
        merge.merge_passives(["X0 A B cap_cmim l=72u w=72u m=2"])
