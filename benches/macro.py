#!/usr/bin/env python3
"""Figures of the macro testbench from its wrdata tables in $SIGNOFF_DIR."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import macro_gen  # noqa: E402
from waves import (WaveError, column, crossings, crossings_between, mean_between,  # noqa: E402
                   minimum_between, post_main, read_table, sense_trip, value_at)

SAMPLE_SHARE = 0.95  # DOUT is compared just before the next rising edge


def pattern_edges(wave, vdd):
    time = column(wave, "time")
    edges = crossings(time, column(wave, "v(clk)"), vdd / 2, +1)
    needed = macro_gen.IDLE_CYCLES + len(macro_gen.CYCLES)
    if len(edges) < needed:
        raise WaveError(f"{len(edges)} clock edges, the pattern needs {needed}")
    edges = edges[macro_gen.IDLE_CYCLES:needed]
    period = float(edges[1] - edges[0])
    return edges, period


def word_at(wave, when, vdd, prefix="v(dout"):
    time = column(wave, "time")
    word = 0
    for bit in range(16):
        if value_at(time, column(wave, f"{prefix}{bit})"), when) > vdd / 2:
            word |= 1 << bit
    return word


def window_power(wave, start, stop):
    """Power into each supply branch and in all over [start, stop], which must be one trim period.

    Each supply branch has its own meter. The references count with the regulator. The window
    is one whole trim period, so the trim logic, which draws at trim clock edges, and the
    comparator's sampling and holding halves each count once.
    """
    time = column(wave, "time")
    vdd = float(column(wave, "v(vdd)")[0])
    ticks = crossings(time, column(wave, "v(trim_clk)"), vdd / 2, +1)
    if len(ticks) < 2:
        raise WaveError(f"{len(ticks)} trim clock rising edges, the power window needs a trim period")
    trim_period = float(ticks[-1] - ticks[-2])
    inside = [tick for tick in ticks if start <= tick < stop]
    if len(inside) != 1 or abs((stop - start) - trim_period) > 0.01 * trim_period:
        raise WaveError(f"the power window of {(stop - start) * 1e9:.4g} ns holds {len(inside)} trim clock "
                        f"edges, it must be one trim period of {trim_period * 1e9:.4g} ns")
    supply = column(wave, "v(vdd)")
    references = (column(wave, "v(ladder_src)") * column(wave, "i(vladder)")
                  + column(wave, "v(vssm_src)") * column(wave, "i(vvssm)"))
    result = {}
    total = 0.0
    for name in macro_gen.BRANCHES:
        branch = supply * column(wave, f"i(vm{name})")
        if name == "regulator":
            branch = branch - references
        power = mean_between(time, branch, start, stop) * 1e3
        result[f"power_{name}_mw"] = power
        total += power
    source = mean_between(time, -supply * column(wave, "i(vvdd)") - references, start, stop) * 1e3
    if abs(source - total) > 1e-3 * max(abs(source), 1e-3):
        raise WaveError(f"the branch meters give {total:.4g} mW, the supply {source:.4g} mW")
    result["power_mw"] = total
    return result


def figures(directory):
    directory = Path(directory)
    wave = read_table(directory / "macro_wave.dat")
    final = read_table(directory / "macro_final.dat")

    time = column(wave, "time")
    vdd = float(column(wave, "v(vdd)")[0])
    edges, period = pattern_edges(wave, vdd)
    reads, rows = macro_gen.expected()
    result = {}

    # TRIM STATE AT THE FIRST PATTERN EDGE
    code = 0
    for bit in range(6):
        if value_at(time, column(wave, f"v(trim_code{bit})"), edges[0]) > vdd / 2:
            code |= 1 << bit
    result["trim_code"] = code
    result["trim_busy_at_start"] = int(value_at(time, column(wave, "v(trim_busy)"), edges[0]) > vdd / 2)
    result["trim_fail"] = int(value_at(time, column(wave, "v(trim_fail)"), edges[0]) > vdd / 2)

    # DOUT AGAINST THE PATTERN
    failed = 0
    for cycle, want in enumerate(reads):
        if want is None:
            continue
        got = word_at(wave, edges[cycle] + SAMPLE_SHARE * period, vdd)
        failed += bin(got ^ want).count("1")

    # CELL CONTENTS AT THE END
    final_time = column(final, "time")
    for row, column_index in macro_gen.real_cells():
        node = f"v({macro_gen.storage_node(row, column_index, 'q')})"
        stored = column(final, node)[-1] > vdd / 2
        want = rows[row] >> column_index & 1 if row in rows else macro_gen.initial_bit(row, column_index)
        failed += int(stored != bool(want))
    if final_time[-1] < edges[-1] + 0.5 * period:
        raise WaveError("the simulation ends before the last cycle")
    result["bits_failed"] = failed

    # ACCESS: CLK TO THE LAST 50% CROSSING OF A CHANGING DOUT
    access = 0.0
    previous = None
    for cycle, (_, _, read_row, _) in enumerate(macro_gen.CYCLES):
        want = reads[cycle]
        if read_row is not None and previous is not None and want != previous:
            start, stop = edges[cycle], edges[cycle] + period
            for bit in range(16):
                if (want ^ previous) >> bit & 1 == 0:
                    continue
                direction = +1 if want >> bit & 1 else -1
                dout = column(wave, f"v(dout{bit})")
                found = crossings_between(time, dout, vdd / 2, direction, start, stop)
                last = found[-1] if found else stop
                access = max(access, last - start)
        if read_row is not None:
            previous = want
    result["access_ns"] = access * 1e9

    # READ BITLINES THAT MUST STAY HIGH
    trip = sense_trip(wave)
    strobe = column(wave, "v(xdut.strobe)")
    margin = None
    for cycle, (_, _, read_row, _) in enumerate(macro_gen.CYCLES):
        if read_row is None:
            continue
        start, stop = edges[cycle], edges[cycle] + period
        rwl = column(wave, f"v(xdut.rwl{read_row})")
        opened = crossings_between(time, rwl, vdd / 2, +1, start, stop)
        closed = crossings_between(time, strobe, vdd / 2, -1, start, stop)
        if not opened or not closed:
            raise WaveError(f"cycle {cycle}: no read word line or strobe edge")
        for bit in range(16):
            if reads[cycle] >> bit & 1:
                low = minimum_between(time, column(wave, f"v(xdut.rbl{bit})"), opened[0], closed[-1])
                margin = low - trip if margin is None else min(margin, low - trip)
    result["sense_trip_v"] = trip
    result["rbl_margin_mv"] = margin * 1e3

    # POWER OVER THE CHECKERBOARD CYCLES
    result.update(window_power(wave, edges[macro_gen.CHECKERBOARD.start], edges[macro_gen.CHECKERBOARD.stop]))

    # VSSM AT MID-WRITE AND WINDOW WIDTHS
    widths = []
    vssm = column(wave, "v(xdut.vssm)")
    far = column(wave, f"v({macro_gen.RAIL_FAR})")
    reference = column(wave, "v(vssm_src)")
    vreg = column(wave, "v(xdut.vreg)")
    switch = column(wave, f"v({macro_gen.SWITCH_GATE})")
    drop = 0.0
    errors = []
    departures = []
    idle_levels = []
    for cycle, (write_row, _, _, _) in enumerate(macro_gen.CYCLES):
        if write_row is None:
            continue
        start, stop = edges[cycle], edges[cycle] + period
        wwl = column(wave, f"v(xdut.wwl{write_row})")
        rise = crossings_between(time, wwl, vdd / 2, +1, start, stop)
        fall = crossings_between(time, wwl, vdd / 2, -1, start, stop)
        if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
            raise WaveError(f"cycle {cycle}: write word line does not make one pulse")
        widths.append(fall[0] - rise[0])
        middle = (rise[0] + fall[0]) / 2
        result[f"vssm_mid_c{cycle}_mv"] = value_at(time, vssm, middle) * 1e3
        errors.append((value_at(time, vssm, middle) - value_at(time, reference, middle)) * 1e3)
        if write_row == 15:
            drop = max(drop, value_at(time, vssm, middle) - value_at(time, far, middle))

        # The rail is judged wherever the written word line stands above 90% of VDD, and VREG as
        # the switch gate passes 10% of VDD on its way up, before the switch conducts.
        top = (time >= start) & (time <= stop) & (wwl > 0.9 * vdd)
        if not top.any():
            raise WaveError(f"cycle {cycle}: write word line never reaches 90% of VDD")
        departures.append(vssm[top] - reference[top])
        closing = crossings_between(time, switch, 0.1 * vdd, +1, start, rise[0])
        if len(closing) != 1:
            raise WaveError(f"cycle {cycle}: {len(closing)} rising switch gate edges before the word line")
        idle_levels.append((value_at(time, vreg, closing[0]) - value_at(time, vssm, middle)) * 1e3)
    result["write_window_max_ns"] = max(widths) * 1e9
    result["write_window_min_ns"] = min(widths) * 1e9
    result["vssm_row15_drop_mv"] = drop * 1e3
    result["vssm_mid_write_error_mv"] = max(errors, key=abs)
    highest = max(float(departure.max()) for departure in departures)
    lowest = min(float(departure.min()) for departure in departures)
    result["rail_span_high_mv"] = highest * 1e3
    result["rail_span_low_mv"] = lowest * 1e3
    result["write_rail_span_mv"] = max(highest, lowest, key=abs) * 1e3
    result["vreg_idle_level_mv"] = max(idle_levels, key=abs)
    return result


def main():
    post_main("macro", figures)


if __name__ == "__main__":
    main()
