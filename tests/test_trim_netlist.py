import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import trim_netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim_netlist"
KIT = trim_netlist.kit_path()


@pytest.fixture
def results(tmp_path):
    shutil.copy(CASES / "known.v", tmp_path / "6_final.v")
    shutil.copy(CASES / "known_parasitics.txt", tmp_path / "6_final.spef")
    return tmp_path


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] in "xc"}


def test_known_netlist(results):
    text = trim_netlist.generate(results, KIT)
    assert ".subckt trim clk trim_clk rst_n trim_req cmp code5 code4 code3 code2 code1 code0 busy fail own search vdd vss" in text
    lines = lines_of(text)
    # kit order CLK D RESET_B VGND VNB VPB VPWR Q
    assert lines["xheld_0___DFF_PN0_"] == "xheld_0___DFF_PN0_ clk cmp rst_n vss vss vdd vdd held_0_ sky130_fd_sc_hd__dfrtp_1"
    assert lines["x_100_"] == "x_100_ held_0_ trim_req vss vss vdd vdd code5 sky130_fd_sc_hd__nand2_1"
    assert lines["x_101_"] == "x_101_ held_0_ vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1"
    assert lines["xtie"] == "xtie vss vss vdd vdd open_tie_HI fail sky130_fd_sc_hd__conb_1"
    assert lines["cw_held_0_"] == "cw_held_0_ held_0_ vss 4.200f $ wire"
    assert lines["cw_code0"] == "cw_code0 code0 vss 12.300f $ wire"
    assert lines["cw_code5"] == "cw_code5 code5 vss 5.100f $ wire"
    assert "cw__001_" not in lines
    assert text.rstrip().endswith(".ends trim")


def test_routed_net_without_capacitance_fails(results):
    spef = (results / "6_final.spef").read_text()
    (results / "6_final.spef").write_text(spef.replace("*D_NET *16 0.0042", ""))
    with pytest.raises(trim_netlist.NetlistError, match=r"held\[0\]"):
        trim_netlist.generate(results, KIT)


@pytest.mark.parametrize("name, old, new, message", [
    ("6_final.v", " sky130_fd_sc_hd__inv_1 _101_ (.A(\\held[0] ),", " sky130_fd_sc_hd__inv_9 _101_ (.A(\\held[0] ),",
     "not a kit cell"),
    ("6_final.v", ".Y(code[0]));", ".Y(code[0]) garbage);", "unreadable pins"),
    ("6_final.v", " wire _001_;", " assign fail = own;", "joins two nets"),
    ("6_final.v", "output [5:0] code;", "output [4:0] code;", "ports"),
    ("6_final.v", "sky130_fd_sc_hd__nand2_1 _100_ (.A(\\held[0] ),", "sky130_fd_sc_hd__nand2_1 _100_ (.Z(\\held[0] ),",
     "no pin Z"),
    ("6_final.spef", "*C_UNIT 1 PF", "*C_UNIT 1 FF", "PF units"),
    ("6_final.spef", "*D_NET *3 0.0035", "*D_NET *3 lots", "capacitance 'lots'"),
    ("6_final.spef", "*D_NET *3 0.0035", "*D_NET *99 0.0035", "name map"),
])
def test_garbled_input_fails(results, name, old, new, message):
    text = (results / name).read_text()
    assert old in text
    (results / name).write_text(text.replace(old, new))
    with pytest.raises(trim_netlist.NetlistError, match=message):
        trim_netlist.generate(results, KIT)


def test_missing_results_fail(results):
    (results / "6_final.spef").unlink()
    with pytest.raises(trim_netlist.NetlistError, match="missing input"):
        trim_netlist.generate(results, KIT)
