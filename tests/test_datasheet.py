import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "gen"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


def test_values_by_corner_and_sample(tmp_path):
    path = write(tmp_path / "values.csv", HEADER
                 + "read_access,tt,1.28,ns,schematic\n"
                 + "write_margin,ss_cold sample 1,671.2,mV,schematic\n"
                 + "write_margin,ss_cold sample 2,702.5,mV,schematic\n"
                 + "core_write_read,tt,0.0,bits,layout\n")
    values = datasheet.load_values(path)
    assert values["read_access"]["tt"] == [(None, 1.28, "ns", "schematic")]
    assert [entry[:2] for entry in values["write_margin"]["ss_cold"]] == [(1, 671.2), (2, 702.5)]
    assert values["core_write_read"]["tt"][0][3] == "layout"


@pytest.mark.parametrize("line", [
    "read_access,tt,fast,ns,schematic\n",
    "read_access,tt,nan,ns,schematic\n",
    "read_access,tt,1.2,ns\n",
    "read_access,tt sample x,1.2,ns,schematic\n",
    "read_access,tt,1.2,ns,drawn\n",
])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(DatasheetError):
        datasheet.load_values(write(tmp_path / "values.csv", HEADER + line))


def test_missing_or_empty_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.load_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError):
        datasheet.load_values(write(tmp_path / "values.csv", HEADER))
    with pytest.raises(DatasheetError):
        datasheet.load_values(write(tmp_path / "values.csv", "row,value\nread_access,1.2\n"))


@pytest.mark.parametrize("first, second", [(671.2, 958.0), (958.0, 671.2)])
def test_sampled_figure_takes_the_bounded_side(first, second):
    entries = [(1, first, "mV", "schematic"), (2, second, "mV", "schematic")]
    assert datasheet.corner_figure({"name": "wm", "min": 200}, entries) == "671 least of 2"
    assert datasheet.corner_figure({"name": "x", "max": 2000}, entries) == "958 greatest of 2"
    assert datasheet.corner_figure({"name": "e", "min": -25, "max": 25}, entries) == "671 to 958 (2)"


def test_nominal_figure_must_be_single():
    assert datasheet.corner_figure({"name": "a", "max": 4}, [(None, 1.284, "ns", "schematic")]) == "1.28"
    with pytest.raises(DatasheetError):
        datasheet.corner_figure({"name": "a", "max": 4}, [(None, 1.2, "ns", "schematic")] * 2)


def test_log_figures(tmp_path):
    log = write(tmp_path / "run.log", "Circuit: macro\npower_mw = 1.18448\npower_array_mw = 0.017\nnoise\n")
    assert datasheet.log_figures(log, ["power_mw"]) == {"power_mw": 1.18448}
    with pytest.raises(DatasheetError):
        datasheet.log_figures(log, ["power_mw", "power_read_mw"])
    with pytest.raises(DatasheetError):
        datasheet.log_figures(write(tmp_path / "bad.log", "power_mw = lots\n"), ["power_mw"])
    with pytest.raises(DatasheetError):
        datasheet.log_figures(tmp_path / "none.log", ["power_mw"])


def test_power_table_orders_branches_and_totals(tmp_path):
    folder = tmp_path / "spec" / "macro_power" / "tt"
    folder.mkdir(parents=True)
    shares = {"regulator": 0.396, "ctrl": 0.320, "write": 0.211, "read": 0.140, "wordline": 0.098,
              "array": 0.017, "trim": 0.002}
    lines = [f"power_{name}_mw = {value}" for name, value in shares.items()] + ["power_mw = 1.184"]
    write(folder / "post.log", "\n".join(lines) + "\n")
    table, total = datasheet.power_table(tmp_path)
    assert total == pytest.approx(1.184)
    body = table.splitlines()[2:]
    assert body[0].startswith("| VSSM regulator") and body[-2].startswith("| Trim logic")
    assert body[-1] == "| Total | 1.184 |"


def test_verdict_and_statuses(tmp_path):
    report = write(tmp_path / "report.json",
                   '{"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "power", "status": "pass"},'
                   '{"name": "tap_settle", "status": "fail"}]}}}')
    verdict, statuses = datasheet.load_verdict(report)
    assert verdict == "OPEN" and statuses == {"power": "pass", "tap_settle": "fail"}
    assert datasheet.status_text("tap_settle", statuses, {"scrivet:spec:tap_settle": "34.7 ns"}) == "unmet (pending)"
    with pytest.raises(DatasheetError):
        datasheet.status_text("read_access", statuses, {})
    with pytest.raises(DatasheetError):
        datasheet.load_verdict(write(tmp_path / "bad.json", '{"verdict": "PASS"}'))


def model_log(folder, corner, **changes):
    figures = {"trim_code": 34, "vssm_sim_mv": 251.0, "write_margin_sim_mv": 859.5, "write_margin_error_pct": -0.067,
               "fit_error_pct": 0.047, "write_fail_sigma": 62.49, "write_fail_log10": -850.1,
               "hold_fail_sigma": 101.5, "hold_fail_log10": -2239}
    figures.update(changes)
    path = folder / "spec" / "model" / corner
    path.mkdir(parents=True)
    write(path / "command.log", "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_model_table(tmp_path):
    model_log(tmp_path, "tt")
    model_log(tmp_path, "ff_hot", trim_code=18, write_margin_error_pct=0.16, hold_fail_sigma=50.2)
    table, least = datasheet.model_table(tmp_path, ["tt", "ff_hot"])
    rows = table.splitlines()[2:]
    assert least == pytest.approx(50.2)
    assert datasheet.model_table(tmp_path, ["tt"])[1] == pytest.approx(62.49)
    assert rows[0] == "| tt | 34 | 251.0 | 860 | -0.07 (fit 0.05) | 62.5 | -850 | 101.5 | -2239 |"
    assert rows[1].startswith("| ff_hot | 18 |") and "+0.16" in rows[1]
    with pytest.raises(DatasheetError):
        datasheet.model_table(tmp_path, ["tt", "ss_cold"])


def test_model_table_rejects_a_probability_above_one(tmp_path):
    model_log(tmp_path, "tt", hold_fail_log10=3)
    with pytest.raises(DatasheetError):
        datasheet.model_table(tmp_path, ["tt"])


def cells_file(run, bench, folder, subcircuits):
    path = run / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "cells.spice").write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in subcircuits))


def test_extracted_parts_read_from_each_bench(tmp_path):
    cells_file(tmp_path, "macro", "tt", ["bitcell", "core4x4", "sky130_fd_sc_hd__inv_1"])
    cells_file(tmp_path, "margins", "ff_hot_sample_1", ["bitcell", "sky130_fd_sc_hd__nand2_1"])
    cells_file(tmp_path, "vssm_step", "tt", ["vssm_gen", "vssm_ladder"])
    parts = datasheet.extracted_parts(tmp_path)
    assert parts == {"macro": {"core", "kit cells"}, "margins": {"kit cells"}, "vssm_step": set()}


def test_source_names_the_netlist():
    macro = {"name": "read_access", "figure": "macro.access_ns"}
    margins = {"name": "write_margin", "figure": "margins.write_margin_mv"}
    step = {"name": "rail_peak", "figure": "vssm_step.rail_peak_mv"}
    core = {"name": "core_write_read", "figure": "core_rw.bits_failed"}
    schematic = {"tt": [(None, 1.28, "ns", "schematic")]}
    layout = {"tt": [(None, 0.0, "bits", "layout")]}
    parts = {"macro": {"core", "kit cells"}, "margins": {"kit cells"}, "vssm_step": set(), "core_only": {"core"}}
    assert datasheet.source_text(macro, schematic, parts) == "schematic, extracted core and kit cells"
    assert datasheet.source_text(margins, schematic, parts) == "schematic, extracted kit cells"
    assert datasheet.source_text(step, schematic, parts) == "schematic"
    assert datasheet.source_text({"name": "x", "figure": "core_only.y"}, schematic, parts) == "schematic, extracted core"
    with pytest.raises(DatasheetError):
        datasheet.source_text({"name": "x", "figure": "read_bitline.y"}, schematic, parts)
    assert datasheet.source_text(core, layout) == "extracted layout"
    assert datasheet.source_text({"name": "model_agreement", "figure": "model.x"}, {}) == "model against schematic"
    with pytest.raises(DatasheetError):
        datasheet.source_text({"name": "other", "figure": "other.x"}, {"tt": [(None, 1.0, "", "configured")]})
