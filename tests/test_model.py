import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from placo import measure, scs
from placo.model import Amplifier, Branch, ModelError, ideal_chireix, load_parameters
from placo.modelbench import ANGLES, BenchError, parameter_table, whole_figures

VDD = 1.2
ZM = 40.0
BC = math.sin(math.pi / 3) * math.cos(math.pi / 3) / ZM
LOAD = 50.0
Z0 = math.sqrt(2 * LOAD * ZM)
F0 = 800e6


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
    amplifier = Amplifier(VDD, (branch(rpark=rpark, loss=loss), branch(ron=ron, loss=loss, shift=shift)), ideal_chireix(ZM))
    return amplifier.single()


def test_single_branch_drives_z0_squared_over_the_load():
    # line 1 shorted at its drain is an exact open at OUT, so branch 2 sees Z0^2 / RL alone
    fundamental = 2 * VDD / math.pi
    state = single()
    assert state.pout == pytest.approx(fundamental ** 2 / (2 * Z0 ** 2 / LOAD), rel=1e-12)
    assert state.pout == pytest.approx(pair().pout(0) / 4, rel=1e-12)
    assert abs(state.drain[0]) == 0.0
    assert state.drain_efficiency == pytest.approx(1.0, rel=1e-12)


def test_single_branch_behind_its_switch_resistance():
    # D2 = Vs / (1 + R2 Y22), Y22 = RL / Z0^2 - j Bc, and Pout = RL / Z0^2 |D2|^2 / 2
    ron = 3.0
    conductance = LOAD / Z0 ** 2
    drain = (2 * VDD / math.pi) / abs(1 + ron * (conductance - 1j * BC))
    assert single(ron=ron).pout == pytest.approx(conductance * drain ** 2 / 2, rel=1e-9)


@pytest.mark.parametrize("rpark", [0.5, 2.0, 8.0])
def test_parked_resistance_against_hand_result(rpark):
    # D1 = -Rpark I1 with I1 = (G + j Bc) D1 + G D2, so OUT = h D2 (1 - Rpark G / (1 + Rpark (G + j Bc)))
    conductance = LOAD / Z0 ** 2
    factor = abs(1 - rpark * conductance / (1 + rpark * (conductance + 1j * BC))) ** 2
    assert single(rpark=rpark).pout == pytest.approx(single().pout * factor, rel=1e-9)


def test_growing_parked_resistance_lowers_the_output():
    powers = [single(ron=2.0, rpark=rpark).pout for rpark in (0.0, 1.0, 3.0, 10.0, 100.0)]
    assert all(later < earlier for earlier, later in zip(powers, powers[1:]))


def test_single_branch_supply_is_output_plus_resistive_loss():
    ron, rpark = 2.5, 3.0
    state = single(ron=ron, rpark=rpark)
    dissipated = 0.5 * rpark * abs(state.current[0]) ** 2 + 0.5 * ron * abs(state.current[1]) ** 2
    assert state.supply - state.pout == pytest.approx(dissipated, rel=1e-9)
    assert state.drain_efficiency < 1.0


def test_parked_branch_has_no_switching_loss():
    loss = 1e-12
    plain, lossy = single(ron=1.0, rpark=2.0), single(ron=1.0, rpark=2.0, loss=loss)
    assert lossy.pout == pytest.approx(plain.pout, rel=1e-12)
    assert lossy.supply - plain.supply == pytest.approx(loss * 800e6, rel=1e-9)
    assert lossy.edge_current[0] == 0.0


def test_single_branch_power_does_not_depend_on_the_edge_shift():
    # one source alone: its delay turns the phase of every node together
    assert single(ron=2.0, rpark=2.0, shift=1e-9).pout == pytest.approx(single(ron=2.0, rpark=2.0).pout, rel=1e-9)


def test_single_branch_needs_a_parked_resistance():
    amplifier = pair()
    amplifier.branches[0].rpark = None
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


# Whole-circuit waveforms

SEGMENTS = [[0.0, 0.0], [20e-9, 30.0], [32e-9, 60.0], [44e-9, 75.0]]
STOP = 57.5e-9
AMPLITUDES = [1.0, 0.9, 0.5, 0.25]
SUPPLY_MW = [30.0, 25.0, 12.0, 6.0]


def windows(periods=8):
    ends = [start for start, _ in SEGMENTS[1:]] + [STOP]
    return [[end - periods / F0, end] for end in ends]


def synthetic(tmp_path, pd_high=None, mode_rise=None, stimulus=None):
    """A run with a known output amplitude and supply power in each segment, with PD high over
    pd_high and MODE rising at mode_rise where they are given."""
    time = np.arange(0, round(STOP * F0 * 128) + 1) / (F0 * 128)
    segment = np.searchsorted([start for start, _ in SEGMENTS], time, side="right") - 1
    amplitude = np.array(AMPLITUDES)[segment]
    out = amplitude * np.cos(2 * math.pi * F0 * time + 0.4)
    vddpa = np.full_like(time, 1.2)
    ipa = -np.array(SUPPLY_MW)[segment] * 1e-3 / 1.2
    vdd = np.full_like(time, 1.2)
    idd = np.full_like(time, -0.01)
    pd = np.zeros_like(time) if pd_high is None else np.where((time >= pd_high[0]) & (time < pd_high[1]), 1.2, 0.0)
    mode = np.zeros_like(time) if mode_rise is None else np.where(time >= mode_rise, 1.2, 0.0)
    waveforms = tmp_path / "whole.txt"
    data = np.column_stack([part for column in (out, vddpa, ipa, vdd, idd, pd, mode) for part in (time, column)])
    np.savetxt(waveforms, data)
    description = tmp_path / "model.json"
    description.write_text(json.dumps(stimulus or {"frequency": F0, "stop": STOP, "segments": SEGMENTS, "windows": windows()}))
    return waveforms, description


def test_whole_figures_of_a_known_run(tmp_path):
    result = whole_figures(*synthetic(tmp_path))
    assert list(result) == [0, 30, 60, 75]
    for (label, (pout, ppa)), amplitude, supply in zip(result.items(), AMPLITUDES, SUPPLY_MW):
        assert pout == pytest.approx(amplitude ** 2 / (2 * LOAD), rel=1e-3), label
        assert ppa == pytest.approx(supply * 1e-3, rel=1e-3), label
    # 0.5 V peak into 50 ohm at 60 degrees
    assert measure.dbm(result[60][0]) == pytest.approx(3.979, abs=0.005)


def test_window_in_power_down_fails(tmp_path):
    with pytest.raises(BenchError, match="PD is high"):
        whole_figures(*synthetic(tmp_path, pd_high=(40e-9, 52e-9)))


def test_single_branch_mode_in_a_window_fails(tmp_path):
    with pytest.raises(BenchError, match="MODE is high"):
        whole_figures(*synthetic(tmp_path, mode_rise=52e-9))


def test_missing_angle_fails(tmp_path):
    stimulus = {"frequency": F0, "stop": STOP, "segments": SEGMENTS[:2] + SEGMENTS[3:], "windows": windows()[:2] + windows()[3:]}
    with pytest.raises(BenchError, match="angles"):
        whole_figures(*synthetic(tmp_path, stimulus=stimulus))


def test_garbled_or_missing_waveforms_fail(tmp_path):
    waveforms, description = synthetic(tmp_path)
    lines = waveforms.read_text().splitlines()
    waveforms.write_text("\n".join(lines[:100] + [lines[100].rsplit(" ", 2)[0]] + lines[101:]) + "\n")
    with pytest.raises(measure.MeasureError):
        whole_figures(waveforms, description)
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        whole_figures(tmp_path / "absent.txt", description)
    with pytest.raises(BenchError, match="no stimulus description"):
        whole_figures(waveforms, tmp_path / "absent.json")


# Timing of the whole-circuit deck against its stimulus

def test_whole_deck_timing_matches_the_stimulus():
    root = Path(__file__).resolve().parents[1]
    rule = re.search(r"-m placo\.scs \$@ --segments (\S+) --stop (\S+) --periods (\d+)",
                     (root / "Makefile").read_text().split("$(BUILD)/stimuli/model.sp:")[1])
    stimulus = scs.Stimulus(scs.parse_segments(rule.group(1)), scs.seconds(rule.group(2)))
    spans = stimulus.windows(int(rule.group(3)))
    assert np.allclose(np.array(spans) * 1e9, [[65, 75], [85, 95], [105, 115], [125, 135]])

    deck = (root / "benches" / "model" / "whole.sp").read_text()
    pd = re.search(r"^VPD \S+ 0 PWL\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
    # PD falls once, well before the first window, and the run ends with the last window
    assert len(pd) == 6 and scs.seconds(pd[-2]) < spans[0][0] - 40e-9
    assert re.search(r"^VMODE \S+ 0 0$", deck, re.MULTILINE)
    assert f"tran 2p {rule.group(2)} " in deck and spans[-1][1] == stimulus.stop
