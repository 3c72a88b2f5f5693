import math
import re
from pathlib import Path

import numpy as np
import pytest

from placo import combiner_design as design

ROOT = Path(__file__).resolve().parents[1]
COMBINER = ROOT / "circuits" / "combiner.sp"
REFERENCE = ROOT / "benches" / "model" / "combiner_design.sp"
BENCH = ROOT / "benches" / "combiner_ac.sp"


def series(ohms):
    return np.array([[1, ohms], [0, 1]], dtype=complex)


def shunt(siemens):
    return np.array([[1, 0], [siemens, 1]], dtype=complex)


def inductor(henries):
    return 1j * design.W0 * henries


def capacitor(farads):
    return 1j * design.W0 * farads


# Values of the first cut's hand-solved combiner (Zm = 40 ohm, Cd = 0.60 pF)

def test_first_cut_values_come_back():
    values = design.values(40, 0.60)
    expected = {"la_nh": 11.20, "ct_um": 42.24, "lb_nh": 14.72, "lq_nh": 14.12, "ls_nh": 11.72, "cs_um": 24.9}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=0.006), name
    assert values["z0_ohm"] == pytest.approx(63.2, abs=0.05)
    assert values["bc_ms"] == pytest.approx(10.83, abs=0.005)


@pytest.mark.parametrize("cd_pf, lq_nh, ls_nh, cs_pf", [
    (0.55, 14.28, 11.46, 0.966),
    (0.60, 14.12, 11.72, 0.934),
    (0.65, 13.95, 11.99, 0.902),
    (1.5, 11.73, 18.96, 0.343),
])
def test_drain_tuning_table(cd_pf, lq_nh, ls_nh, cs_pf):
    values = design.values(40, cd_pf)
    assert values["lq_nh"] == pytest.approx(lq_nh, abs=0.006)
    assert values["ls_nh"] == pytest.approx(ls_nh, abs=0.006)
    assert values["cs_pf"] == pytest.approx(cs_pf, abs=0.0006)


def test_cmim_sides_of_the_first_cut():
    assert design.cmim_farads(42.24) == pytest.approx(2.68e-12, abs=0.005e-12)
    assert design.cmim_farads(24.9) == pytest.approx(0.93e-12, abs=0.005e-12)
    assert design.block_farads() == pytest.approx(16.45e-12, abs=0.005e-12)
    assert design.cmim_side_um(design.cmim_farads(33.3)) == pytest.approx(33.3)


# Solutions

@pytest.mark.parametrize("zm", [40, 45, 50])
def test_branch_is_a_quarter_wave(zm):
    values = design.values(zm, 0.80)
    k = design.SPIRAL_END_F_PER_H
    la, lb = values["la_nh"] * 1e-9, values["lb_nh"] * 1e-9
    chain = (series(inductor(la))
             @ shunt(capacitor(values["cm_pf"] * 1e-12))
             @ series(inductor(lb))
             @ shunt(capacitor(k * lb))
             @ series(1 / capacitor(design.block_farads())))
    z0 = values["z0_ohm"]
    assert np.allclose(chain, [[0, 1j * z0], [1j / z0, 0]], atol=1e-9)


@pytest.mark.parametrize("zm, cd_pf", [(40, 0.60), (50, 0.80)])
def test_drain_networks_give_the_compensation(zm, cd_pf):
    values = design.values(zm, cd_pf)
    bc = values["bc_ms"] * 1e-3
    drain = capacitor(values["cn_pf"] * 1e-12)
    lagging = 1 / (design.spiral_to_ground_ohms(values["lq_nh"] * 1e-9) * 1j + 1 / capacitor(design.block_farads()))
    leading = 1 / (design.spiral_to_ground_ohms(values["ls_nh"] * 1e-9) * 1j + 1 / capacitor(values["cs_pf"] * 1e-12))
    assert (drain + lagging).imag == pytest.approx(-bc, rel=1e-9)
    assert (drain + leading).imag == pytest.approx(bc, rel=1e-9)

    w1 = design.SHORTFALL_RESONANCE * design.W0
    series_reactance = design.spiral_to_ground_ohms(values["ls_nh"] * 1e-9, w1) - 1 / (w1 * values["cs_pf"] * 1e-12)
    assert series_reactance == pytest.approx(0, abs=1e-6)


# Limits

def test_too_large_cmim_is_refused():
    with pytest.raises(design.CmimError, match="5625 um\\^2"):
        design.cmim_side_um(9e-12)
    with pytest.raises(design.CmimError):
        design.values(4, 0.60)


def test_drain_above_the_compensation_is_refused():
    with pytest.raises(ValueError, match="leading branch"):
        design.values(40, 2.0)


# Netlist

def test_netlist_keeps_the_instances_of_the_first_cut():
    written = design.netlist(40, 0.60)
    assert "XLA1 D1 M1 VSS lq15 l=11.20n" in written
    assert "XCS1 D1 P1 cap_cmim w=24.90u l=24.90u" in written


def test_combiner_sp_is_the_generated_netlist():
    # circuits/combiner.sp is written by the module for Zm = 50 ohm and the wider pair's 0.6825 pF
    assert COMBINER.read_text() == design.netlist(50, 0.6825)


# The combiner bench's ideal reference

def written_with(path):
    """The arguments on the 'Written by' line of a generated file."""
    match = re.search(r"^\* Written by python3 -m placo\.combiner_design --zm (\S+) --cd (\S+) --(netlist|reference)$",
                      path.read_text(), re.MULTILINE)
    assert match, f"{path.name} names no generating command"
    return float(match.group(1)), float(match.group(2))


def parameters(text):
    found = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def test_reference_is_the_generated_file():
    assert REFERENCE.read_text().splitlines()[0].startswith("* Written by python3 -m placo.combiner_design")
    assert REFERENCE.read_text() == design.reference(*written_with(REFERENCE))


def test_reference_agrees_with_the_netlist():
    zm, cd = written_with(COMBINER)
    assert written_with(REFERENCE) == (zm, cd)
    values = design.values(zm, cd)
    given = parameters(REFERENCE.read_text())
    assert given["zm_design"] == zm
    assert given["z0_design"] == pytest.approx(values["z0_ohm"], rel=1e-9)
    assert given["bc_design"] == pytest.approx(values["bc_ms"] * 1e-3, rel=1e-9)
    assert given["cd_design"] == pytest.approx(cd * 1e-12, rel=1e-9)

    # and with the rounded values in the netlist's own header
    header = re.search(r"Zm = (\S+) ohm, Z0 = (\S+) ohm, Bc = (\S+) mS", COMBINER.read_text())
    assert float(header.group(1)) == given["zm_design"]
    assert float(header.group(2)) == pytest.approx(given["z0_design"], abs=0.05)
    assert float(header.group(3)) == pytest.approx(given["bc_design"] * 1e3, abs=0.005)


def test_z0_and_bc_follow_zm():
    given = parameters(REFERENCE.read_text())
    assert given["z0_design"] ** 2 == pytest.approx(2 * design.LOAD_OHMS * given["zm_design"], rel=1e-9)
    assert given["bc_design"] == pytest.approx(math.sin(math.pi / 3) * math.cos(math.pi / 3) / given["zm_design"], rel=1e-9)


def test_bench_takes_its_reference_from_the_design():
    text = BENCH.read_text()
    assert ".include model/combiner_design.sp" in text.splitlines()
    assert (BENCH.parent / "model" / "combiner_design.sp").resolve() == REFERENCE
    assert "let zm = zm_design" in text and "let bc = bc_design" in text
    assert ".param cd = {cd_design}" in text
    # no number of its own for Zm, Z0, Bc or Cd
    assert not re.search(r"^(let (zm|z0|bc)|\.param cd) = [-+0-9.]", text, re.MULTILINE)


def test_reference_command_prints_the_file(capsys):
    design.main(["--zm", "45", "--cd", "0.7", "--reference"])
    printed = capsys.readouterr().out
    assert printed == design.reference(45, 0.7)
    assert parameters(printed)["z0_design"] == pytest.approx(67.08, abs=0.005)
