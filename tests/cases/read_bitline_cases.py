"""Known-answer table for the read bitline bench's post script, written into a test's folder."""
from pathlib import Path

VDD = 1.98
COLUMNS = ["time", "v(clk)", "v(vdd)", "v(rwl1)", "v(strobe)", "v(rbl14)", "v(rail)", "v(trip_rbl)", "v(xtrip.so)"]

# BREAKPOINTS
# time (ns), clk, rwl1, strobe, rbl14, rail, so
# The first cycle reads a 0 from another row, so rbl14 falls while rwl1 stays low. The second
# reads row 1: rbl14 is 1.60 V before rwl1 rises, 1.88 V at its least inside the window and
# 1.70 V after the strobe falls. The spare inverter output falls at 6.5 ns and rises at 16 ns.
ROWS = [
    (0.0, 0, 0, 0, VDD, 0.0, VDD),
    (1.95, 0, 0, 0, VDD, 0.0, VDD),
    (2.05, VDD, 0, 0, VDD, 0.0, VDD),
    (2.4, VDD, 0, 0, 1.2, 0.36, VDD),
    (3.0, VDD, 0, VDD, 0.2, 0.30, VDD),
    (3.6, VDD, 0, 0, 0.1, 0.26, VDD),
    (6.45, VDD, 0, 0, 0.1, 0.25, VDD),
    (6.55, VDD, 0, 0, 0.1, 0.25, 0.0),
    (6.95, VDD, 0, 0, 0.1, 0.25, 0.0),
    (7.05, 0, 0, 0, 0.1, 0.25, 0.0),
    (8.0, 0, 0, 0, VDD, 0.02, 0.0),
    (11.0, 0, 0, 0, VDD, 0.02, 0.0),
    (11.95, 0, 0, 0, VDD, 0.02, 0.0),
    (12.05, VDD, 0, 0, 1.60, 0.02, 0.0),
    (12.2, VDD, 0, 0, VDD, 0.28, 0.0),
    (12.4, VDD, VDD, 0, VDD, 0.30, 0.0),
    (12.6, VDD, VDD, 0, 1.88, 0.29, 0.0),
    (13.0, VDD, VDD, VDD, 1.92, 0.27, 0.0),
    (13.4, VDD, VDD, VDD, 1.95, 0.26, 0.0),
    (13.6, VDD, VDD, 0, 1.96, 0.26, 0.0),
    (13.8, VDD, VDD, 0, 1.70, 0.26, 0.0),
    (14.0, VDD, VDD, 0, VDD, 0.26, 0.0),
    (15.95, VDD, VDD, 0, VDD, 0.25, 0.0),
    (16.05, VDD, VDD, 0, VDD, 0.25, VDD),
    (16.95, VDD, VDD, 0, VDD, 0.25, VDD),
    (17.05, 0, VDD, 0, VDD, 0.25, VDD),
    (17.3, 0, 0, 0, VDD, 0.05, VDD),
    (22.0, 0, 0, 0, VDD, 0.02, VDD),
]


def ramp(time):
    """Spare bitline in volts: 1.0 V at 0, 1.44 V at 11 ns and 1.0 V at 22 ns."""
    return 1.0 + 0.04 * (time if time <= 11 else 22 - time)


def write_known(folder):
    lines = [" ".join(COLUMNS)]
    for time, clk, rwl, strobe, bitline, rail, output in ROWS:
        values = [time * 1e-9, clk, VDD, rwl, strobe, bitline, rail, ramp(time), output]
        lines.append(" ".join(f"{value:.6e}" for value in values))
    path = Path(folder) / "read_bitline_wave.dat"
    path.write_text("\n".join(lines) + "\n")
    return path
