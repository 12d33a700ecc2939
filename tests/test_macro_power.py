import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import macro_gen
import macro_power
from test_macro import PERIOD, VDD, Synthetic, write_table
from waves import read_table

FIRST_EDGE = 20e-9  # Synthetic's first clock edge


def window_end():
    """Time of the clock edge that ends the power window in Synthetic's run."""
    return FIRST_EDGE + PERIOD * (macro_gen.IDLE_CYCLES + macro_gen.CHECKERBOARD.stop)


def power_run(directory, synthetic=None, tail=0.5 * PERIOD, coarse_window=None):
    """Synthetic's macro run cut as the power deck saves it: the last 250 ns up to half a cycle
    past the window. coarse_window keeps one time point in this many inside the window."""
    (synthetic or Synthetic()).write(directory)
    wave = read_table(directory / "macro_wave.dat")
    stop = window_end() + tail
    keep = (wave["time"] >= stop - macro_gen.POWER_SAVED_NS * 1e-9) & (wave["time"] <= stop)
    if coarse_window:
        start = window_end() - len(macro_gen.CHECKERBOARD_CYCLES) * PERIOD
        inside = np.nonzero((wave["time"] > start) & (wave["time"] < window_end()))[0]
        keep[inside[np.arange(len(inside)) % coarse_window != 0]] = False
    write_table(directory / "macro_power_wave.dat", {name: values[keep] for name, values in wave.items()})


def test_power_scales_with_current(tmp_path):
    synthetic = Synthetic()
    synthetic.current = 1.0e-3
    power_run(tmp_path, synthetic)
    result = macro_power.figures(tmp_path)
    assert result["power_mw"] == pytest.approx(1.8, rel=0.01)
    assert result["window_step_ps"] == pytest.approx(10, rel=0.01)
    assert result["trim_code"] == 27


@pytest.mark.parametrize("cycle, counted", [(-1, False), (0, True), (9, True), (10, False)])
def test_power_window_is_the_ten_checkerboard_cycles(tmp_path, cycle, counted):
    # 1 mA more through one cycle adds 0.1 mA to the window's mean only if the cycle is inside it.
    synthetic = Synthetic()
    synthetic.cycle_current = {macro_gen.CHECKERBOARD.start + cycle: 1e-3}
    power_run(tmp_path, synthetic)
    result = macro_power.figures(tmp_path)
    assert result["power_mw"] == pytest.approx(VDD * (0.5 + (0.1 if counted else 0.0)), rel=0.01)


def test_window_at_a_coarse_step_fails(tmp_path):
    # One point in ten inside the window is a 100 ps step, above the deck's 62.5 ps.
    power_run(tmp_path, coarse_window=10)
    with pytest.raises(macro_power.WaveError, match="steps up to 100 ps"):
        macro_power.figures(tmp_path)


@pytest.mark.parametrize("cycle", [0, 10])
def test_dout_off_the_pattern_fails(tmp_path, cycle):
    # A wrong DOUT bit in the lead or the last window cycle means the window is not the pattern's.
    synthetic = Synthetic()
    synthetic.flip = (cycle, 7)
    power_run(tmp_path, synthetic)
    with pytest.raises(macro_power.WaveError, match=f"pattern cycle {cycle} reads"):
        macro_power.figures(tmp_path)


def test_run_that_ends_at_the_window_edge_fails(tmp_path):
    power_run(tmp_path, tail=0.1 * PERIOD)
    with pytest.raises(macro_power.WaveError, match="ends at the edge"):
        macro_power.figures(tmp_path)


def test_missing_output_fails(tmp_path):
    run = subprocess.run([sys.executable, str(Path(macro_power.__file__)), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_garbled_output_fails(tmp_path):
    power_run(tmp_path)
    path = tmp_path / "macro_power_wave.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, str(Path(macro_power.__file__)), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
