#!/usr/bin/env python3
"""Figures of the trim testbench from its wrdata tables in $SIGNOFF_DIR."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from waves import WaveError, column, crossings, post_main, read_table, value_at  # noqa: E402

SETTLE_BAND = 1e-3  # an eighth of a code step
CODE_BITS = 6


def settling_time(time, values, start, stop):
    """Time from start after which values stay within SETTLE_BAND of their value at stop."""
    final = value_at(time, values, stop)
    inside = (time > start) & (time < stop)
    outside = np.nonzero(np.abs(values[inside] - final) > SETTLE_BAND)[0]
    if outside.size == 0:
        return 0.0
    return float(time[inside][outside[-1]] - start)


def run_figures(table):
    time = column(table, "time")
    vdd = float(column(table, "v(vdd)")[-1])
    level = vdd / 2

    release = crossings(time, column(table, "v(rst_n)"), level, +1)
    if len(release) != 1:
        raise WaveError(f"{len(release)} rising edges of RST_N, expected one")
    release = float(release[0])
    busy_falls = [t for t in crossings(time, column(table, "v(trim_busy)"), level, -1) if t > release]
    if not busy_falls:
        raise WaveError("TRIM_BUSY never falls after reset release")
    done = busy_falls[0]

    # steps: each trim clock rising edge while the search runs, decided at the next falling edge
    search = column(table, "v(search)")
    clock = column(table, "v(trim_clk)")
    rises = [t for t in crossings(time, clock, level, +1) if release < t < done]
    falls = crossings(time, clock, level, -1)
    vssm = column(table, "v(vssm)")
    gate = column(table, "v(xvssm.g)")
    settle, gate_settle, decisions = [], [], []
    for rise in rises:
        if value_at(time, search, rise + 2e-9) < level:
            continue
        later = falls[falls > rise]
        if later.size == 0:
            raise WaveError(f"no trim clock falling edge after {rise:.4g} s")
        fall = float(later[0])
        settle.append(settling_time(time, vssm, rise, fall))
        gate_settle.append(settling_time(time, gate, rise, fall))
        decisions.append(value_at(time, vssm, fall))
    if not decisions:
        raise WaveError("the search made no step")

    code = 0
    for bit in range(CODE_BITS):
        if column(table, f"v(trim_code{bit})")[-1] > level:
            code |= 1 << bit
    return {
        "done_us": (done - release) * 1e6,
        "code": code,
        "fail": int(column(table, "v(trim_fail)")[-1] > level),
        "steps": len(decisions),
        "settle_ns": max(settle) * 1e9,
        "gate_settle_ns": max(gate_settle) * 1e9,
        "vssm_decided_mv": decisions[-1] * 1e3,
        "vreg_static_mv": float(column(table, "v(vreg)")[-1]) * 1e3,
    }


def figures(directory):
    return run_figures(read_table(Path(directory) / "trim_run.dat"))


def main():
    post_main("trim", figures)


if __name__ == "__main__":
    main()
