import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import macro
import macro_gen

VDD = 1.8
PERIOD = 10e-9
TRIM_PERIOD = 100e-9
STEP = 10e-12
TRIP = 1.08


class Synthetic:
    """Waveforms of an ideal macro run, with knobs for the figures under test."""

    def __init__(self):
        self.access = 1.5e-9
        self.slow_bit = None          # (pattern cycle, bit, access) for one late DOUT edge
        self.rbl_low = 1.5            # RBL of a must-stay-high column during a read
        self.rbl_dip = None           # (pattern cycle, bit, volts) for one deeper droop
        self.current = 0.5e-3         # VDD current, so power is VDD * current
        self.ladder = 0.0             # ladder reference current
        self.shares = {name: 1 / len(macro_gen.BRANCHES) for name in macro_gen.BRANCHES}
        self.vssm = 0.25
        self.rail_drop = 0.004        # far end of row 15's strap below the switch during a write
        self.window = 1.5e-9
        self.vssm_writes = {}         # pattern cycle: rail during that write
        self.rail_bumps = {}          # pattern cycle: rail step over the first 0.3 ns of the word line
        self.vreg_idle = 0.25         # VREG before the switch closes
        self.vreg_writes = {}         # pattern cycle: VREG before the switch closes in that write
        self.flip = None              # (pattern cycle, bit) of a DOUT bit read wrong
        self.stored_flip = None       # (row, column) of a cell that ends wrong
        self.trip = TRIP              # spare sense stage's trip
        self.trip_lag = 0.03          # ramp's lead on the stage's output at each crossing, volts
        self.trip_output = None       # the stage's output in place of the ideal one
        self.trim_clock = True        # a 10 MHz trim clock, rising 25 ns into each period
        self.trim_pulse = 0.0         # trim branch current for the first 2 ns after each trim edge
        self.trim_period = TRIM_PERIOD
        self.cycle_current = {}       # pattern cycle: extra ctrl current through that cycle

    def write(self, directory):
        cycles = macro_gen.IDLE_CYCLES + len(macro_gen.CYCLES)
        first = 20e-9
        stop = first + (cycles + 1) * PERIOD
        # 0.1 ns steps through the idle cycles, which hold nothing but clock edges
        pattern = first + PERIOD * (macro_gen.IDLE_CYCLES - 1)
        time = np.concatenate((np.arange(0, pattern, 1e-10), np.arange(pattern, stop, STEP)))
        edges = first + PERIOD * np.arange(cycles + 1)
        phase = (time - first) % PERIOD
        clk = np.where((time >= first) & (phase < PERIOD / 2), VDD, 0.0)
        columns = {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, VDD),
                   "v(ladder_src)": np.full_like(time, 1.2), "v(vssm_src)": np.full_like(time, 0.25),
                   "i(vvdd)": np.full_like(time, -self.current), "i(vladder)": np.full_like(time, -self.ladder),
                   "i(vvssm)": np.zeros_like(time), "v(trim_busy)": np.zeros_like(time),
                   "v(trim_fail)": np.zeros_like(time)}
        for name, share in self.shares.items():
            columns[f"i(vm{name})"] = np.full_like(time, self.current * share)
        for index, amps in self.cycle_current.items():
            edge = edges[macro_gen.IDLE_CYCLES + index]
            during = (time >= edge) & (time < edge + PERIOD)
            columns["i(vmctrl)"] = columns["i(vmctrl)"] + np.where(during, amps, 0.0)
            columns["i(vvdd)"] = columns["i(vvdd)"] - np.where(during, amps, 0.0)
        trim_phase = (time - 25e-9) % self.trim_period
        columns["v(trim_clk)"] = np.where(self.trim_clock & (trim_phase < self.trim_period / 2), VDD, 0.0)
        pulse = np.where((time > 25e-9) & (trim_phase < 2e-9), self.trim_pulse, 0.0)
        columns["i(vmtrim)"] = columns["i(vmtrim)"] + pulse
        columns["i(vvdd)"] = columns["i(vvdd)"] - pulse
        for bit in range(6):
            columns[f"v(trim_code{bit})"] = np.full_like(time, VDD if (27 >> bit) & 1 else 0.0)
        reads, _ = macro_gen.expected()
        dout = np.zeros((16, len(time)))
        strobe = np.zeros_like(time)
        rwl = {row: np.zeros_like(time) for row in (0, 1, 2, 3, 15)}
        wwl = {row: np.zeros_like(time) for row in (0, 1, 2, 3, 15)}
        rbl = np.full((16, len(time)), VDD)
        vssm = np.zeros_like(time)
        vreg = np.full_like(time, self.vreg_idle)
        switch = np.zeros_like(time)
        word = 0
        for index, (write_row, _, read_row, _) in enumerate(macro_gen.CYCLES):
            edge = edges[macro_gen.IDLE_CYCLES + index]
            if read_row is not None:
                rwl[read_row][(time > edge + 0.3e-9) & (time < edge + 1.2e-9)] = VDD
                strobe[(time > edge + 0.9e-9) & (time < edge + 1.2e-9)] = VDD
                for bit in range(16):
                    delay = self.access
                    if self.slow_bit and self.slow_bit[:2] == (index, bit):
                        delay = self.slow_bit[2]
                    new = reads[index] >> bit & 1
                    if self.flip == (index, bit):
                        new ^= 1
                    dout[bit, time >= edge + delay] = VDD * new
                    if reads[index] >> bit & 1:
                        low = self.rbl_low
                        if self.rbl_dip and self.rbl_dip[:2] == (index, bit):
                            low = self.rbl_dip[2]
                        rbl[bit, (time > edge + 0.5e-9) & (time < edge + 1.0e-9)] = low
                word = reads[index]
            if write_row is not None:
                window = (time > edge + 0.2e-9) & (time < edge + 0.2e-9 + self.window)
                wwl[write_row][window] = VDD
                vssm[window] = self.vssm_writes.get(index, self.vssm)
                bump = (time > edge + 0.2e-9) & (time < edge + 0.5e-9)
                vssm[bump] += self.rail_bumps.get(index, 0.0)
                closed = (time > edge + 0.1e-9) & (time < edge + 0.2e-9 + self.window)
                switch[closed] = np.clip((time[closed] - edge - 0.1e-9) / 0.1e-9, 0, 1) * VDD
                conducting = closed & (switch > 0.3 * VDD)
                before = (time > edge) & (time <= edge + 0.1e-9) | closed & ~conducting
                vreg[before] = self.vreg_writes.get(index, self.vreg_idle)
                vreg[conducting] = vssm[conducting]
        for bit in range(16):
            columns[f"v(dout{bit})"] = dout[bit]
            columns[f"v(xdut.rbl{bit})"] = rbl[bit]
        columns["v(xdut.strobe)"] = strobe
        columns["v(xdut.vssm)"] = vssm
        columns["v(xdut.vreg)"] = vreg
        columns[f"v({macro_gen.SWITCH_GATE})"] = switch
        columns[f"v({macro_gen.RAIL_FAR})"] = vssm - self.rail_drop
        for row in (0, 1, 2, 3, 15):
            columns[f"v(xdut.rwl{row})"] = rwl[row]
            columns[f"v(xdut.wwl{row})"] = wwl[row]
        rising = time < stop / 2
        ramp = VDD * (1 - np.abs(2 * time / stop - 1))
        columns["v(trip_rbl)"] = ramp
        low = np.where(rising, ramp > self.trip + self.trip_lag, ramp > self.trip - self.trip_lag)
        so = np.where(low, 0.0, VDD)
        columns["v(xtrip.so)"] = so if self.trip_output is None else self.trip_output(time, so)
        write_table(directory / "macro_wave.dat", columns)

        _, rows = macro_gen.expected()
        final = {"time": np.array([0.0, stop - STEP])}
        for row, column in macro_gen.real_cells():
            bit = rows[row] >> column & 1 if row in rows else macro_gen.initial_bit(row, column)
            if self.stored_flip == (row, column):
                bit ^= 1
            final[f"v({macro_gen.storage_node(row, column, 'q')})"] = np.full(2, VDD * bit)
        write_table(directory / "macro_final.dat", final)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def first_changing_read():
    reads, _ = macro_gen.expected()
    seen = [index for index, (_, _, row, _) in enumerate(macro_gen.CYCLES) if row is not None]
    changing = [index for previous, index in zip(seen, seen[1:]) if reads[index] != reads[previous]]
    return changing[0], changing[-1], reads


def test_ideal_run(tmp_path):
    Synthetic().write(tmp_path)
    result = macro.figures(tmp_path)
    assert result["bits_failed"] == 0
    assert result["trim_code"] == 27
    assert result["access_ns"] == pytest.approx(1.5, abs=0.02)
    assert result["sense_trip_v"] == pytest.approx(TRIP, abs=1e-3)
    assert result["rbl_margin_mv"] == pytest.approx((1.5 - TRIP) * 1e3, abs=10)
    assert result["power_mw"] == pytest.approx(VDD * 0.5, rel=0.01)
    assert result["write_window_max_ns"] == pytest.approx(1.5, abs=0.03)
    assert result["vssm_mid_c0_mv"] == pytest.approx(250, abs=1)
    assert result["vssm_mid_write_error_mv"] == pytest.approx(0, abs=0.5)
    assert result["write_rail_span_mv"] == pytest.approx(0, abs=0.5)
    assert result["vreg_idle_level_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("which", [0, 1])
def test_access_takes_the_latest_edge_in_any_cycle(tmp_path, which):
    first, last, reads, = first_changing_read()
    cycle = (first, last)[which]
    previous = [reads[i] for i, c in enumerate(macro_gen.CYCLES) if c[2] is not None and i < cycle][-1]
    bit = ((reads[cycle] ^ previous) & -(reads[cycle] ^ previous)).bit_length() - 1
    synthetic = Synthetic()
    synthetic.slow_bit = (cycle, bit, 3.2e-9)
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["access_ns"] == pytest.approx(3.2, abs=0.02)


@pytest.mark.parametrize("cycle", [0, 10])
def test_rbl_margin_takes_the_deepest_droop(tmp_path, cycle):
    reads, _ = macro_gen.expected()
    bit = (reads[cycle] & -reads[cycle]).bit_length() - 1
    synthetic = Synthetic()
    synthetic.rbl_dip = (cycle, bit, 1.2)
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["rbl_margin_mv"] == pytest.approx((1.2 - TRIP) * 1e3, abs=10)


def test_wrong_dout_and_wrong_cell_count(tmp_path):
    synthetic = Synthetic()
    synthetic.flip = (2, 4)
    synthetic.stored_flip = (15, 15)
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["bits_failed"] == 2


def test_power_scales_with_current(tmp_path):
    synthetic = Synthetic()
    synthetic.current = 1.0e-3
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["power_mw"] == pytest.approx(1.8, rel=0.01)


@pytest.mark.parametrize("branch", ["ctrl", "array"])
def test_power_by_branch(tmp_path, branch):
    synthetic = Synthetic()
    synthetic.shares = {name: 0.0 for name in macro_gen.BRANCHES}
    synthetic.shares[branch] = 0.75
    synthetic.shares["regulator"] = 0.25
    synthetic.ladder = 10e-6
    synthetic.write(tmp_path)
    result = macro.figures(tmp_path)
    assert result[f"power_{branch}_mw"] == pytest.approx(VDD * 0.375, rel=0.01)
    assert result["power_regulator_mw"] == pytest.approx(VDD * 0.125 + 1.2 * 0.01, rel=0.01)
    assert result["power_write_mw"] == pytest.approx(0, abs=1e-9)
    assert result["power_mw"] == pytest.approx(VDD * 0.5 + 1.2 * 0.01, rel=0.01)


def test_trim_branch_counts_over_a_whole_trim_period(tmp_path):
    # 1 mA for 2 ns of each 100 ns is 20 uA on average over the window, which is one trim period.
    synthetic = Synthetic()
    synthetic.trim_pulse = 1e-3
    synthetic.write(tmp_path)
    result = macro.figures(tmp_path)
    share = VDD * 0.5 / len(macro_gen.BRANCHES)
    assert result["power_trim_mw"] == pytest.approx(share + VDD * 0.02, rel=0.01)
    assert result["power_mw"] == pytest.approx(VDD * 0.5 + VDD * 0.02, rel=0.01)


@pytest.mark.parametrize("cycle, counted", [(-1, False), (0, True), (9, True), (10, False)])
def test_power_window_is_the_ten_checkerboard_cycles(tmp_path, cycle, counted):
    # 1 mA more through one cycle adds 0.1 mA to the window's mean only if the cycle is inside it.
    synthetic = Synthetic()
    synthetic.cycle_current = {macro_gen.CHECKERBOARD.start + cycle: 1e-3}
    synthetic.write(tmp_path)
    result = macro.figures(tmp_path)
    assert result["power_mw"] == pytest.approx(VDD * (0.5 + (0.1 if counted else 0.0)), rel=0.01)


@pytest.mark.parametrize("trim_period", [80e-9, 200e-9])
def test_power_window_other_than_a_trim_period_fails(tmp_path, trim_period):
    synthetic = Synthetic()
    synthetic.trim_period = trim_period
    synthetic.write(tmp_path)
    with pytest.raises(macro.WaveError, match="one trim period"):
        macro.figures(tmp_path)


def test_power_pattern_flips_every_cell_and_every_dout_bit():
    reads, _ = macro_gen.expected()
    rows = dict(macro_gen.INITIAL)
    rows.update(macro_gen.CORE_ROWS)
    words = {0x5555, 0xAAAA}
    for cycle, (write_row, data, read_row, _) in enumerate(macro_gen.CYCLES[:macro_gen.CHECKERBOARD.stop]):
        assert read_row is not None and read_row != write_row
        assert reads[cycle] in words and rows[write_row] in words
        assert data ^ rows[write_row] == 0xFFFF
        if cycle >= macro_gen.CHECKERBOARD.start:
            assert reads[cycle] ^ reads[cycle - 1] == 0xFFFF
        rows[write_row] = data
    assert len(macro_gen.CHECKERBOARD) * PERIOD == pytest.approx(TRIM_PERIOD)


def test_trim_clock_that_never_runs_fails(tmp_path):
    synthetic = Synthetic()
    synthetic.trim_clock = False
    synthetic.write(tmp_path)
    with pytest.raises(macro.WaveError, match="trim clock"):
        macro.figures(tmp_path)


def test_meters_that_miss_a_branch_fail(tmp_path):
    synthetic = Synthetic()
    synthetic.shares["trim"] = 0.0
    synthetic.write(tmp_path)
    with pytest.raises(macro.WaveError):
        macro.figures(tmp_path)


@pytest.mark.parametrize("drop", [0.009, -0.003])
def test_rail_drop_at_row_15(tmp_path, drop):
    synthetic = Synthetic()
    synthetic.rail_drop = drop
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["vssm_row15_drop_mv"] == pytest.approx(max(drop, 0) * 1e3, abs=0.1)


def write_cycles():
    return [index for index, (row, _, _, _) in enumerate(macro_gen.CYCLES) if row is not None]


@pytest.mark.parametrize("first, last, worst", [(-0.015, 0.010, -15), (0.010, -0.015, -15), (0.020, -0.005, 20)])
def test_mid_write_error_takes_the_largest_either_way(tmp_path, first, last, worst):
    cycles = write_cycles()
    synthetic = Synthetic()
    synthetic.vssm_writes = {cycles[1]: 0.25 + first, cycles[-2]: 0.25 + last}
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["vssm_mid_write_error_mv"] == pytest.approx(worst, abs=0.5)


@pytest.mark.parametrize("first, last, worst", [(0.030, -0.040, -40), (-0.040, 0.030, -40), (0.040, -0.030, 40)])
def test_rail_span_takes_the_largest_departure_either_way(tmp_path, first, last, worst):
    cycles = write_cycles()
    synthetic = Synthetic()
    synthetic.rail_bumps = {cycles[1]: first, cycles[-2]: last}
    synthetic.write(tmp_path)
    result = macro.figures(tmp_path)
    assert result["write_rail_span_mv"] == pytest.approx(worst, abs=0.5)
    assert result["rail_span_high_mv"] == pytest.approx(max(first, last) * 1e3, abs=0.5)
    assert result["rail_span_low_mv"] == pytest.approx(min(first, last) * 1e3, abs=0.5)
    assert result["vssm_mid_write_error_mv"] == pytest.approx(0, abs=0.5)


def test_rail_span_ignores_the_rail_outside_the_word_line(tmp_path):
    synthetic = Synthetic()
    synthetic.vreg_idle = 0.45
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["write_rail_span_mv"] == pytest.approx(0, abs=0.5)


def test_vreg_idle_level_before_the_switch(tmp_path):
    synthetic = Synthetic()
    synthetic.vreg_idle = 0.45
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["vreg_idle_level_mv"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("first, last, worst", [(0.45, 0.20, 200), (0.20, 0.45, 200), (0.23, 0.19, -60)])
def test_vreg_idle_level_takes_the_largest_either_way(tmp_path, first, last, worst):
    cycles = write_cycles()
    synthetic = Synthetic()
    synthetic.vreg_writes = {cycles[1]: first, cycles[-2]: last}
    synthetic.write(tmp_path)
    assert macro.figures(tmp_path)["vreg_idle_level_mv"] == pytest.approx(worst, abs=0.5)


def test_switch_that_never_closes_fails(tmp_path):
    Synthetic().write(tmp_path)
    path = tmp_path / "macro_wave.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    index = names.index(f"v({macro_gen.SWITCH_GATE})")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = "0.000000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(macro.WaveError):
        macro.figures(tmp_path)


def test_pattern_covers_the_specified_cases():
    walked = {data for row, data, _, _ in macro_gen.CYCLES if row in (0, 15) and bin(data).count("1") == 1}
    assert walked == {1 << bit for bit in range(16)}
    reads, rows = macro_gen.expected()
    read_rows = {read_row for _, _, read_row, _ in macro_gen.CYCLES}
    written_rows = {row for row, _, _, _ in macro_gen.CYCLES}
    assert {1, 2, 3} <= read_rows and {1, 2, 3} <= written_rows
    for row in range(1, 15):
        assert rows.get(row, 0) >> 15 & 1 == 0
        assert macro_gen.initial_bit(row, 15) == 0


def test_folded_columns_read_one():
    reads, _ = macro_gen.expected()
    for (_, _, read_row, _), word in zip(macro_gen.CYCLES, reads):
        if read_row in (2, 3):
            assert word & 0x0FFF == 0x0FFF


@pytest.mark.parametrize("name", ["macro_wave.dat", "macro_final.dat"])
def test_missing_output_fails(tmp_path, name):
    Synthetic().write(tmp_path)
    (tmp_path / name).unlink()
    run = subprocess.run([sys.executable, str(Path(macro.__file__)), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_garbled_output_fails(tmp_path):
    Synthetic().write(tmp_path)
    path = tmp_path / "macro_wave.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, str(Path(macro.__file__)), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_trip_is_the_mean_of_both_crossings(tmp_path):
    # The output lags by 30 mV each way, so either crossing alone is 30 mV off.
    synthetic = Synthetic()
    synthetic.trip, synthetic.trip_lag = 0.9, 0.03
    synthetic.write(tmp_path)
    result = macro.figures(tmp_path)
    assert result["sense_trip_v"] == pytest.approx(0.9, abs=1e-3)
    assert result["rbl_margin_mv"] == pytest.approx((1.5 - 0.9) * 1e3, abs=10)


def test_trip_output_that_never_falls_fails(tmp_path):
    synthetic = Synthetic()
    synthetic.trip_output = lambda time, so: np.full_like(time, VDD)
    synthetic.write(tmp_path)
    with pytest.raises(macro.WaveError, match="0 falling"):
        macro.figures(tmp_path)


def test_trip_output_rising_first_fails(tmp_path):
    synthetic = Synthetic()
    synthetic.trip_output = lambda time, so: VDD - so
    synthetic.write(tmp_path)
    with pytest.raises(macro.WaveError, match="rises before it falls"):
        macro.figures(tmp_path)
