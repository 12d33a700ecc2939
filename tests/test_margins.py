import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import margins
import post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "margins.py")
FILES = ["search.txt", "writes.txt", "write_margin.txt", "hold.txt"]


def run(folder):
    return post.run(SCRIPT, folder)


def copy_case(tmp_path, name="margins_known"):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, name), folder)
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def set_columns(path, values):
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for key, text in values.items():
        index = header.index(key) if isinstance(key, str) else key
        for row in rows:
            row[index] = text
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def assert_fails(folder):
    code, figures = run(folder)
    assert code != 0
    assert not figures


def step_inverter(x, trip, width=0.002, vdd=1.8):
    return np.clip(vdd * (0.5 - (x - trip) / width), 0, vdd)


# KNOWN ANSWERS
# margins_known: code 23 after a glitch at code 10, five writes whose rail at the switch reads
# 262, 271, 250, 250 and 244 mV at mid-write and peaks at 300, 318 and three times 290 mV while
# the footer is off. The row sits 4 mV below the switch and falls by 40 mV across each pulse, so
# its lowest point under a high word line is 220 mV. Flips at 450 mV (writing 0) and 380 mV
# (writing 1), butterflies of 700 and 600 mV. Pre-write VREG starts 3 mV above 280 mV and halves
# its distance at each write, so the fourth write is the first within 0.5 mV of the one before.

def test_known_case():
    code, figures = run(os.path.join(CASES, "margins_known"))
    assert code == 0
    assert figures["trim_code"] == 23
    assert figures["trim_fail"] == 0
    assert figures["writes"] == 5
    assert figures["settled_write"] == 4
    assert figures["vssm_mid_first_mv"] == pytest.approx(262, abs=0.5)
    assert figures["vssm_mid_last_mv"] == pytest.approx(244, abs=0.5)
    assert figures["vssm_error_mv"] == pytest.approx(21, abs=0.5)
    assert figures["vssm_pulse_low_mv"] == pytest.approx(220, abs=0.1)
    assert figures["vssm_pulse_peak_mv"] == pytest.approx(318, abs=0.1)
    assert figures["write_window_min_ns"] == pytest.approx(1.01, abs=0.005)
    assert figures["write_window_max_ns"] == pytest.approx(1.01, abs=0.005)
    assert figures["write_margin_0_mv"] == pytest.approx(450, abs=5)
    assert figures["write_margin_1_mv"] == pytest.approx(380, abs=5)
    assert figures["write_margin_mv"] == pytest.approx(380, abs=5)
    assert figures["hold_margin_0_mv"] == pytest.approx(700, abs=5)
    assert figures["hold_margin_1_mv"] == pytest.approx(600, abs=5)
    assert figures["hold_margin_mv"] == pytest.approx(600, abs=5)


WRITES_COLUMNS = ["v(wwl15)", "v(railb)", "v(vssm)", "v(s7)", "v(vreg)", "v(vref_src)", "v(vdd)"] + margins.CODE_BITS


def test_mid_write_is_between_the_edges():
    # The rail ramps by 40 mV across each pulse, so reading at an edge is off by 20 mV, and the
    # row sits 4 mV below the switch, where the rail is read. The word line falls 10 ps after the
    # nominal 1 ns, which moves the middle 5 ps along the ramp (0.2 mV).
    data = margins.load(os.path.join(CASES, "margins_known"), "writes.txt", WRITES_COLUMNS)
    writes = margins.mid_write(data)
    assert [vssm for vssm, _, _, _ in writes] == pytest.approx([0.262, 0.271, 0.25, 0.25, 0.244], abs=0.3e-3)
    assert all(reference == pytest.approx(0.25) for _, reference, _, _ in writes)
    assert all(applied == 23 for _, _, applied, _ in writes)
    assert [round(1e3 * vreg, 2) for _, _, _, vreg in writes[:3]] == [283.0, 281.5, 280.75]


# RAIL OF THE PULSE

def test_pulse_rails_of_the_known_case():
    data = margins.load(os.path.join(CASES, "margins_known"), "writes.txt", WRITES_COLUMNS)
    lowest, highest = margins.pulse_rails(data)
    assert lowest == pytest.approx(0.220)
    assert highest == pytest.approx(0.318)


def test_pulse_rails_in_both_orders():
    # margins_swapped: the lowest row (205 mV) is in the first write and the peak in the fourth
    data = margins.load(os.path.join(CASES, "margins_swapped"), "writes.txt", WRITES_COLUMNS)
    lowest, highest = margins.pulse_rails(data)
    assert lowest == pytest.approx(0.205)
    assert highest == pytest.approx(0.318)


def pulse_table(wordline, railb, switch, row):
    count = len(wordline)
    return {"time": np.arange(count) * 1e-10, "v(vdd)": np.full(count, 1.8),
            "v(wwl15)": np.array(wordline), "v(railb)": np.array(railb),
            "v(vssm)": np.array(switch), "v(s7)": np.array(row)}


def test_pulse_rails_leave_out_the_footer_on():
    # The footer comes back on under a high word line and pulls the row to 50 mV, and a footer-on
    # idle point holds the switch at 400 mV; neither belongs to the pulse.
    table = pulse_table([0, 1.8, 1.8, 1.8, 0], [1.8, 0, 0, 1.8, 1.8],
                        [0.4, 0.30, 0.26, 0.05, 0.0], [0.4, 0.29, 0.25, 0.05, 0.0])
    lowest, highest = margins.pulse_rails(table)
    assert lowest == pytest.approx(0.25)
    assert highest == pytest.approx(0.30)


def test_pulse_peak_at_the_row_counts():
    table = pulse_table([0, 1.8, 1.8, 0], [1.8, 0, 0, 1.8], [0.0, 0.30, 0.26, 0.0], [0.0, 0.29, 0.33, 0.0])
    assert margins.pulse_rails(table) == pytest.approx((0.29, 0.33))


def test_write_rail_starts_at_ninety_percent_of_the_word_line():
    # At 1.2 V the word line is past half the supply but not yet at 90%, and the rail is still
    # charging; the write cells' rail is taken from 1.62 V on.
    table = pulse_table([0, 1.2, 1.7, 1.8, 0], [1.8, 0, 0, 0, 1.8],
                        [0.0, 0.10, 0.24, 0.26, 0.0], [0.0, 0.10, 0.24, 0.26, 0.0])
    assert margins.pulse_rails(table) == pytest.approx((0.24, 0.26))


def test_footer_never_off_under_the_word_line_fails():
    table = pulse_table([0, 1.8, 1.8, 0], [1.8, 1.8, 1.8, 1.8], [0.0, 0.3, 0.3, 0.0], [0.0, 0.3, 0.3, 0.0])
    with pytest.raises(margins.MarginError):
        margins.pulse_rails(table)


def test_hold_run_on_the_mid_write_rail_fails(tmp_path):
    folder = copy_case(tmp_path)
    set_columns(folder / "hold.txt", {"v(rail_hold)": "2.710000000e-01"})
    assert_fails(folder)


# SETTLING OF THE WRITES

def writes_with(vregs):
    return [(0.25, 0.25, 30, vreg) for vreg in vregs]


def test_settled_at_the_seventh_write():
    # steps of 5, 2.5, 1.25, 0.63 and then 0.31 mV
    vregs = [0.28 + 0.02 * 0.5**n for n in range(20)]
    assert margins.settled_write(writes_with(vregs)) == 7


def test_settled_no_earlier_than_the_third_write():
    assert margins.settled_write(writes_with([0.28] * 4)) == 3


def test_settled_after_eighteen_writes():
    # steps of 1 mV up to write 18, 0.2 mV after it
    vregs = [0.3 - 0.001 * n for n in range(18)] + [0.2828, 0.2826]
    assert margins.settled_write(writes_with(vregs)) == 19


def test_writes_that_never_settle_fail():
    vregs = [0.28 + 0.001 * (n % 2) for n in range(24)]
    with pytest.raises(margins.MarginError):
        margins.settled_write(writes_with(vregs))


def test_two_writes_fail():
    with pytest.raises(margins.MarginError):
        margins.settled_write(writes_with([0.28] * 2))


def test_flip_voltage_falling_bitline():
    bitline = np.linspace(1.8, 0.0, 1801)
    node = np.where(bitline > 0.5, 1.8, 0.2)
    node_bar = 2.0 - node
    assert margins.flip_voltage(bitline, node, node_bar) == pytest.approx(0.5, abs=0.002)


def test_butterfly_of_ideal_inverters():
    x = np.linspace(0, 1.8, 1801)
    first, second = margins.butterfly_lobes((x, step_inverter(x, 0.7)), (step_inverter(x, 0.9), x))
    assert first == pytest.approx(0.7, abs=0.005)
    assert second == pytest.approx(0.9, abs=0.005)


def test_butterfly_of_monostable_cell_has_one_lobe():
    x = np.linspace(0, 1.8, 1801)
    # Two straight lines 0.4 V apart cross nowhere inside the square.
    curve_q = (x, np.clip(1.8 - x + 0.4, 0, 1.8))
    curve_qb = (np.clip(1.8 - x - 0.4, 0, 1.8), x)
    first, second = margins.butterfly_lobes(curve_q, curve_qb)
    assert max(first, second) == pytest.approx(0.4, abs=0.005)
    assert min(first, second) <= 1e-9


# WORST CASE IN BOTH ORDERS
# margins_swapped: the worse cell of each pair is the other one, and the worst write is a
# negative error in the first write (229, 262, 250, 250 and 244 mV). The peaks are those of
# margins_known in reverse order.

def test_swapped_case():
    code, figures = run(os.path.join(CASES, "margins_swapped"))
    assert code == 0
    assert figures["vssm_error_mv"] == pytest.approx(-21, abs=0.5)
    assert figures["vssm_pulse_low_mv"] == pytest.approx(205, abs=0.1)
    assert figures["vssm_pulse_peak_mv"] == pytest.approx(318, abs=0.1)
    assert figures["write_margin_0_mv"] == pytest.approx(380, abs=5)
    assert figures["write_margin_1_mv"] == pytest.approx(450, abs=5)
    assert figures["write_margin_mv"] == pytest.approx(380, abs=5)
    assert figures["hold_margin_0_mv"] == pytest.approx(600, abs=5)
    assert figures["hold_margin_1_mv"] == pytest.approx(700, abs=5)
    assert figures["hold_margin_mv"] == pytest.approx(600, abs=5)


@pytest.mark.parametrize("errors, worst", [
    ([0.012, -0.021, 0.005], -0.021),
    ([-0.021, 0.012, 0.005], -0.021),
    ([0.005, 0.030, -0.010], 0.030),
    ([-0.010, 0.005, 0.030], 0.030),
])
def test_worst_error_keeps_its_sign(errors, worst):
    writes = [(0.25 + error, 0.25, 30, 0.28) for error in errors]
    assert margins.worst_error(writes) == pytest.approx(worst)


def test_lobes_in_both_orders():
    x = np.linspace(0, 1.8, 1801)
    low_first = margins.butterfly_lobes((x, step_inverter(x, 0.7)), (step_inverter(x, 0.9), x))
    low_second = margins.butterfly_lobes((x, step_inverter(x, 1.1)), (step_inverter(x, 0.9), x))
    assert low_first[0] < low_first[1]
    assert low_second[0] > low_second[1]
    assert min(low_first) == pytest.approx(min(low_second), abs=0.005)


# CODE SEARCH

def search_table(final, vdd=1.8, period=100e-9, first=0):
    """Clock, decision and code bits of a search from code first that first reads high at code final."""
    time, clock, decision, code = [], [], [], []
    for step in range(first, final + 1):
        start = (step - first) * period
        for offset, level in ((0.0, vdd), (period / 2, vdd), (period / 2 + 0.1e-9, 0.0)):
            time.append(start + offset + (0.1e-9 if step > first and offset == 0.0 else 0.0))
            clock.append(level)
            decision.append(vdd if step == final and offset > period / 2 else 0.0)
            code.append(step)
        time.append(start + period - 2e-9)
        clock.append(0.0)
        decision.append(vdd if step == final else 0.0)
        code.append(step)
    data = {"time": np.array(time), "v(trim_clk)": np.array(clock), "v(cmp)": np.array(decision)}
    for position, name in enumerate(margins.CODE_BITS):
        bit = 5 - position
        data[name] = np.array([vdd * ((value >> bit) & 1) for value in code])
    return data


@pytest.mark.parametrize("final", [0, 1, 37, 63])
def test_search_ends_at_the_first_high_decision(final):
    assert margins.trim_code(search_table(final)) == final


@pytest.mark.parametrize("first, final", [(19, 23), (23, 27), (0, 3)])
def test_search_from_a_start_code_ends_at_the_first_high_decision(first, final):
    assert margins.trim_code(search_table(final, first=first)) == final


def test_search_that_starts_above_the_trip_point_fails():
    with pytest.raises(margins.MarginError):
        margins.trim_code(search_table(30, first=30))


def test_search_without_a_flip_fails(tmp_path):
    folder = copy_case(tmp_path)
    set_columns(folder / "search.txt", {2: "0.000000000e+00"})
    assert_fails(folder)


def test_code_that_does_not_step_fails(tmp_path):
    folder = copy_case(tmp_path)
    set_columns(folder / "search.txt", {"v(code0)": "0.000000000e+00"})
    assert_fails(folder)


def test_writes_at_another_code_fail(tmp_path):
    folder = copy_case(tmp_path)
    set_columns(folder / "writes.txt", {"v(code3)": "1.800000000e+00"})
    assert_fails(folder)


# BAD INPUT

def test_garbled_file_fails():
    code, figures = run(os.path.join(CASES, "margins_garbled"))
    assert code != 0
    assert not figures


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    os.remove(folder / name)
    code, figures = run(folder)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("name, column", [
    ("write_margin.txt", "v(xw15.qb)"),
    ("hold.txt", "v(forceqb)"),
    ("writes.txt", "v(wwl15)"),
    ("writes.txt", "v(railb)"),
    ("writes.txt", "v(vssm)"),
    ("writes.txt", "v(s7)"),
    ("writes.txt", "v(vreg)"),
    ("search.txt", "v(cmp)"),
])
def test_missing_column_fails(tmp_path, name, column):
    folder = copy_case(tmp_path)
    edit(folder / name, column, "v(other)")
    code, figures = run(folder)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("name", FILES)
def test_empty_file_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).write_text("")
    code, figures = run(folder)
    assert code != 0
    assert not figures


def test_margin_run_on_another_rail_fails(tmp_path):
    folder = copy_case(tmp_path)
    set_columns(folder / "write_margin.txt", {-1: "2.500000000e-01"})
    assert_fails(folder)


def test_cell_that_never_flips_fails(tmp_path):
    folder = copy_case(tmp_path)
    set_columns(folder / "write_margin.txt", {"v(xw14.q)": "1.800000000e+00", "v(xw14.qb)": "5.000000000e-02"})
    assert_fails(folder)


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_search_stopped_at_the_probe_reads_its_last_step():
    # The deck stops the run when the probe sees the decision, 2 ns before the next rising edge.
    period, step, final = 100e-9, 1e-9, 3
    time = np.arange(0, final * period + period / 2 + 48e-9, step)
    table = {"time": time, "v(trim_clk)": np.where(time % period < period / 2, 1.8, 0.0)}
    code = np.floor(time / period)
    for bit, name in enumerate(reversed(margins.CODE_BITS)):
        table[name] = np.where((code.astype(int) >> bit) & 1, 1.8, 0.0)
    decided = final * period + period / 2 + 46.5e-9
    table["v(cmp)"] = np.where(time >= decided, 1.8, 0.0)
    table["v(vssm)"] = np.full_like(time, 0.25)
    assert margins.trim_code(table) == final


def test_decision_after_the_probe_window_does_not_count():
    # A slow decision at code 2 settles 1.2 ns before the edge, after the deck's probe has looked.
    period, step, final = 100e-9, 0.1e-9, 4
    time = np.arange(0, final * period + period / 2 + 48e-9, step)
    table = {"time": time, "v(trim_clk)": np.where(time % period < period / 2, 1.8, 0.0)}
    code = np.floor(time / period)
    for bit, name in enumerate(reversed(margins.CODE_BITS)):
        table[name] = np.where((code.astype(int) >> bit) & 1, 1.8, 0.0)
    late = (time >= 3 * period - 1.2e-9) & (time < 3 * period + period / 2)
    final_high = time >= final * period + period / 2 + 46.5e-9
    table["v(cmp)"] = np.where(late | final_high, 1.8, 0.0)
    table["v(vssm)"] = np.full_like(time, 0.25)
    assert margins.trim_code(table) == final
