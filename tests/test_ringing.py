import math

import numpy as np
import pytest

from measure.ringing import read_wrdata, ringing

EDGE = 10e-9
STOP = EDGE + 60e-9
TAIL = 10e-9


def damped(time, amplitude, frequency, tau, level=0.9):
    """A decaying cosine that starts at the edge, on a flat level before it."""
    after = np.clip(time - EDGE, 0, None)
    ring = amplitude * np.exp(-after / tau) * np.cos(2 * math.pi * frequency * after)
    return level + np.where(time >= EDGE, ring, 0)


def uneven_grid():
    # fine steps after the edge and coarse ones later, as a simulator takes them
    return np.unique(np.concatenate((np.arange(0, EDGE, 2e-9), np.arange(EDGE, EDGE + 20e-9, 11e-12),
                                     np.arange(EDGE + 20e-9, STOP + 5e-9, 0.7e-9))))


# DAMPED RING

def test_damped_ring_gives_its_peak_frequency_and_decay():
    time = uneven_grid()
    found = ringing(time, damped(time, 7e-3, 3.3e9, 2e-9), EDGE, STOP, TAIL, 1e-3)
    assert found.peak == pytest.approx(7e-3, rel=1e-3)
    assert found.settled == pytest.approx(0.9, abs=1e-9)
    assert found.frequency == pytest.approx(3.3e9, rel=0.02)
    # a tenth of the peak after tau * ln(10), to within half a period of the last crest
    assert found.decay == pytest.approx(2e-9 * math.log(10), abs=0.16e-9)
    assert found.settle == pytest.approx(2e-9 * math.log(7), abs=0.16e-9)


def test_slower_decay_and_lower_frequency_are_told_apart():
    time = uneven_grid()
    fast = ringing(time, damped(time, 7e-3, 3.3e9, 2e-9), EDGE, STOP, TAIL, 1e-3)
    slow = ringing(time, damped(time, 7e-3, 1.65e9, 4e-9), EDGE, STOP, TAIL, 1e-3)
    assert slow.decay / fast.decay == pytest.approx(2, rel=0.1)
    assert fast.frequency / slow.frequency == pytest.approx(2, rel=0.03)


def test_noise_around_the_settled_level_adds_no_crossing():
    time = uneven_grid()
    clean = damped(time, 7e-3, 3.3e9, 2e-9)
    noisy = clean + 0.2e-3 * (-1) ** np.arange(len(time))
    found = ringing(time, noisy, EDGE, STOP, TAIL, 1e-3)
    reference = ringing(time, clean, EDGE, STOP, TAIL, 1e-3)
    # the noise only moves the decay time by a cycle or two
    assert abs(found.crossings - reference.crossings) <= 6
    assert found.frequency == pytest.approx(3.3e9, rel=0.02)


def test_negative_first_swing_counts_as_its_size():
    time = uneven_grid()
    found = ringing(time, damped(time, -4e-3, 3.3e9, 2e-9), EDGE, STOP, TAIL, 1e-3)
    assert found.peak == pytest.approx(4e-3, rel=1e-3)


def test_step_to_a_new_level_is_measured_from_that_level():
    time = uneven_grid()
    # starts at 0.9 V and rings down onto 0.895 V
    value = damped(time, 5e-3, 3.3e9, 2e-9, level=0.895) + np.where(time < EDGE, 5e-3, 0)
    found = ringing(time, value, EDGE, STOP, TAIL, 1e-3)
    assert found.settled == pytest.approx(0.895, abs=1e-9)
    assert found.peak == pytest.approx(5e-3, rel=1e-3)


def test_overdamped_recovery_has_no_frequency():
    time = uneven_grid()
    after = np.clip(time - EDGE, 0, None)
    value = 1.4 - np.where(time >= EDGE, 3e-3 * np.exp(-after / 3e-9), 0)
    found = ringing(time, value, EDGE, STOP, TAIL, 1e-3)
    assert found.frequency is None
    assert found.crossings == 0
    assert found.decay == pytest.approx(3e-9 * math.log(10), rel=0.02)
    assert found.settle == pytest.approx(3e-9 * math.log(3), rel=0.02)


def test_ring_below_the_threshold_settles_at_once():
    time = uneven_grid()
    found = ringing(time, damped(time, 0.5e-3, 3.3e9, 2e-9), EDGE, STOP, TAIL, 1e-3)
    assert found.settle == 0
    assert found.decay > 0


# BAD INPUT

@pytest.mark.parametrize("start, stop, tail, threshold", [
    (EDGE, STOP + 10e-9, TAIL, 1e-3),  # past the data
    (EDGE, STOP, 70e-9, 1e-3),  # tail longer than the window
    (EDGE, STOP, TAIL, 0),
])
def test_window_outside_the_data_fails(start, stop, tail, threshold):
    time = uneven_grid()
    with pytest.raises(ValueError):
        ringing(time, damped(time, 7e-3, 3.3e9, 2e-9), start, stop, tail, threshold)


def test_not_a_number_fails():
    time = uneven_grid()
    value = damped(time, 7e-3, 3.3e9, 2e-9)
    value[len(value) // 2] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        ringing(time, value, EDGE, STOP, TAIL, 1e-3)


def test_time_that_does_not_rise_fails():
    time = uneven_grid()
    value = damped(time, 7e-3, 3.3e9, 2e-9)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(ValueError, match="does not rise"):
        ringing(time, value, EDGE, STOP, TAIL, 1e-3)


# WRDATA FILES

def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "rails.txt"
    write_table(path, [(0, 1.8, 0, 0.0), (1e-9, 1.79, 1e-9, 0.002), (2e-9, 1.8, 2e-9, -0.001)])
    time, (supply, ground) = read_wrdata(path, 2)
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert supply.tolist() == [1.8, 1.79, 1.8]
    assert ground[1] == 0.002


def test_read_wrdata_wrong_column_count_fails(tmp_path):
    path = tmp_path / "rails.txt"
    write_table(path, [(0, 1.8, 0), (1e-9, 1.79, 1e-9)])
    with pytest.raises(ValueError, match="expected 4 columns"):
        read_wrdata(path, 2)


def test_read_wrdata_garbled_line_fails(tmp_path):
    path = tmp_path / "rails.txt"
    path.write_text("0 1.8 0 0\n1e-9 1.79 1e-9 oops\n")
    with pytest.raises(ValueError, match="not a table"):
        read_wrdata(path, 2)


def test_read_wrdata_truncated_file_fails(tmp_path):
    path = tmp_path / "rails.txt"
    path.write_text("0 1.8 0 0\n")
    with pytest.raises(ValueError, match="fewer than two"):
        read_wrdata(path, 2)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.txt", 2)
