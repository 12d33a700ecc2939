import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import failure, law, margin, vssm_error  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FIT = ROOT / "model" / "fit.py"
VDD = 1.8


# LAW

def test_law_recovers_a_cubic():
    codes = np.arange(64)
    vssm = 0.05 + 4e-3 * codes + 3e-5 * codes ** 2 - 1e-7 * codes ** 3
    rail = law.fit(codes, vssm)
    assert rail.coefficients == pytest.approx([0.05, 4e-3, 3e-5, -1e-7], rel=1e-6, abs=1e-12)
    assert float(rail(34)) == pytest.approx(0.05 + 0.136 + 0.03468 - 0.0039304, abs=1e-9)


def test_law_leaves_out_codes_below_the_floor():
    codes = np.arange(64)
    vssm = 6e-3 * (codes - 10.0)
    vssm[:12] = 0.001
    rail = law.fit(codes, vssm)
    assert rail.first == 16
    assert float(rail(40)) == pytest.approx(0.18, abs=1e-9)


def test_trimmed_code_is_the_first_above_the_reference():
    vssm = np.array([0.1, 0.2, 0.249, 0.251, 0.3, 0.24])
    assert law.trimmed_code(np.arange(6), vssm, 0.25) == 3


def test_no_code_above_the_reference_fails():
    with pytest.raises(law.LawError):
        law.trimmed_code(np.arange(4), np.array([0.1, 0.2, 0.22, 0.24]), 0.25)


def test_law_with_too_few_regulating_codes_fails():
    with pytest.raises(law.LawError):
        law.fit(np.arange(6), np.full(6, 0.01))


# MARGIN LINES

LOW = np.array([0.79, 0.80, 0.81, 0.82, 0.78])


def test_line_through_two_codes():
    high = LOW[::-1] * 1.0 + 0.02
    line = margin.fit(0.20, LOW, 0.30, high, VDD)
    assert line.mean_slope == pytest.approx(0.2, rel=1e-9)
    assert float(line.mean(0.25)) == pytest.approx(0.81, abs=1e-12)
    assert line.sigma0 == pytest.approx(np.std(LOW, ddof=1), rel=1e-12)
    assert line.sigma_slope == pytest.approx(0.0, abs=1e-9)


def test_sigma_slope_and_supply_term():
    high = 0.8 + 2 * (LOW - 0.8)
    line = margin.fit(0.20, LOW, 0.30, high, VDD)
    assert line.sigma_slope == pytest.approx(10 * np.std(LOW, ddof=1), rel=1e-9)
    line.mean_supply = 0.5
    assert float(line.mean(0.20, VDD + 0.2)) == pytest.approx(0.8 + 0.1, abs=1e-12)


def test_agreement_with_a_known_answer():
    offsets = np.array([-0.01, 0.0, 0.01, 0.02, -0.02])
    low, trim, high = 0.80 + offsets, 0.83 + offsets, 0.84 + offsets
    predicted, error, standard_error = margin.agreement(0.2, 0.3, 0.25, low, trim, high)
    assert predicted == pytest.approx(0.82, abs=1e-12)
    assert error == pytest.approx(100 * (0.82 - 0.83) / 0.83, rel=1e-9)
    assert standard_error == pytest.approx(0.0, abs=1e-9)


def test_agreement_standard_error_from_pairs():
    low = np.array([0.80, 0.80, 0.80, 0.80])
    high = np.array([0.84, 0.84, 0.84, 0.84])
    trim = np.array([0.81, 0.83, 0.81, 0.83])
    _, error, standard_error = margin.agreement(0.2, 0.3, 0.25, low, trim, high)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert standard_error == pytest.approx(100 * np.std([0.01, -0.01, 0.01, -0.01], ddof=1) / 2 / 0.82, rel=1e-9)


def test_unpaired_or_short_samples_fail():
    with pytest.raises(margin.MarginError):
        margin.agreement(0.2, 0.3, 0.25, LOW, LOW[:4], LOW)
    with pytest.raises(margin.MarginError):
        margin.fit(0.2, LOW[:2], 0.3, LOW[:2], VDD)
    with pytest.raises(margin.MarginError):
        margin.fit(0.2, LOW, 0.2, LOW, VDD)


# TAILS

def test_tail_against_tables():
    # Q(3) = 1.3499e-3, Q(6) = 9.8659e-10, Q(40) = 3.6558e-350
    assert float(failure.log10_tail(3.0)) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert float(failure.log10_tail(6.0)) == pytest.approx(math.log10(9.8659e-10), abs=1e-4)
    assert float(failure.log10_tail(40.0)) == pytest.approx(-350 + math.log10(3.6558), abs=1e-3)


def test_sigma_count_takes_the_rail_error():
    line = margin.Line(0.25, 0.6, 0.5, 0.01, 0.0, VDD)
    assert float(failure.sigma_count(line, 0.25)) == pytest.approx(60.0)
    # 0.02 V of sigma on the rail through a slope of 0.5 adds 0.01 V in quadrature
    assert float(failure.sigma_count(line, 0.25, 0.0, 0.02)) == pytest.approx(0.6 / math.hypot(0.01, 0.01))
    assert float(failure.sigma_count(line, 0.25, -0.02, 0.0)) == pytest.approx(59.0)


def test_sum_of_probabilities():
    assert float(failure.log10_sum(-3.0, -3.0)) == pytest.approx(-3 + math.log10(2))


def test_rail_error_adds_noise_in_quadrature():
    mean, sigma = vssm_error.error("ss_cold", 1e-3)
    assert mean == pytest.approx(-0.2e-3)
    assert sigma == pytest.approx(math.hypot(1.8e-3, 1e-3))
    with pytest.raises(vssm_error.VssmErrorError):
        vssm_error.error("nokit_corner", 1e-4)


# BENCH OUTPUT

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def step(ramp, trip, start_high):
    """Node that stays at one rail until the ramp falls through trip, then jumps."""
    high = ramp > trip
    return np.where(high == start_high, VDD, 0.0)


def write_case(folder, trips0, trips1, name="write_trim.txt"):
    time = np.linspace(0, 1.5e-6, 1501)
    ramp = np.clip(VDD - 1.5e6 * (time - 0.25e-6), 0, VDD)
    columns = {"time": time, "v(ramp)": ramp}
    for i in range(bench.CELLS):
        q = np.where(ramp > trips0[i], VDD, 0.0)
        columns[f"v(xw0_{i}.q)"] = q
        columns[f"v(xw0_{i}.qb)"] = VDD - q
        qb = np.where(ramp > trips1[i], VDD, 0.0)
        columns[f"v(xw1_{i}.q)"] = VDD - qb
        columns[f"v(xw1_{i}.qb)"] = qb
    write_table(folder / name, columns)


def test_write_flips_known(tmp_path):
    trips0 = 0.70 + 0.01 * np.arange(bench.CELLS)
    trips1 = 0.90 - 0.01 * np.arange(bench.CELLS)
    write_case(tmp_path, trips0, trips1)
    flips = bench.write_flips(tmp_path, "write_trim.txt", VDD)
    assert flips["0"] == pytest.approx(list(trips0), abs=2e-3)
    assert flips["1"] == pytest.approx(list(trips1), abs=2e-3)


def rewrite_table(path, edit):
    """Apply edit(header, rows) to a whitespace table and write it back."""
    text = path.read_text().splitlines()
    header = text[0].split()
    rows = [line.split() for line in text[1:]]
    edit(header, rows)
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")


def swap_columns(path, first, second, value=None):
    def edit(header, rows):
        a, b = header.index(first), header.index(second)
        for row in rows:
            row[a], row[b] = (row[b], row[a]) if value is None else (value, value)
    rewrite_table(path, edit)


def flat_case(tmp_path):
    """A case in which every cell of both writes flips as the ramp passes 0.8 V."""
    trips = np.full(bench.CELLS, 0.8)
    write_case(tmp_path, trips, trips)


def test_cell_already_written_flips_at_vdd(tmp_path):
    flat_case(tmp_path)
    swap_columns(tmp_path / "write_trim.txt", "v(xw0_3.q)", "v(xw0_3.qb)")
    flips = bench.write_flips(tmp_path, "write_trim.txt", VDD)
    assert flips["0"][3] == pytest.approx(VDD)
    assert flips["0"][2] == pytest.approx(0.8, abs=2e-3)
    assert flips["at_start"] == 1


def test_cell_holding_no_value_fails(tmp_path):
    flat_case(tmp_path)
    swap_columns(tmp_path / "write_trim.txt", "v(xw1_5.q)", "v(xw1_5.qb)", value="9.0000000e-01")
    with pytest.raises(bench.BenchError):
        bench.write_flips(tmp_path, "write_trim.txt", VDD)


def set_column(path, name, values):
    def edit(header, rows):
        column = header.index(name)
        for row, value in zip(rows, values):
            row[column] = f"{value:.7e}"
    rewrite_table(path, edit)


def test_cell_near_balance_at_start_that_is_written_counts(tmp_path):
    flat_case(tmp_path)
    path = tmp_path / "write_trim.txt"
    time = np.linspace(0, 1.5e-6, 1501)
    ramp = np.clip(VDD - 1.5e6 * (time - 0.25e-6), 0, VDD)
    # Cell 6 of the writes of 0 starts 0.1 V on its old side and crosses to the written 0 as the
    # ramp passes 1.2 V; cell 4 starts 0.1 V on the written side.
    set_column(path, "v(xw0_6.q)", np.where(ramp > 1.2, 0.85, 0.0))
    set_column(path, "v(xw0_6.qb)", np.where(ramp > 1.2, 0.75, VDD))
    set_column(path, "v(xw0_4.q)", np.where(ramp > 1.2, 0.75, 0.0))
    set_column(path, "v(xw0_4.qb)", np.where(ramp > 1.2, 0.85, VDD))
    flips = bench.write_flips(tmp_path, "write_trim.txt", VDD)
    assert flips["0"][6] == pytest.approx(1.2, abs=2e-3)
    assert flips["0"][4] == pytest.approx(VDD)
    assert flips["0"][5] == pytest.approx(0.8, abs=2e-3)
    assert flips["at_start"] == 1


def test_cell_near_balance_at_start_left_unwritten_fails(tmp_path):
    flat_case(tmp_path)
    path = tmp_path / "write_trim.txt"
    set_column(path, "v(xw1_2.q)", np.full(1501, 0.85))
    set_column(path, "v(xw1_2.qb)", np.full(1501, 0.75))
    with pytest.raises(bench.BenchError):
        bench.write_flips(tmp_path, "write_trim.txt", VDD)


def test_write_output_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.write_flips(tmp_path, "write_trim.txt", VDD)
    write_case(tmp_path, np.full(bench.CELLS, 0.8), np.full(bench.CELLS, 0.8))
    path = tmp_path / "write_trim.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError):
        bench.write_flips(tmp_path, "write_trim.txt", VDD)


def test_ramp_that_stops_short_fails(tmp_path):
    write_case(tmp_path, np.full(bench.CELLS, 0.8), np.full(bench.CELLS, 0.8))
    path = tmp_path / "write_trim.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:900]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.write_flips(tmp_path, "write_trim.txt", VDD)


def test_worst_error_in_both_orders():
    assert bench.worst({"0": 3.0, "1": -7.0}) == ("1", -7.0)
    assert bench.worst({"1": -7.0, "0": 3.0}) == ("1", -7.0)
    assert bench.worst({"0": -2.0, "1": 5.0}) == ("1", 5.0)
    assert bench.worst({"1": 5.0, "0": -2.0}) == ("1", 5.0)
    with pytest.raises(bench.BenchError):
        bench.worst({})


def test_noise_line():
    assert bench.noise_rms("x\nonoise_total = 1.3181004042e-04\n") == pytest.approx(1.3181e-4, rel=1e-4)
    for log in ["no noise here\n", "onoise_total = nan\n", "onoise_total = 1e-4\nonoise_total = 2e-4\n"]:
        with pytest.raises(bench.BenchError):
            bench.noise_rms(log)


def test_law_table_must_hold_every_code(tmp_path):
    codes = np.arange(64)
    write_table(tmp_path / "law.txt", {"v-sweep": codes, "v(vssm)": 0.005 * codes, "v(vreg)": 0.005 * codes})
    assert bench.law_table(tmp_path, VDD)[0][-1] == 63
    write_table(tmp_path / "law.txt", {"v-sweep": codes[:40], "v(vssm)": 0.005 * codes[:40],
                                       "v(vreg)": 0.005 * codes[:40]})
    with pytest.raises(bench.BenchError):
        bench.law_table(tmp_path, VDD)


def test_mismatch_header():
    text = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    sampled = bench.mismatch_header(text, 7).splitlines()
    assert sampled[1] == ".param MC_MM_SWITCH=1"
    assert sampled[2] == ".option seed=7"
    assert sum(line.startswith(".option seed") for line in sampled) == 1
    with pytest.raises(bench.BenchError):
        bench.mismatch_header("* tt\n.temp 27\n", 7)


# MAKE MODEL

def record(corner, supply, slope=0.2):
    rng = np.random.default_rng(3)
    offsets = rng.normal(0, 0.01, 10)
    codes = np.arange(64)
    vssm = 0.05 + 6e-3 * codes
    low, trim, high = 0.17, 0.25, 0.33
    base = 0.8 + 0.5 * (supply - 1.8)
    write = {name: {value: list(base + slope * (level - 0.25) + offsets) for value in "01"}
             for name, level in (("low", low), ("trim", trim), ("high", high))}
    hold = {name: list(0.6 - 0.4 * (level - 0.25) + offsets) for name, level in (("low", low), ("high", high))}
    return {"generator": "benches/model.py", "corner": corner, "supply": supply, "temp": 27, "reference": 0.25,
            "code": 34, "k": 12, "law": {"code": codes.tolist(), "vssm": vssm.tolist()},
            "levels": {"low": low, "trim": trim, "high": high}, "write": write, "hold": hold,
            "noise_rms": 1.3e-4}


def runs(folder):
    paths = []
    for corner, supply in [("tt", 1.8), ("ss_cold", 1.6), ("sf_cold", 1.6), ("fs_hot", 1.6), ("ff_hot", 1.98),
                           ("tt", 1.6), ("tt", 1.98)]:
        path = folder / f"{corner}_{supply}.json"
        path.write_text(json.dumps(record(corner, supply)))
        paths.append(path)
    return paths


def fit(folder, paths):
    return subprocess.run([sys.executable, str(FIT), *map(str, paths), "--out", str(folder / "params.json"),
                           "--plots", str(folder / "plots")], capture_output=True, text=True)


def test_fit_known_answer(tmp_path):
    result = fit(tmp_path, runs(tmp_path))
    assert result.returncode == 0, result.stderr
    params = json.loads((tmp_path / "params.json").read_text())
    assert list(params)[:2] == ["generator", "runs"]
    assert params["generator"] == "model/fit.py"
    tt = params["corners"]["tt"]
    assert tt["write"]["0"]["mean_slope"] == pytest.approx(0.2, rel=1e-9)
    assert tt["hold"]["mean_slope"] == pytest.approx(-0.4, rel=1e-9)
    assert tt["write"]["0"]["mean_supply"] == pytest.approx(0.5, rel=1e-9)
    assert params["supply_term"]["hold"]["mean"] == pytest.approx(0.0, abs=1e-9)
    assert tt["vssm_trim"] == pytest.approx(0.05 + 6e-3 * 34, abs=1e-9)
    assert (tmp_path / "plots" / "model_failure.png").is_file()


def test_fit_fails_on_a_missing_run(tmp_path):
    paths = runs(tmp_path)
    paths[2].unlink()
    assert fit(tmp_path, paths).returncode != 0
    assert fit(tmp_path, paths[:2] + paths[3:]).returncode != 0


def test_fit_fails_on_a_garbled_run(tmp_path):
    paths = runs(tmp_path)
    paths[1].write_text(paths[1].read_text()[:-40])
    assert fit(tmp_path, paths).returncode != 0
    paths = runs(tmp_path)
    data = json.loads(paths[4].read_text())
    del data["hold"]
    paths[4].write_text(json.dumps(data))
    assert fit(tmp_path, paths).returncode != 0
