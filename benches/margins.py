#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

import waves

SEARCH_FILE = "search.txt"
WRITES_FILE = "writes.txt"
WRITE_FILE = "write_margin.txt"
HOLD_FILE = "hold.txt"
CODE_BITS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]

# written value: swept bitline, q, qb
WRITE_CELLS = {
    "0": ("v(wbl14)", "v(xw14.q)", "v(xw14.qb)"),
    "1": ("v(wblb15)", "v(xw15.q)", "v(xw15.qb)"),
}
# data on the bitlines: q, qb
HOLD_CELLS = {
    "0": ("v(xh12.q)", "v(xh12.qb)"),
    "1": ("v(xh13.q)", "v(xh13.qb)"),
}

RAIL_TOLERANCE = 2e-3  # V, margin runs against the rail of the pulse
MIN_ROWS = 10
MIN_WRITES = 3
SETTLED = 0.5e-3  # V, pre-write VREG change between writes
BEFORE_WINDOW = 1.2e-9  # pre-write VREG is read this long before the word line rises


class MarginError(Exception):
    pass


def load(folder, name, columns):
    try:
        table = waves.read_table(os.path.join(folder, name))
        data = {column: waves.column(table, column) for column in ["time"] + list(columns)}
    except waves.WaveError as error:
        raise MarginError(str(error)) from None
    if len(data["time"]) < MIN_ROWS:
        raise MarginError(f"{name}: only {len(data['time'])} rows")
    if np.any(np.diff(data["time"]) < 0):
        raise MarginError(f"{name}: time runs backwards")
    return data


def code_at(data, when, level):
    code = 0
    for name in CODE_BITS:
        code = 2 * code + int(waves.value_at(data["time"], data[name], when) > level)
    return code


# CODE SEARCH

PROBE_START = 2.4e-9
PROBE_STOP = 1.4e-9


def max_between(time, values, start, stop):
    """Highest value over [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = [waves.value_at(time, values, start), waves.value_at(time, values, min(stop, time[-1]))]
    return max(list(values[inside]) + ends)

def trim_code(data):
    """First code whose decision reads high, from one transient that steps the code up by one
    a trim clock. A search that starts above code 0 must read low at its first decision."""
    time, clock, decision = data["time"], data["v(trim_clk)"], data["v(cmp)"]
    level = 0.5 * clock.max()
    if level < 0.3:
        raise MarginError("the trim clock never switched")
    falls = waves.crossings(time, clock, level, -1)
    rises = waves.crossings(time, clock, level, +1)
    start = code_at(data, falls[0], level) if falls.size else 0
    for step, fall in enumerate(falls):
        code = code_at(data, fall, level)
        if code != start + step:
            raise MarginError(f"code {code} at decision {step}: the code did not step up from {start}")
        # The deck's probe looks at the decision from 2.4 ns to 1.4 ns before the next rising
        # edge and stops the run there, so a slow decision counts only inside that window.
        later = rises[rises > fall]
        if later.size:
            opens, closes = later[0] - PROBE_START, later[0] - PROBE_STOP
        else:
            opens, closes = time[-1] - (PROBE_START - PROBE_STOP), time[-1]
        if closes < fall + 5e-9:
            raise MarginError(f"decision at code {code} was not held long enough to be read")
        if max_between(time, decision, opens, closes) > level:
            if step == 0 and start > 0:
                raise MarginError(f"the search started at code {start}, already above the trip point")
            return code
    raise MarginError(f"no decision read VSSM above the reference in {len(falls)} steps")


# MID-WRITE VSSM

def write_pulses(data):
    """Rise and fall of each write word-line pulse at half the supply."""
    time, wordline = data["time"], data["v(wwl15)"]
    level = 0.5 * float(np.median(data["v(vdd)"]))
    falls = waves.crossings(time, wordline, level, -1)
    pulses = []
    for rise in waves.crossings(time, wordline, level, +1):
        after = falls[falls > rise]
        if not after.size:
            raise MarginError("a write word line did not fall before the end of the run")
        pulses.append((rise, after[0]))
    if not pulses:
        raise MarginError("no write word-line pulse")
    return pulses


def mid_write(data):
    """Rail at the switch at the middle of each write word-line pulse, with the reference, the
    code and VREG just before the window."""
    time = data["time"]
    level = 0.5 * float(np.median(data["v(vdd)"]))
    writes = []
    for rise, fall in write_pulses(data):
        middle = 0.5 * (rise + fall)
        writes.append((waves.value_at(time, data["v(vssm)"], middle),
                       waves.value_at(time, data["v(vref_src)"], middle),
                       code_at(data, middle, level),
                       waves.value_at(time, data["v(vreg)"], rise - BEFORE_WINDOW)))
    return writes


# RAIL OF THE PULSE

def pulse_rails(data):
    """Lowest rail of the middle cell of row 15 while its word line stands above 90% of the
    supply and the footer is off, and highest rail at the switch or at that cell while the footer is off. Both are taken
    on the simulator's own points, as the deck takes them for the margin run."""
    supply = float(np.median(data["v(vdd)"]))
    footer_off = data["v(railb)"] < 0.5 * supply
    word_high = footer_off & (data["v(wwl15)"] > 0.9 * supply)
    if not word_high.any():
        raise MarginError("the footer was never off while the write word line was high")
    lowest = float(data["v(s7)"][word_high].min())
    highest = float(max(data["v(vssm)"][footer_off].max(), data["v(s7)"][footer_off].max()))
    return lowest, highest


def worst_error(writes):
    """Signed VSSM error of the write farthest from its reference."""
    errors = [vssm - reference for vssm, reference, _, _ in writes]
    return max(errors, key=abs)


def settled_write(writes):
    """Number of the first write, at least the MIN_WRITES-th, whose pre-write VREG lies within
    SETTLED of the one before it."""
    if len(writes) < MIN_WRITES:
        raise MarginError(f"{len(writes)} writes, at least {MIN_WRITES} are needed")
    before = [vreg for _, _, _, vreg in writes]
    for number in range(MIN_WRITES, len(before) + 1):
        if abs(before[number - 1] - before[number - 2]) < SETTLED:
            return number
    raise MarginError(f"pre-write VREG still moved {1e3 * abs(before[-1] - before[-2]):.2f} mV at the last write")


# WRITE MARGIN

def flip_voltage(bitline, node, node_bar):
    """Bitline voltage at which the stored value first changes sign along the ramp."""
    difference = np.asarray(node, float) - np.asarray(node_bar, float)
    bitline = np.asarray(bitline, float)
    start = np.sign(difference[0])
    if start == 0:
        raise MarginError("cell holds no value at the start of the ramp")
    changed = np.nonzero(np.sign(difference) != start)[0]
    if changed.size == 0:
        raise MarginError("cell never flipped within the ramp")
    after = changed[0]
    before = after - 1
    fraction = difference[before] / (difference[before] - difference[after])
    return bitline[before] + fraction * (bitline[after] - bitline[before])


def write_margins(data):
    return {value: flip_voltage(data[bitline], data[node], data[node_bar])
            for value, (bitline, node, node_bar) in WRITE_CELLS.items()}


# HOLD MARGIN

def butterfly_lobes(curve_q, curve_qb):
    """Sides of the largest squares in the two lobes of a butterfly.

    curve_q holds (q, qb) with q forced, curve_qb holds (q, qb) with qb forced.
    Both curves are rotated by 45 degrees, where the diagonal of a square between
    two falling curves is their vertical distance.
    """
    lines = []
    for q, qb in (curve_q, curve_qb):
        q = np.asarray(q, float)
        qb = np.asarray(qb, float)
        u = (q - qb) / math.sqrt(2)
        v = (q + qb) / math.sqrt(2)
        order = np.argsort(u, kind="stable")
        u, index = np.unique(u[order], return_index=True)
        lines.append((u, v[order][index]))
    (u_a, v_a), (u_b, v_b) = lines
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not high > low:
        raise MarginError("butterfly curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)
    return gap.max() / math.sqrt(2), (-gap).max() / math.sqrt(2)


def forced_span(values, supply):
    """A forced node must sweep the whole supply, or the butterfly is cut short."""
    return values.min() < 0.05 * supply and values.max() > 0.95 * supply


def hold_margins(data, supply):
    """Butterfly lobes of each hold cell, q forced first and qb forced after it."""
    forced_q = data["v(forceq)"] > 0.5
    forced_qb = data["v(forceqb)"] > 0.5
    if forced_q.sum() < MIN_ROWS or forced_qb.sum() < MIN_ROWS:
        raise MarginError("the hold run has no forced phase for q or for qb")
    lobes = {}
    for value, (q, qb) in HOLD_CELLS.items():
        if not forced_span(data[q][forced_q], supply) or not forced_span(data[qb][forced_qb], supply):
            raise MarginError(f"hold cell with data {value}: a storage node was not swept rail to rail")
        lobes[value] = butterfly_lobes((data[q][forced_q], data[qb][forced_q]),
                                       (data[q][forced_qb], data[qb][forced_qb]))
    return lobes


def check_rail(data, expected, name, column="v(rail)"):
    rail = data[column]
    if np.max(np.abs(rail - expected)) > RAIL_TOLERANCE:
        raise MarginError(f"{name}: rail at {1e3 * np.median(rail):.1f} mV, the pulse's rail is {1e3 * expected:.1f} mV")


def measure(folder):
    search = load(folder, SEARCH_FILE, ["v(trim_clk)", "v(cmp)", "v(vssm)"] + CODE_BITS)
    code = trim_code(search)

    writes_data = load(folder, WRITES_FILE, ["v(wwl15)", "v(railb)", "v(vssm)", "v(s7)", "v(vreg)", "v(vref_src)", "v(vdd)"] + CODE_BITS)
    writes = mid_write(writes_data)
    settled = settled_write(writes)
    for _, _, applied, _ in writes:
        if applied != code:
            raise MarginError(f"writes ran at code {applied}, the search found {code}")
    supply = float(np.median(writes_data["v(vdd)"]))

    lowest, highest = pulse_rails(writes_data)
    widths = [fall - rise for rise, fall in write_pulses(writes_data)]

    ramp = load(folder, WRITE_FILE, ["v(rail)"] + [name for cell in WRITE_CELLS.values() for name in cell])
    check_rail(ramp, lowest, WRITE_FILE)
    flips = write_margins(ramp)

    hold_columns = ["v(forceq)", "v(forceqb)", "v(rail_hold)"] + [name for cell in HOLD_CELLS.values() for name in cell]
    hold = load(folder, HOLD_FILE, hold_columns)
    check_rail(hold, highest, HOLD_FILE, "v(rail_hold)")
    lobes = hold_margins(hold, supply)

    # A flip at code 0 is what the trim logic reports as TRIM_FAIL, and the writes still use code 0.
    figures = {"trim_code": code, "trim_fail": int(code == 0), "writes": len(writes), "settled_write": settled}
    figures["vssm_mid_first_mv"] = 1e3 * writes[0][0]
    figures["vssm_mid_last_mv"] = 1e3 * writes[-1][0]
    figures["vssm_error_mv"] = 1e3 * worst_error(writes)
    figures["vssm_pulse_low_mv"] = 1e3 * lowest
    figures["vssm_pulse_peak_mv"] = 1e3 * highest
    figures["write_window_min_ns"] = 1e9 * min(widths)
    figures["write_window_max_ns"] = 1e9 * max(widths)
    for value, flip in flips.items():
        figures[f"write_margin_{value}_mv"] = 1e3 * flip
    figures["write_margin_mv"] = 1e3 * min(flips.values())
    for data, pair in lobes.items():
        figures[f"hold_margin_{data}_mv"] = 1e3 * min(pair)
    figures["hold_margin_mv"] = 1e3 * min(min(pair) for pair in lobes.values())
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("margins: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
