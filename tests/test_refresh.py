import math
from pathlib import Path

import pytest

from luabias.cli import main
from luabias.errors import LuabiasError
from luabias.refresh import (CHANNELS, JOIN_LIMIT_V, MAX_CODE, Dac, charges, check_join, delivered, first_write,
                             join_step, most_far, ramp, refresh, scaling, study_targets)

DAC = Dac(vcm=0.4, step=75e-6, top=3.27)

# a coarse DAC whose levels fall on round voltages, for the hand calculations
COARSE = Dac(vcm=0.4, step=0.01, top=3.3)


def signed(cycles):
    return sum(cycle.code if cycle.up else -cycle.code for cycle in cycles)


# schedule

@pytest.mark.parametrize("start, end, codes", [(0, 40, [15, 15, 10]), (40, 0, [15, 15, 10]), (7, 7, []),
                                               (0, 15, [15]), (0, 16, [15, 1])])
def test_ramp_takes_the_largest_codes_first(start, end, codes):
    cycles = ramp(start, end)
    assert [cycle.code for cycle in cycles] == codes
    assert all(cycle.up == (end > start) for cycle in cycles)
    assert signed(cycles) == end - start and all(0 < cycle.code <= MAX_CODE for cycle in cycles)


@pytest.mark.parametrize("targets", [[1.6, 1.4, 1.5], [1.4, 1.5, 1.6], [1.5, 1.6, 1.4]])
def test_sorted_refresh_rises_once(targets):
    schedule = refresh(targets, COARSE, "sorted", start=1.3)
    order = sorted(range(3), key=lambda channel: targets[channel])
    assert schedule.joins == [(channel,) for channel in order]
    assert all(cycle.up for cycle in schedule.cycles)


def test_unsorted_refresh_visits_index_order_up_and_down():
    schedule = refresh([1.6, 1.4, 1.5], COARSE, "unsorted", start=1.3)
    assert schedule.joins == [(0,), (1,), (2,)]
    assert [cycle.up for cycle in schedule.cycles if cycle.code] == [True] * 2 + [False] * 2 + [True]


def test_every_join_sits_on_its_level_for_one_cycle():
    targets = study_targets(CHANNELS)
    for order in ("sorted", "unsorted"):
        schedule = refresh(targets, DAC, order, start=1.5)
        level = DAC.code(1.5)
        joined = []
        for cycle in schedule.cycles:
            if cycle.selects:
                assert cycle.code == 0 and len(cycle.selects) == 1
                assert all(DAC.code(targets[channel]) == level for channel in cycle.selects)
                joined += cycle.selects
            level += cycle.code if cycle.up else -cycle.code
        assert sorted(joined) == list(range(CHANNELS))


def test_channels_on_one_level_join_together_when_sorted():
    schedule = refresh([1.5, 1.45, 1.5], COARSE, "sorted", start=1.4)
    assert schedule.joins == [(1,), (0, 2)]
    assert refresh([1.5, 1.45, 1.5], COARSE, "unsorted", start=1.4).joins == [(0,), (1,), (2,)]


def test_first_write_joins_all_under_reset_and_releases_on_the_ramp():
    targets = [1.0, 0.6, 1.0, 0.8]
    schedule = first_write(targets, COARSE)
    assert schedule.cycles[0].rst and schedule.cycles[0].selects == (0, 1, 2, 3)
    assert not any(cycle.rst for cycle in schedule.cycles[1:])
    level, released = 0, {}
    for cycle in schedule.cycles[1:]:
        level += cycle.code
        for channel in range(4):
            if channel in cycle.selects:
                released[channel] = level
    assert released == {channel: COARSE.code(volts) for channel, volts in enumerate(targets)}
    assert signed(schedule.cycles) == COARSE.code(1.0)


# joining limit

def test_join_step_is_charge_sharing():
    # 14 pF from 0.5 V and 14 pF from 0.3 V onto 150 pF: 11.2 pC over 178 pF
    assert join_step([0.5, 0.3], 150.0) == pytest.approx(14 * 0.8 / 178)


@pytest.mark.parametrize("scale, passes", [(0.9999, True), (1.0001, False)])
def test_join_just_past_the_limit_fails(scale, passes):
    # one channel at the distance that moves a 150 pF bus by exactly the limit
    distance = JOIN_LIMIT_V * (150.0 + 14.0) / 14.0 * scale
    if passes:
        assert abs(check_join([distance], 150.0)) < JOIN_LIMIT_V
        check_join([-distance], 150.0)
    else:
        with pytest.raises(LuabiasError, match="joining limit is 0.25 V"):
            check_join([distance], 150.0)
        with pytest.raises(LuabiasError, match="joining limit is 0.25 V"):
            check_join([-distance], 150.0)


def test_eight_channels_at_the_joining_limit():
    # 8 x 14 pF x d / (150 pF + 112 pF) = 0.25 V at d = 0.5848 V
    edge = JOIN_LIMIT_V * (150.0 + 8 * 14.0) / (8 * 14.0)
    assert most_far(edge * 0.999, 150.0) == 8
    assert most_far(edge * 1.001, 150.0) == 7
    assert most_far(2.5, 150.0) == 1


def test_refresh_refuses_a_join_past_the_limit():
    targets = [1.5, 1.6]
    held = [1.5 - 1e-4, 1.6 - 1e-4]
    assert refresh(targets, COARSE, "sorted", start=1.5, held=held, bus_pf=150.0).joins == [(0,), (1,)]
    with pytest.raises(LuabiasError, match="joining limit"):
        refresh(targets, COARSE, "sorted", start=1.5, held=[1.5, 4.6], bus_pf=150.0)


# equations (2) and (3)

def test_two_channels_against_a_hand_calculation():
    # C_P = 2 x 15 fF, the bus starts at 1.40 V, each channel has drooped by 100 uV on 14 pF (1.4 fC)
    targets, held = [1.55, 1.45], [1.55 - 1e-4, 1.45 - 1e-4]
    unsorted = charges(targets, held, COARSE, "unsorted", 0.03, start=1.40)
    ordered = charges(targets, held, COARSE, "sorted", 0.03, start=1.40)
    assert [part.channel for part in unsorted] == [0, 1] and [part.channel for part in ordered] == [1, 0]
    # unsorted: up 0.15 V and down 0.10 V on 30 fF, 7.5 fC, and 2.8 fC into the hold capacitors
    assert sum(delivered(unsorted)) == pytest.approx(10.3e-15, rel=1e-6)
    assert delivered(unsorted) == (pytest.approx(7.3e-15, rel=1e-6), pytest.approx(3.0e-15, rel=1e-6))
    # sorted: up 0.05 V and 0.10 V, 4.5 fC, and the same 2.8 fC
    assert sum(delivered(ordered)) == pytest.approx(7.3e-15, rel=1e-6)
    assert unsorted[0].minimum == pytest.approx(1.4e-15, rel=1e-6)


def test_scaling_at_two_channels_by_hand():
    low, high = sorted(COARSE.volts(COARSE.code(volts)) for volts in study_targets(2))
    middle = COARSE.volts(COARSE.code(1.5))
    first, second = (COARSE.volts(COARSE.code(volts)) for volts in study_targets(2))
    bus = 2 * 15e-15
    minimum = 2 * 1e-4 * 14e-12
    row = scaling([2], COARSE, unit_ff=15.0, dac_pf=0.0, droop_v=1e-4)[0]
    assert row["bus_pf"] == pytest.approx(0.03)
    assert row["sorted"] == pytest.approx(minimum + bus * (abs(low - middle) + (high - low)), rel=1e-6)
    assert row["unsorted"] == pytest.approx(minimum + bus * (abs(first - middle) + abs(second - first)), rel=1e-6)


def test_unsorted_charge_grows_as_k_squared_and_sorted_as_k():
    rows = {row["channels"]: row for row in scaling([100, 1000, 10000], DAC, unit_ff=15.0, dac_pf=0.0,
                                                    droop_v=1e-4)}
    for low, high in ((100, 1000), (1000, 10000)):
        unsorted = math.log10(rows[high]["unsorted"] / rows[low]["unsorted"])
        ordered = math.log10(rows[high]["sorted"] / rows[low]["sorted"])
        assert 1.9 < unsorted < 2.1 and 0.95 < ordered < 1.15, (low, high, unsorted, ordered)
    # the reference paper: about 1000 times less charge sorted at K = 10,000
    assert rows[10000]["unsorted"] / rows[10000]["sorted"] > 500


# inputs

@pytest.mark.parametrize(
    "targets, message",
    [([1.5, 3.4], "outside the DAC"), ([0.39], "outside the DAC"), ([1.5, "abc"], "must be a number"),
     ([float("nan")], "must be a number"), ([], "at least one target"), ([1.5] * 9, "8 channels, not 9"),
     ("1.5", "at least one target")],
)
def test_bad_targets_fail(targets, message):
    with pytest.raises(LuabiasError, match=message):
        refresh(targets, DAC, "sorted")


def test_bad_order_and_charge_inputs_fail():
    with pytest.raises(LuabiasError, match="sorted or unsorted, not 'random'"):
        refresh([1.5], DAC, "random")
    with pytest.raises(LuabiasError, match="2 targets need as many held levels"):
        charges([1.5, 1.6], [1.5], DAC, "sorted", 150.0)
    with pytest.raises(LuabiasError, match="bus capacitance must be above 0 pF"):
        charges([1.5], [1.5], DAC, "sorted", 0)
    with pytest.raises(LuabiasError, match="held level must be a number"):
        charges([1.5], [None], DAC, "sorted", 150.0)
    with pytest.raises(LuabiasError, match="step must be above 0 V"):
        Dac(0.4, 0.0, 3.27)
    with pytest.raises(LuabiasError, match="top 0.3 V must lie above VCM"):
        Dac(0.4, 75e-6, 0.3)


# command

CASE = Path(__file__).resolve().parent / "cases" / "refresh"


def test_command_prints_both_orders_and_the_scaling(capsys):
    assert main(["refresh", "--targets", "1.55,1.45", "--start", "1.4", "--bus-pf", "0.03",
                 "--build", str(CASE)]) == 0
    printed = capsys.readouterr().out
    sorted_line = next(line for line in printed.splitlines() if line.startswith("sorted"))
    unsorted_line = next(line for line in printed.splitlines() if line.startswith("unsorted"))
    # the hand calculation above: 7.3 fC sorted, 10.3 fC unsorted
    assert sorted_line.split()[-1] == "0.007" and unsorted_line.split()[-1] == "0.010"
    assert "steps of 75.00 uV" in printed and "unsorted / sorted" in printed


@pytest.mark.parametrize("extra, message", [
    (["--targets", "1.5,abc"], "--targets must be volts separated by commas"),
    (["--targets", "1.5,3.0"], "target 3 V lies outside the DAC's 0.4 to 2.9 V"),
    (["--bus-pf", "many"], "--bus-pf must be a number"),
    (["--droop-uv", "nan"], "--droop-uv must be a number"),
])
def test_command_refuses_bad_input(capsys, extra, message):
    assert main(["refresh", *extra, "--build", str(CASE)]) == 1
    assert message in capsys.readouterr().err


def test_command_without_sizes_fails(tmp_path, capsys):
    assert main(["refresh", "--build", str(tmp_path)]) == 1
    assert "run luabias size first" in capsys.readouterr().err
