import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import (dnl_from_histogram, dnl_from_transitions, endpoint_error_lsb, endpoint_gain_error_pct, read_codes,
                     read_transitions, sndr_db)
from measure.spectrum import largest_bin

CASES = Path(__file__).parent / "cases" / "measure"
ROOT = Path(__file__).parent.parent
LSB = 1 / 1020
VREFN = 0.4


def level(code):
    # centre of a code of a truncating SAR
    return VREFN + (np.asarray(code, dtype=float) + 0.5) * LSB


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, check=False)


# CODE FILES

def test_read_codes_good_file():
    vin, codes = read_codes(CASES / "bow_3lsb.txt")
    assert codes.tolist() == [12, 516, 1014]
    assert vin[1] == pytest.approx(0.900490196)


@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "header gives 6 conversions but the file holds 4"),
    ("garbled.txt", ":4: expected 'VIN CODE'"),
    ("no_header.txt", "no '# count N' header"),
    ("code_out_of_range.txt", "code 1024 outside 0..1023"),
    ("fractional_code.txt", ":3: expected 'VIN CODE'"),
])
def test_read_codes_rejects_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_codes(CASES / name)


def test_read_codes_missing_file():
    with pytest.raises(OSError):
        read_codes(CASES / "absent.txt")


# END-POINT FIT

def test_endpoint_ideal_truncating_converter_is_zero():
    codes = np.array([0, 7, 300, 1019])
    assert endpoint_error_lsb(level(codes), codes) == pytest.approx(0, abs=1e-9)


def test_endpoint_pure_gain_and_offset_is_zero():
    x = np.array([3.0, 200.0, 517.0, 1000.0])
    codes = np.round(1.03 * x - 4.0).astype(int)
    vin = VREFN + ((codes + 4.0) / 1.03 + 0.5) * LSB
    assert endpoint_error_lsb(vin, codes) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bow", [3, -3])
def test_endpoint_bow_gives_its_size(bow):
    codes = np.array([10, 510 + bow, 1010]) + 2
    vin = level([10, 510, 1010])
    assert endpoint_error_lsb(vin, codes) == pytest.approx(3, abs=1e-9)


def test_endpoint_bow_file_through_cli():
    result = run_cli("endpoint", str(CASES / "bow_3lsb.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "error_lsb = 3.0000"


def test_endpoint_result_does_not_depend_on_assumed_lsb():
    # the fit removes any gain, including a wrong LSB size
    codes = np.array([0, 500 + 2, 1000])
    vin = level([0, 500, 1000])
    assert endpoint_error_lsb(vin, codes) == pytest.approx(2, abs=1e-9)
    assert endpoint_error_lsb(vin, codes, lsb=2 * LSB) == pytest.approx(2, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [
    ((1, 2), 2), ((2, 1), 2),
    ((1, -2), 2), ((-2, 1), 2),
    ((2, -1), 2), ((-1, 2), 2),
])
def test_endpoint_picks_largest_magnitude(errors, worst):
    ideal = np.array([0, 300, 600, 900])
    codes = ideal + np.array([0, errors[0], errors[1], 0])
    assert endpoint_error_lsb(level(ideal), codes) == pytest.approx(worst, abs=1e-9)


def test_endpoint_needs_two_levels():
    with pytest.raises(ValueError, match="two distinct levels"):
        endpoint_error_lsb(level([5, 5]), np.array([5, 6]))


# GAIN ERROR

@pytest.mark.parametrize("high_code, gain_error", [(937, 3.0), (883, -3.0), (910, 0.0)])
def test_gain_error_of_known_slope(high_code, gain_error):
    # Levels at codes 10, 460 and 910, read 5 codes high at the bottom, with a bow of 4 codes in
    # the middle that the end-point line ignores. 27 codes more over 900 is +3%.
    vin = level([10, 460, 910])
    codes = np.array([15, 469, high_code + 5])
    assert endpoint_gain_error_pct(vin, codes) == pytest.approx(gain_error, abs=1e-9)


def test_gain_error_averages_repeated_end_levels():
    vin = level([10, 910, 910])
    codes = np.array([10, 936, 938])
    assert endpoint_gain_error_pct(vin, codes) == pytest.approx(27 / 900 * 100, abs=1e-9)


@pytest.mark.parametrize("vin, codes, message", [
    (level([10, 910]), np.array([10]), "equal length"),
    (level([10, 910]), np.array([10, np.nan]), "not finite"),
    (level([10, 10]), np.array([10, 11]), "two distinct levels"),
])
def test_gain_error_rejects_bad_input(vin, codes, message):
    with pytest.raises(ValueError, match=message):
        endpoint_gain_error_pct(vin, codes)


# DNL

def ramp_codes(hits):
    return np.repeat(np.arange(len(hits)), hits)


def test_dnl_ideal_ramp_is_zero():
    dnl, worst, missing = dnl_from_histogram(ramp_codes([40] * 64))
    assert worst == pytest.approx(0, abs=1e-12)
    assert len(dnl) == 62 and missing == []


def test_dnl_flags_missing_code():
    hits = [40] * 64
    hits[20] = 0
    dnl, worst, missing = dnl_from_histogram(ramp_codes(hits))
    assert missing == [20]
    assert dnl[20 - 1] == pytest.approx(-1)
    assert worst == pytest.approx(1)


def test_dnl_wide_code_known_value():
    hits = [40] * 64
    hits[30] = 80
    dnl, worst, _ = dnl_from_histogram(ramp_codes(hits))
    mean = (61 * 40 + 80) / 62
    assert dnl[30 - 1] == pytest.approx(80 / mean - 1)
    assert worst == pytest.approx(80 / mean - 1)


@pytest.mark.parametrize("deviations, worst", [
    ((20, 10), 0.5), ((10, 20), 0.5),
    ((16, -34), 0.85), ((-34, 16), 0.85),
    ((34, -16), 0.85), ((-16, 34), 0.85),
])
def test_dnl_picks_largest_magnitude(deviations, worst):
    # Six other codes take up the difference, so the mean width stays at 40 hits.
    hits = [40] * 64
    hits[10] += deviations[0]
    hits[20] += deviations[1]
    for code in range(40, 46):
        hits[code] -= sum(deviations) // 6
    dnl, largest, _ = dnl_from_histogram(ramp_codes(hits))
    assert dnl[10 - 1] == pytest.approx(deviations[0] / 40)
    assert largest == pytest.approx(worst, abs=1e-12)


def coherent_sine(count, cycles, amplitude, centre=511.5, phase=0.1):
    t = np.arange(count)
    return centre + amplitude * np.sin(2 * np.pi * cycles * t / count + phase)


def test_dnl_of_ideal_sine_histogram_is_small():
    codes = np.clip(np.floor(coherent_sine(2**17, 1021, 515) + 0.5), 0, 1023).astype(int)
    _, worst, missing = dnl_from_histogram(codes, "sine")
    assert worst < 0.05 and missing == []


def test_dnl_of_sine_flags_missing_and_wide_code():
    codes = np.clip(np.floor(coherent_sine(2**17, 1021, 515) + 0.5), 0, 1023).astype(int)
    codes[codes == 300] = 301
    dnl, worst, missing = dnl_from_histogram(codes, "sine")
    assert missing == [300]
    assert dnl[300 - 1] == pytest.approx(-1)
    assert dnl[301 - 1] == pytest.approx(1, abs=0.05)
    assert worst == pytest.approx(1, abs=0.05)


def test_dnl_cli_on_missing_code_file():
    result = run_cli("dnl", str(CASES / "ramp_missing_100.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["dnl_lsb = 1.0000", "missing_codes = 1"]


# DNL FROM TRANSITIONS

def transitions_of(widths):
    # transitions into codes 1, 2, ... for the given code widths in LSB, code 1 first
    levels = VREFN + LSB * (1 + np.concatenate(([0.0], np.cumsum(widths))))
    return np.arange(1, len(widths) + 2), levels


def test_transitions_ideal_dnl_is_zero():
    dnl, worst, missing = dnl_from_transitions(*transitions_of(np.ones(63)))
    assert len(dnl) == 63 and missing == []
    assert worst == pytest.approx(0, abs=1e-9)


def test_transitions_wide_code_known_value():
    widths = np.ones(63)
    widths[20 - 1] = 1.25
    dnl, worst, missing = dnl_from_transitions(*transitions_of(widths))
    mean = 63.25 / 63
    assert dnl[20 - 1] == pytest.approx(1.25 / mean - 1)
    assert dnl[30 - 1] == pytest.approx(1 / mean - 1)
    assert worst == pytest.approx(1.25 / mean - 1) and missing == []


def test_transitions_flag_missing_code():
    widths = np.ones(63)
    widths[30 - 1] = 0
    widths[31 - 1] = 2
    dnl, worst, missing = dnl_from_transitions(*transitions_of(widths))
    assert missing == [30]
    assert dnl[30 - 1] == pytest.approx(-1) and dnl[31 - 1] == pytest.approx(1)
    assert worst == pytest.approx(1)


def test_transitions_flag_crossed_transitions_as_missing():
    widths = np.ones(63)
    widths[12 - 1] = -0.1
    widths[13 - 1] = 2.1
    _, _, missing = dnl_from_transitions(*transitions_of(widths))
    assert missing == [12]


@pytest.mark.parametrize("deviations, worst", [
    ((0.5, 0.25), 0.5), ((0.25, 0.5), 0.5),
    ((0.4, -0.85), 0.85), ((-0.85, 0.4), 0.85),
    ((0.85, -0.4), 0.85), ((-0.4, 0.85), 0.85),
])
def test_transitions_pick_largest_magnitude(deviations, worst):
    # Six other codes take up the difference, so the mean width stays at one LSB.
    widths = np.ones(63)
    widths[10 - 1] += deviations[0]
    widths[20 - 1] += deviations[1]
    widths[40 - 1:46 - 1] -= sum(deviations) / 6
    dnl, largest, _ = dnl_from_transitions(*transitions_of(widths))
    assert dnl[10 - 1] == pytest.approx(deviations[0])
    assert dnl[20 - 1] == pytest.approx(deviations[1])
    assert largest == pytest.approx(worst)


@pytest.mark.parametrize("codes, levels, message", [
    (np.arange(1, 5), level(np.arange(1, 4)), "equal length"),
    (np.arange(1, 3), level(np.arange(1, 3)), "too few"),
    (np.array([1, 2, 4, 5]), level([1, 2, 3, 4]), "consecutive"),
    (np.arange(1, 5), level([1, 2, np.nan, 4]), "not finite"),
    (np.arange(1, 5), level([4, 3, 2, 1]), "at or below the first"),
])
def test_transitions_reject_bad_input(codes, levels, message):
    with pytest.raises(ValueError, match=message):
        dnl_from_transitions(codes, levels)


def test_read_transitions_good_file():
    codes, levels = read_transitions(CASES / "transitions_missing_5.txt")
    assert codes.tolist() == list(range(1, 9))
    assert levels[4] == levels[5] == pytest.approx(0.404901961)


@pytest.mark.parametrize("name, message", [
    ("transitions_truncated.txt", "header gives 8 transitions but the file holds 5"),
    ("transitions_garbled.txt", ":6: expected 'CODE LEVEL'"),
    ("transitions_skipped_code.txt", ":5: code 4 does not follow 2"),
    ("no_header.txt", "expected 'CODE LEVEL'"),
    ("bow_3lsb.txt", ":3: expected 'CODE LEVEL'"),
])
def test_read_transitions_rejects_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_transitions(CASES / name)


def test_transitions_cli_on_missing_code_file():
    result = run_cli("transitions", str(CASES / "transitions_missing_5.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["dnl_lsb = 1.0000", "missing_codes = 1"]


@pytest.mark.parametrize("name", ["transitions_truncated.txt", "transitions_garbled.txt"])
def test_transitions_cli_exits_nonzero_on_bad_file(name):
    result = run_cli("transitions", str(CASES / name))
    assert result.returncode != 0 and result.stdout == ""
    assert "error:" in result.stderr


# SNDR

def test_sndr_of_ideal_quantised_sine():
    codes = np.clip(np.round(coherent_sine(4096, 127, 511.5)), 0, 1023)
    assert sndr_db(codes, 127) == pytest.approx(6.02 * 10 + 1.76, abs=0.1)


def test_sndr_of_known_harmonic():
    t = np.arange(1024)
    record = np.sin(2 * np.pi * 31 * t / 1024) + 0.01 * np.sin(2 * np.pi * 93 * t / 1024) + 5.0
    assert sndr_db(record, 31) == pytest.approx(40, abs=1e-6)
    assert largest_bin(record) == 31


def test_sndr_counts_noise_at_nyquist():
    t = np.arange(1024)
    record = np.sin(2 * np.pi * 31 * t / 1024) + 0.01 * np.cos(np.pi * t)
    # a line at Nyquist has all its power in one bin: 1e-4 against 0.5
    assert sndr_db(record, 31) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=1e-6)


def test_sndr_rejects_bad_bin():
    with pytest.raises(ValueError, match="signal bin"):
        sndr_db(np.zeros(64) + np.arange(64) % 3, 32)


def test_sndr_cli_exits_nonzero_on_garbled_file():
    result = run_cli("sndr", str(CASES / "garbled.txt"))
    assert result.returncode != 0
    assert "expected 'VIN CODE'" in result.stderr and result.stdout == ""


def test_cli_exits_nonzero_on_truncated_file():
    for command in ("endpoint", "dnl", "sndr"):
        result = run_cli(command, str(CASES / "truncated.txt"))
        assert result.returncode != 0
        assert "truncated" in result.stderr
