import pytest

from benches.sampled_error import readings, weighted, worst_level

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
