#!/usr/bin/env python3
"""Power over the power row's window from the power deck's wrdata table in $SIGNOFF_DIR.

The power deck runs the macro deck's circuit and stimulus to half a cycle past the power window,
at a fine step from half a cycle before the lead cycle. Its saved span ends with the lead cycle,
the window's cycles and the clock edge that ends the window, so the edges are counted from the end.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import macro  # noqa: E402
import macro_gen  # noqa: E402
from waves import WaveError, column, crossings, post_main, read_table, value_at  # noqa: E402


def figures(directory):
    wave = read_table(Path(directory) / "macro_power_wave.dat")
    time = column(wave, "time")
    vdd = float(column(wave, "v(vdd)")[0])

    # The lead cycle, the window's cycles and the edge that ends the window, at one period
    edges = crossings(time, column(wave, "v(clk)"), vdd / 2, +1)
    needed = macro_gen.POWER_CYCLES + 1
    if len(edges) < needed:
        raise WaveError(f"{len(edges)} clock edges, the power window needs {needed}")
    edges = edges[-needed:]
    periods = np.diff(edges)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > 0.01 * period):
        raise WaveError("the clock edges of the power window are not evenly spaced")
    if time[-1] < edges[-1] + 0.25 * period:
        raise WaveError("the simulation ends at the edge that ends the power window")

    # DOUT through the lead and the window, as the pattern expects, places the window
    reads, _ = macro_gen.expected()
    for cycle in range(macro_gen.POWER_CYCLES):
        want = reads[cycle]
        got = macro.word_at(wave, edges[cycle] + macro.SAMPLE_SHARE * period, vdd)
        if got != want:
            raise WaveError(f"pattern cycle {cycle} reads {got:04x}, the pattern {want:04x}")

    start = edges[len(macro_gen.CHECKERBOARD_LEAD)]
    stop = edges[-1]
    inside = (time >= start - 0.5 * period) & (time <= stop)
    step = float(np.diff(time[inside]).max())
    if step > macro_gen.POWER_STEP_PS * 1e-12 * (1 + 1e-6):
        raise WaveError(f"the power window runs at steps up to {step * 1e12:.4g} ps, "
                        f"above {macro_gen.POWER_STEP_PS:g} ps")

    result = {}
    code = 0
    for bit in range(6):
        if value_at(time, column(wave, f"v(trim_code{bit})"), start) > vdd / 2:
            code |= 1 << bit
    result["trim_code"] = code
    result["trim_busy"] = int(value_at(time, column(wave, "v(trim_busy)"), start) > vdd / 2)
    result["window_step_ps"] = step * 1e12
    result.update(macro.window_power(wave, start, stop))
    return result


def main():
    post_main("macro_power", figures)


if __name__ == "__main__":
    main()
