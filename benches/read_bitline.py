#!/usr/bin/env python3
"""Figures of the read bitline testbench from its wrdata tables in $SIGNOFF_DIR."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from waves import (WaveError, column, crossings, crossings_between, minimum_between, post_main,  # noqa: E402
                   read_table, sense_trip)

CYCLES = 2  # row 1 is written in the first and read in the second


def read_window(wave):
    """Span of the last cycle from the read word line rising to the strobe falling."""
    time = column(wave, "time")
    vdd = float(column(wave, "v(vdd)")[0])
    edges = crossings(time, column(wave, "v(clk)"), vdd / 2, +1)
    if len(edges) != CYCLES:
        raise WaveError(f"{len(edges)} rising clock edges, the bench makes {CYCLES}")
    start, stop = edges[-1], time[-1]
    opened = crossings_between(time, column(wave, "v(rwl1)"), vdd / 2, +1, start, stop)
    closed = crossings_between(time, column(wave, "v(strobe)"), vdd / 2, -1, start, stop)
    if len(opened) != 1 or len(closed) != 1:
        raise WaveError(f"{len(opened)} read word line rises and {len(closed)} strobe falls in the read cycle")
    if closed[0] < opened[0]:
        raise WaveError("the strobe falls before the read word line rises")
    return opened[0], closed[0]


def figures(directory):
    wave = read_table(Path(directory) / "read_bitline_wave.dat")
    time = column(wave, "time")
    trip = sense_trip(wave)
    start, stop = read_window(wave)
    low = minimum_between(time, column(wave, "v(rbl14)"), start, stop)
    inside = (time >= start) & (time <= stop)
    return {
        "sense_trip_v": trip,
        "rbl_low_v": low,
        "rail_peak_mv": float(column(wave, "v(rail)")[inside].max()) * 1e3,
        "rbl_margin_mv": (low - trip) * 1e3,
    }


def main():
    post_main("read_bitline", figures)


if __name__ == "__main__":
    main()
