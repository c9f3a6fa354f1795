import pytest

from benches.sampled_error import HIGH, LOW, PERIOD, WINDOW, readings, sequence, trial_steps, weighted, windows, worst_level

NODES = ["top", "xpre.cref", "vin", "vin_ext", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]


def echo_log(edges, skip=None):
    lines = []
    for index in range(edges):
        lines.append(f"edge {index}")
        for node in NODES:
            for instant in ("at_edge", "plates_low", "plates_code"):
                if (index, node, instant) != skip:
                    lines.append(f"{instant} {node} {0.5 + index:.6f}")
    lines.append("settling top_cref 1.5e-06")
    return "\n".join(lines)


def plates(b7=0.9, others=0.9):
    values = {f"b{bit}": others for bit in range(7)}
    values["b7"] = b7
    return values


def test_weighted_plates_of_equal_voltage_give_that_voltage():
    assert weighted(plates()) == pytest.approx(0.9)


def test_weighted_b7_carries_128_of_255_units():
    assert weighted(plates(b7=1.0)) - 0.9 == pytest.approx(0.1 * 128 / 255)


def test_weighted_b0_carries_one_unit():
    values = plates()
    values["b0"] = 1.9
    assert weighted(values) - 0.9 == pytest.approx(1 / 255)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_level_takes_the_largest_time_constant_in_either_order(order):
    rows = [(0.4, [300.0] * 8), (0.9, [1000.0] + [300.0] * 7), (1.4, [300.0] * 7 + [20000.0])][::order]
    level, tau_ns = worst_level(rows)
    assert level == 0.9
    assert tau_ns == pytest.approx(1000 * 128 * 20e-15 * 1e9)


def test_worst_level_weighs_small_bits_by_their_units():
    rows = [(0.4, [100.0] * 7 + [20000.0]), (0.9, [300.0] + [100.0] * 7)]
    assert worst_level(rows)[0] == 0.9


def test_readings_parse_every_node():
    samples, early = readings(echo_log(2), 2)
    assert samples[1]["plates_code"]["b0"] == pytest.approx(1.5)
    assert early == pytest.approx(1.5e-6)


def test_readings_fail_on_a_missing_node():
    with pytest.raises(SystemExit):
        readings(echo_log(2, skip=(1, "b3", "at_edge")), 2)


def test_readings_fail_on_a_missing_edge():
    with pytest.raises(SystemExit):
        readings(echo_log(1), 2)


def test_readings_fail_without_the_settling_line():
    with pytest.raises(SystemExit):
        readings(echo_log(2).replace("settling top_cref 1.5e-06", ""), 2)


def window_log(edges, skip=None):
    lines = []
    for index in range(edges):
        lines.append(f"edge {index}")
        for name in WINDOW:
            if (index, name) != skip:
                lines.append(f"window {name} {0.1 * (index + 1):.6f}")
    return "\n".join(lines)


def test_windows_parse_each_edge():
    holds = windows(window_log(3), 3)
    assert holds[2]["sub_drift"] == pytest.approx(0.3)
    assert holds[0]["top_min"] == pytest.approx(0.1)


def test_windows_fail_on_a_missing_figure():
    with pytest.raises(SystemExit):
        windows(window_log(3, skip=(1, "top_cref_drift")), 3)


def test_windows_fail_on_a_missing_edge():
    with pytest.raises(SystemExit):
        windows(window_log(2), 3)


def bit_steps(steps, bit):
    return [(time, value) for time, one, value in steps if one == bit]


def test_trials_load_the_msb_with_the_sampling_edge():
    steps = trial_steps(0b10_0000_0000, 1e-6)
    assert bit_steps(steps, 9) == [(1e-6, 1), (pytest.approx(1e-6 + 2 * PERIOD), 1), (pytest.approx(1e-6 + 11 * PERIOD), 0)]


def test_trials_try_each_bit_one_cycle_after_the_one_before_and_keep_its_decision():
    steps = trial_steps(0b01_0000_0100, 0.0)
    assert bit_steps(steps, 8) == [(pytest.approx(2 * PERIOD), 1), (pytest.approx(3 * PERIOD), 1),
                                   (pytest.approx(11 * PERIOD), 0)]
    assert bit_steps(steps, 3) == [(pytest.approx(7 * PERIOD), 1), (pytest.approx(8 * PERIOD), 0),
                                   (pytest.approx(11 * PERIOD), 0)]
    assert bit_steps(steps, 2)[1] == (pytest.approx(9 * PERIOD), 1)


def test_held_trials_put_the_whole_code_on_at_the_sampling_edge():
    steps = trial_steps(0b00_0000_0100, 0.0, held=True)
    assert bit_steps(steps, 2) == [(0.0, 1), (pytest.approx(11 * PERIOD), 0)]
    assert bit_steps(steps, 9) == [(0.0, 0), (pytest.approx(11 * PERIOD), 0)]


def test_sequence_holds_both_full_scale_steps_and_a_step_into_each_end_from_mid_scale():
    plan = sequence(0.4, 1 / 1020, 0.85)
    levels = [level for level, _ in plan]
    middle = 0.4 + 512.5 / 1020
    steps = set(zip(levels, levels[1:]))
    for step in [(LOW, HIGH), (HIGH, LOW), (middle, LOW), (middle, HIGH), (LOW, middle), (HIGH, middle)]:
        assert step in steps
    assert [level for level, kind in plan if kind == "held"] == [LOW, HIGH]
    assert levels[-1] == 0.85 and levels[-2] == 0.85 and levels[-3] == HIGH
    early = [index for index, (_, kind) in enumerate(plan) if kind == "early"]
    assert sorted((levels[index - 1], levels[index]) for index in early) == [(LOW, HIGH), (HIGH, LOW)]
