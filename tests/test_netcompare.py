# ============================================================================
# test_netcompare.py   schematic netlist comparison
# ============================================================================

import pytest

from gimlet import netcompare
from gimlet.waveform import MeasurementError


def compare(cases, name):
    folder = cases / "netcompare"
    return netcompare.differences(folder / "before.spice", folder / name)


# ---------------------------------------------------------------- matches
def test_same_netlist_matches(cases):
    assert compare(cases, "before.spice") is None


def test_moved_devices_and_continuation_match(cases):
    assert compare(cases, "moved.spice") is None


# ---------------------------------------------------------------- differences
@pytest.mark.parametrize("name, expected", [
    ("changed_node.spice", "changed: XQ1 OUT IN emitter VSS npn13G2 Nx=4 -> XQ1 OUT IN net1 VSS npn13G2 Nx=4"),
    ("changed_parameter.spice", "changed: XR_L VREG OUT VSS rppd w=0.5e-6 l=20e-6 m=1 b=0 -> "
                                "XR_L VREG OUT VSS rppd w=0.5e-6 l=21e-6 m=1 b=0"),
    ("changed_model.spice", "changed: XC_OUT OUT VSS cap_cmim w=20e-6 l=20e-6 m=1 -> "
                            "XC_OUT OUT VSS cap_mim w=20e-6 l=20e-6 m=1"),
    ("missing.spice", "missing: XQ2[0] OUT IN emitter VSS npn13G2 Nx=2"),
    ("extra.spice", "extra: XC_EXTRA OUT VSS cap_cmim w=20e-6 l=20e-6 m=1"),
    ("duplicate.spice", "extra: XQ2[1] OUT IN emitter VSS npn13G2 Nx=2"),
    ("ports.spice", "subckt: stage VREG VSS IN OUT -> stage VREG VSS OUT IN"),
])
def test_each_difference_is_named(cases, name, expected):
    assert compare(cases, name) == [expected]


def test_differences_in_both_orders(cases):
    folder = cases / "netcompare"
    assert netcompare.differences(folder / "extra.spice", folder / "before.spice") == [
        "missing: XC_EXTRA OUT VSS cap_cmim w=20e-6 l=20e-6 m=1"]
    assert netcompare.differences(folder / "missing.spice", folder / "before.spice") == [
        "extra: XQ2[0] OUT IN emitter VSS npn13G2 Nx=2"]


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("name, message", [
    ("no_subckt.spice", "outside the .subckt"),
    ("empty.spice", "no devices"),
    ("absent.spice", "missing"),
])
def test_unreadable_netlist_fails(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        compare(cases, name)


# ---------------------------------------------------------------- command
def test_folders_match(cases, capsys):
    folder = cases / "netcompare"
    assert netcompare.main(["netcompare", str(folder / "saved"), str(folder / "redrawn")]) == 0
    assert "stage.spice matches" in capsys.readouterr().out


def test_difference_sets_status(cases, capsys):
    folder = cases / "netcompare"
    assert netcompare.main(["netcompare", str(folder / "before.spice"), str(folder / "changed_node.spice")]) == 1
    assert "changed: XQ1" in capsys.readouterr().out


def test_absent_netlist_in_folder_fails(cases, capsys):
    folder = cases / "netcompare"
    assert netcompare.main(["netcompare", str(folder / "saved"), str(folder)]) == 2
    assert "missing" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no netlist"):
        netcompare.pairs(tmp_path, tmp_path)
