import os
import sys

import pytest

import post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import read_bitline_cases  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "read_bitline.py")


def run(folder):
    return post.run(SCRIPT, folder)


@pytest.fixture
def wave(tmp_path):
    return read_bitline_cases.write_known(tmp_path)


def set_value(path, time_ns, name, value):
    """Replace one column of the row at the given time."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index(name)
    for number, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if float(fields[0]) == pytest.approx(time_ns * 1e-9, rel=1e-9):
            fields[index] = value
            lines[number] = " ".join(fields)
            path.write_text("\n".join(lines) + "\n")
            return
    raise AssertionError(f"no row at {time_ns} ns")


def assert_fails(folder):
    code, figures = run(folder)
    assert code != 0
    assert not figures


# KNOWN ANSWERS

def test_known_case(wave):
    code, figures = run(wave.parent)
    assert code == 0
    assert figures["sense_trip_v"] == pytest.approx(1.25, abs=1e-4)
    assert figures["rbl_low_v"] == pytest.approx(1.88, abs=1e-4)
    assert figures["rail_peak_mv"] == pytest.approx(300, abs=0.1)
    assert figures["rbl_margin_mv"] == pytest.approx(630, abs=0.1)


def test_least_late_in_the_window(wave):
    set_value(wave, 12.6, "v(rbl14)", "1.93")
    set_value(wave, 13.4, "v(rbl14)", "1.84")
    code, figures = run(wave.parent)
    assert code == 0
    assert figures["rbl_low_v"] == pytest.approx(1.84, abs=1e-4)
    assert figures["rbl_margin_mv"] == pytest.approx(590, abs=0.1)


def test_trip_averages_both_crossings(wave):
    # The rising crossing moves from 16.0 to 15.0 ns, where the spare bitline is 1.28 V.
    set_value(wave, 15.95, "v(xtrip.so)", "1.98")
    lines = wave.read_text().splitlines()
    rows = [line for line in lines[1:] if float(line.split()[0]) < 14.9e-9 or float(line.split()[0]) > 15.1e-9]
    extra = []
    for time, output in ((14.95, 0.0), (15.05, 1.98)):
        values = [time * 1e-9, 1.98, 1.98, 1.98, 0, 1.98, 0.25, read_bitline_cases.ramp(time), output]
        extra.append(" ".join(f"{value:.6e}" for value in values))
    rows = sorted(rows + extra, key=lambda line: float(line.split()[0]))
    wave.write_text("\n".join([lines[0]] + rows) + "\n")
    code, figures = run(wave.parent)
    assert code == 0
    assert figures["sense_trip_v"] == pytest.approx(1.27, abs=1e-4)
    assert figures["rbl_margin_mv"] == pytest.approx(610, abs=0.1)


def test_dips_outside_the_window_are_ignored(wave):
    # The first cycle reads a 0, and the second holds 1.60 V before the word line and 1.70 V after the strobe.
    code, figures = run(wave.parent)
    assert code == 0
    assert figures["rbl_low_v"] > 1.85


# MISSING AND GARBLED INPUT

def test_missing_wave(wave):
    wave.unlink()
    assert_fails(wave.parent)


def test_garbled_value(wave):
    set_value(wave, 12.6, "v(rbl14)", "1.8x5")
    assert_fails(wave.parent)


def test_missing_column(wave):
    wave.write_text(wave.read_text().replace("v(strobe)", "v(strobo)", 1))
    assert_fails(wave.parent)


def test_short_row(wave):
    lines = wave.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    wave.write_text("\n".join(lines) + "\n")
    assert_fails(wave.parent)


def test_truncated_run(wave):
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[:12]) + "\n")
    assert_fails(wave.parent)


def test_strobe_never_falls(wave):
    for time in (13.6, 13.8):
        set_value(wave, time, "v(strobe)", "1.98")
    for time in (14.0, 15.95, 16.05, 16.95, 17.05, 17.3, 22.0):
        set_value(wave, time, "v(strobe)", "1.98")
    assert_fails(wave.parent)


def test_strobe_falls_before_the_word_line(wave):
    set_value(wave, 12.2, "v(strobe)", "1.98")
    for time in (13.0, 13.4):
        set_value(wave, time, "v(strobe)", "0")
    set_value(wave, 12.4, "v(rwl1)", "0")
    assert_fails(wave.parent)


def test_word_line_rises_twice(wave):
    set_value(wave, 13.0, "v(rwl1)", "0")
    assert_fails(wave.parent)


def test_three_clock_edges(wave):
    set_value(wave, 8.0, "v(clk)", "1.98")
    assert_fails(wave.parent)


def test_no_trip_crossing(wave):
    for time in (6.55, 6.95, 7.05, 8.0, 11.0, 11.95, 12.05, 12.2, 12.4, 12.6, 13.0, 13.4, 13.6, 13.8, 14.0, 15.95):
        set_value(wave, time, "v(xtrip.so)", "1.98")
    assert_fails(wave.parent)


def test_trip_output_rises_first(wave):
    for time in (0.0, 1.95, 2.05, 2.4, 3.0, 3.6, 6.45):
        set_value(wave, time, "v(xtrip.so)", "0")
    for time in (6.55, 6.95, 7.05, 8.0, 11.0, 11.95, 12.05, 12.2, 12.4, 12.6, 13.0, 13.4, 13.6, 13.8, 14.0, 15.95):
        set_value(wave, time, "v(xtrip.so)", "1.98")
    for time in (16.05, 16.95, 17.05, 17.3, 22.0):
        set_value(wave, time, "v(xtrip.so)", "0")
    assert_fails(wave.parent)
