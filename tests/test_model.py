import json
import math

import numpy as np
import pytest

from placo.model import Amplifier, Branch, ModelError, ideal_chireix, load_parameters
from placo.modelbench import BenchError, parameter_table

VDD = 1.2
ZM = 40.0
BC = math.sin(math.pi / 3) * math.cos(math.pi / 3) / ZM
LOAD = 50.0
Z0 = math.sqrt(2 * LOAD * ZM)


def branch(ron=0.0, shift=0.0, loss=0.0, cd=0.0, phase_deg=0.0, delay=300e-12, rpark=0.0):
    """A branch whose delay grows by shift (s/A) with the current at its rising edge."""
    currents = (-8e-3, 0.0, 8e-3)
    return Branch(ron=ron, cd=cd, currents=currents, delays=tuple(delay + shift * i for i in currents),
                  losses=(loss, loss, loss), phase=math.radians(phase_deg), rpark=rpark)


def pair(**keywords):
    return Amplifier(VDD, (branch(**keywords), branch(**keywords)), ideal_chireix(ZM))


# Equations against hand results

def test_ideal_pair_follows_cos_squared():
    amplifier = pair()
    for theta in (10, 30, 60, 75, 85):
        assert amplifier.pout(theta) / amplifier.pout(0) == pytest.approx(math.cos(math.radians(theta)) ** 2, rel=1e-12)


def test_ideal_pair_power_and_efficiency_at_zero_degrees():
    state = pair().operate(0)
    fundamental = 2 * VDD / math.pi
    assert state.pout == pytest.approx(fundamental ** 2 / ZM, rel=1e-12)
    assert state.drain_efficiency == pytest.approx(1.0, rel=1e-12)


def test_null_of_known_resistance_and_compensation():
    ron = 0.25
    assert pair(ron=ron).null_db() == pytest.approx(-20 * math.log10(ron * BC), abs=0.1)


def test_null_follows_resistance_by_a_factor_of_two():
    assert pair(ron=0.5).null_db() == pytest.approx(pair(ron=0.25).null_db() - 20 * math.log10(2), abs=0.1)


def test_phase_imbalance_sign_moves_the_null_each_way():
    def angle(phase_deg):
        branches = (branch(ron=0.25, phase_deg=phase_deg), branch(ron=0.25))
        return Amplifier(VDD, branches, ideal_chireix(ZM)).null_angle()

    balanced = angle(0.0)
    assert angle(2.0) == pytest.approx(balanced - 1.0, abs=0.05)
    assert angle(-2.0) == pytest.approx(balanced + 1.0, abs=0.05)


def test_equal_delays_leave_the_backoff_alone():
    assert pair(ron=2.0, delay=500e-12).backoff_db(60) == pytest.approx(pair(ron=2.0, delay=100e-12).backoff_db(60), abs=1e-9)


def test_edge_shift_is_am_pm():
    # At 90 degrees the two branches carry opposite quadrature currents, so a delay that grows
    # with that current opens a phase error between them and fills the null.
    still, shifting = pair(ron=0.25), pair(ron=0.25, shift=1e-9)
    assert shifting.null_db() < still.null_db() - 10
    state = shifting.operate(90)
    assert state.edge_current[0] == pytest.approx(-state.edge_current[1], rel=1e-6)
    assert abs(state.edge_current[0]) > 1e-3


def test_resistance_at_the_branch_current():
    # ron + ron_slope |i| carrying a sine: its fundamental sees ron + 8 / (3 pi) ron_slope I
    growing = Amplifier(VDD, (branch(ron=2.0), branch(ron=2.0)), ideal_chireix(ZM))
    for item in growing.branches:
        item.ron_slope = 100.0
    state = growing.operate(0)
    peak = abs(state.current[0])
    fixed = pair(ron=2.0 + 8 / (3 * math.pi) * 100.0 * peak).operate(0)
    assert state.pout == pytest.approx(fixed.pout, rel=1e-6)
    assert state.pout < pair(ron=2.0).operate(0).pout


def test_switching_loss_adds_to_the_supply():
    loss = 1e-12
    plain, lossy = pair(ron=1.0).operate(0), pair(ron=1.0, loss=loss).operate(0)
    assert lossy.pout == pytest.approx(plain.pout, rel=1e-12)
    assert lossy.supply - plain.supply == pytest.approx(2 * loss * 800e6, rel=1e-9)


# Single-branch mode

def single(ron=0.0, rpark=0.0, loss=0.0, shift=0.0):
    amplifier = Amplifier(VDD, (branch(ron=ron, loss=loss, shift=shift), branch(rpark=rpark, loss=loss)), ideal_chireix(ZM))
    return amplifier.single()


def test_single_branch_drives_z0_squared_over_the_load():
    # line 2 shorted at its drain is an exact open at OUT, so branch 1 sees Z0^2 / RL alone
    fundamental = 2 * VDD / math.pi
    state = single()
    assert state.pout == pytest.approx(fundamental ** 2 / (2 * Z0 ** 2 / LOAD), rel=1e-12)
    assert state.pout == pytest.approx(pair().pout(0) / 4, rel=1e-12)
    assert abs(state.drain[1]) == 0.0
    assert state.drain_efficiency == pytest.approx(1.0, rel=1e-12)


def test_single_branch_behind_its_switch_resistance():
    # D1 = Vs / (1 + R1 Y11), Y11 = RL / Z0^2 + j Bc, and Pout = RL / Z0^2 |D1|^2 / 2
    ron = 3.0
    conductance = LOAD / Z0 ** 2
    drain = (2 * VDD / math.pi) / abs(1 + ron * (conductance + 1j * BC))
    assert single(ron=ron).pout == pytest.approx(conductance * drain ** 2 / 2, rel=1e-9)


@pytest.mark.parametrize("rpark", [0.5, 2.0, 8.0])
def test_parked_resistance_against_hand_result(rpark):
    # D2 = -Rpark I2 with I2 = G D1 + (G - j Bc) D2, so OUT = h D1 (1 - Rpark G / (1 + Rpark (G - j Bc)))
    conductance = LOAD / Z0 ** 2
    factor = abs(1 - rpark * conductance / (1 + rpark * (conductance - 1j * BC))) ** 2
    assert single(rpark=rpark).pout == pytest.approx(single().pout * factor, rel=1e-9)


def test_growing_parked_resistance_lowers_the_output():
    powers = [single(ron=2.0, rpark=rpark).pout for rpark in (0.0, 1.0, 3.0, 10.0, 100.0)]
    assert all(later < earlier for earlier, later in zip(powers, powers[1:]))


def test_single_branch_supply_is_output_plus_resistive_loss():
    ron, rpark = 2.5, 3.0
    state = single(ron=ron, rpark=rpark)
    dissipated = 0.5 * ron * abs(state.current[0]) ** 2 + 0.5 * rpark * abs(state.current[1]) ** 2
    assert state.supply - state.pout == pytest.approx(dissipated, rel=1e-9)
    assert state.drain_efficiency < 1.0


def test_parked_branch_has_no_switching_loss():
    loss = 1e-12
    plain, lossy = single(ron=1.0, rpark=2.0), single(ron=1.0, rpark=2.0, loss=loss)
    assert lossy.pout == pytest.approx(plain.pout, rel=1e-12)
    assert lossy.supply - plain.supply == pytest.approx(loss * 800e6, rel=1e-9)
    assert lossy.edge_current[1] == 0.0


def test_single_branch_power_does_not_depend_on_the_edge_shift():
    # one source alone: its delay turns the phase of every node together
    assert single(ron=2.0, rpark=2.0, shift=1e-9).pout == pytest.approx(single(ron=2.0, rpark=2.0).pout, rel=1e-9)


def test_single_branch_needs_a_parked_resistance():
    amplifier = pair()
    amplifier.branches[1].rpark = None
    with pytest.raises(ModelError, match="parked resistance"):
        amplifier.single()


# Parameter file

def good_parameters():
    record = {"ron_ohm": 3.0, "ron_slope_ohm_per_ma": 0.05, "cd_pf": 0.8, "current_ma": [-8.0, 0.0, 8.0], "delay_ps": [330.0, 335.0, 338.0],
              "switching_fj": [600.0, 1000.0, 1400.0], "rpark_ohm": 2.4}
    combiner = {"load_ohm": 50.0, "y11_ms": [12.5, 10.8], "y12_ms": [12.5, 0.0], "y21_ms": [12.5, 0.0],
                "y22_ms": [12.5, -10.8], "h1": [0.0, -0.79], "h2": [0.0, -0.79], "cdrain_pf": [0.4, 0.5]}
    return {"vdd": 1.2, "frequency": 800e6, "branches": [dict(record), dict(record)], "combiner": combiner}


def write(tmp_path, table):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    return path


def test_parameter_file_reads(tmp_path):
    amplifier = load_parameters(write(tmp_path, good_parameters()))
    assert amplifier.branches[0].ron == 3.0
    assert amplifier.branches[1].delay(8e-3) == pytest.approx(338e-12)
    assert amplifier.combiner.y[1, 1] == pytest.approx(12.5e-3 - 10.8e-3j)
    assert 0 < amplifier.pout(60) < amplifier.pout(0)
    assert amplifier.branches[1].rpark == 2.4
    assert 0 < amplifier.single().pout < amplifier.pout(0)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"vdd": 1.2, "branches": [')
    with pytest.raises(ModelError, match="not JSON"):
        load_parameters(path)


@pytest.mark.parametrize("damage", [
    lambda table: table.pop("vdd"),
    lambda table: table["branches"].pop(),
    lambda table: table["branches"][0].pop("ron_ohm"),
    lambda table: table["branches"][1].update(ron_ohm=float("nan")),
    lambda table: table["branches"][0].update(ron_ohm="3"),
    lambda table: table["branches"][0].update(cd_pf=-0.8),
    lambda table: table["branches"][1].pop("rpark_ohm"),
    lambda table: table["branches"][1].update(rpark_ohm=-1.0),
    lambda table: table["branches"][0].update(current_ma=[8.0, 0.0, -8.0]),
    lambda table: table["branches"][1].update(delay_ps=[330.0, 335.0]),
    lambda table: table["combiner"].pop("h2"),
    lambda table: table["combiner"].update(y12_ms=[12.5]),
    lambda table: table["combiner"].pop("cdrain_pf"),
])
def test_damaged_parameter_table_fails(tmp_path, damage):
    table = good_parameters()
    damage(table)
    with pytest.raises(ModelError):
        load_parameters(write(tmp_path, table))


# Parameters from the block decks' figures

def deck_figures():
    branch = {"vdd_v": 1.0, "amplitude_ma": 8.0}
    for index in (1, 2):
        branch.update({f"ron{index}_10ma_ohm": 4.0, f"ron{index}_25ma_ohm": 4.0, f"cd{index}_pf": 0.8, f"isw{index}_neg_ma": -7.7, f"isw{index}_pos_ma": 7.8,
                       f"rpark{index}_ohm": 2.0 + index})
        for label, delay, supply, load in (("neg", 708.0, -200.0, -650.0), ("zero", 722.0, 1060.0, 0.0), ("pos", 735.0, 2050.0, -300.0)):
            branch.update({f"delay{index}_{label}_ps": delay, f"esupply{index}_{label}_fj": supply, f"eload{index}_{label}_fj": load})
    combiner = {}
    for name in ("y11", "y12", "y21", "y22"):
        combiner.update({f"{name}_re_ms": 12.5, f"{name}_im_ms": 0.0})
    for name in ("h1", "h2"):
        combiner.update({f"{name}_re": 0.0, f"{name}_im": -0.75})
    combiner.update(cdrain1_pf=0.4, cdrain2_pf=0.5)
    return branch, combiner


def test_switching_loss_leaves_out_the_load_and_the_conduction():
    branch, combiner = deck_figures()
    table = parameter_table(branch, combiner)
    # conduction of 8 mA peak through 4 ohm for one 1.25 ns period: 0.5 * 4 * 64e-6 * 1.25e-9 = 160 fJ
    assert table["branches"][0]["switching_fj"] == pytest.approx([-200.0 + 650.0 - 160.0, 1060.0, 2050.0 + 300.0 - 160.0])
    assert table["branches"][1]["current_ma"] == [-7.7, 0.0, 7.8]
    assert [record["rpark_ohm"] for record in table["branches"]] == [3.0, 4.0]


def test_resistance_line_from_two_currents():
    branch, combiner = deck_figures()
    branch.update(ron1_10ma_ohm=4.2, ron1_25ma_ohm=5.1)
    record = parameter_table(branch, combiner)["branches"][0]
    assert record["ron_slope_ohm_per_ma"] == pytest.approx(0.06)
    assert record["ron_ohm"] == pytest.approx(3.6)
    # 8 mA peak through 3.6 + 0.06 |i| ohm: (0.5 * 3.6 * 64e-6 + 4 / (3 pi) * 60 * 512e-9) * 1.25e-9
    conduction = (0.5 * 3.6 * 64e-6 + 4 / (3 * math.pi) * 60 * 512e-9) * 1.25e-9 * 1e15
    assert record["switching_fj"][2] == pytest.approx(2050.0 + 300.0 - conduction)


def test_missing_deck_figure_fails():
    branch, combiner = deck_figures()
    del branch["eload2_pos_fj"]
    with pytest.raises(BenchError, match="eload2_pos_fj"):
        parameter_table(branch, combiner)


def test_missing_parked_resistance_fails():
    branch, combiner = deck_figures()
    del branch["rpark2_ohm"]
    with pytest.raises(BenchError, match="rpark2_ohm"):
        parameter_table(branch, combiner)
