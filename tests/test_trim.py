import numpy as np
import pytest

import trim
from waves import WaveError

VDD = 1.8
STEP = 8e-3


def synthetic_run(release=1e-6, busy_fall=4.5e-6, steps=5, settle=5e-9, code=37):
    """A search of `steps` codes: each trim clock rise moves VSSM up a step as a linear ramp."""
    time = np.arange(0, 6e-6, 0.1e-9)
    period = 100e-9
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    first = 1.2e-6
    search = np.where((time >= first) & (time < first + steps * period), VDD, 0.0)
    vssm = np.full_like(time, 0.1)
    for step in range(steps):
        start = first + step * period
        ramp = np.clip((time - start) / settle, 0, 1)
        vssm = vssm + np.where(time >= start, STEP * ramp, 0.0)
    table = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(rst_n)": np.where(time >= release, VDD, 0.0),
        "v(trim_clk)": clock,
        "v(search)": search,
        "v(vssm)": vssm,
        "v(vreg)": vssm,
        "v(xvssm.g)": vssm + 0.5,
        "v(trim_busy)": np.where(time < busy_fall, VDD, 0.0),
        "v(trim_fail)": np.zeros_like(time),
    }
    for bit in range(6):
        table[f"v(trim_code{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_known_run():
    found = trim.run_figures(synthetic_run())
    assert found["done_us"] == pytest.approx(3.5, abs=1e-3)
    assert found["code"] == 37
    assert found["fail"] == 0
    assert found["steps"] == 5
    # the ramp of 8 mV in 5 ns leaves the 1 mV band 4.375 ns after the edge
    assert found["settle_ns"] == pytest.approx(4.375, abs=0.15)
    assert found["vssm_decided_mv"] == pytest.approx(100 + 5 * 8, abs=0.01)


def test_busy_that_never_falls_fails():
    with pytest.raises(WaveError):
        trim.run_figures(synthetic_run(busy_fall=10e-6))


def test_missing_run_fails(tmp_path):
    write(tmp_path / "trim_other.dat", synthetic_run())
    with pytest.raises(WaveError):
        trim.figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write(tmp_path / "trim_run.dat", synthetic_run())
    lines = (tmp_path / "trim_run.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "trim_run.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        trim.figures(tmp_path)


def test_file_read_from_directory(tmp_path):
    write(tmp_path / "trim_run.dat", synthetic_run(busy_fall=3.0e-6))
    assert trim.figures(tmp_path)["done_us"] == pytest.approx(2.0, abs=1e-3)


def test_release_after_busy_fall_fails():
    with pytest.raises(WaveError):
        trim.run_figures(synthetic_run(release=5e-6, busy_fall=4.5e-6))
