from pathlib import Path

import pytest

import trim_rtl
from trim_rtl import BenchError

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_bench_output():
    output = text("trim_rtl_bench_known.txt")
    assert trim_rtl.parse_count(output, "failures") == 3
    assert trim_rtl.parse_total(output, r"^(\d+) checks run$", "checks run") == 11070


def test_known_reset_output():
    output = text("trim_rtl_reset_known.txt")
    assert trim_rtl.parse_count(output, "reset_unknowns") == 12
    assert trim_rtl.parse_total(output, r"^(\d+) samples after release$", "reset samples") == 340000


def test_figures_are_not_confused():
    with pytest.raises(BenchError):
        trim_rtl.parse_count(text("trim_rtl_bench_known.txt"), "reset_unknowns")
    with pytest.raises(BenchError):
        trim_rtl.parse_count(text("trim_rtl_reset_known.txt"), "failures")


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="unreadable"):
        trim_rtl.parse_count(text("trim_rtl_bench_garbled.txt"), "failures")


def test_missing_figure_fails():
    output = text("trim_rtl_bench_missing.txt")
    with pytest.raises(BenchError, match="0 lines"):
        trim_rtl.parse_count(output, "failures")
    with pytest.raises(BenchError):
        trim_rtl.parse_total(output, r"^(\d+) checks run$", "checks run")


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="2 lines"):
        trim_rtl.parse_count(text("trim_rtl_bench_twice.txt"), "failures")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(BenchError):
        trim_rtl.run(["no-such-simulator"], tmp_path / "tool.log")


def test_failing_run_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        trim_rtl.run(["sh", "-c", "echo trim_rtl.failures = 0; exit 3"], tmp_path / "run.log")
