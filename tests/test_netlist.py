# ============================================================================
# test_netlist.py   flattening and stress probes
# ============================================================================

import pytest

from gimlet import netlist
from gimlet.waveform import MeasurementError


def two_level(cases):
    return netlist.read_subcircuits([cases / "two_level.spice"])


def test_flatten_maps_ports_to_top_nets(cases):
    devices = netlist.flatten(two_level(cases), "top", "xdut", ["vbat", "0", "if_out"])
    by_path = {device.path: device for device in devices}
    assert set(by_path) == {"xdut.xbias.xm1", "xdut.xbias.xm2", "xdut.xgain.xq1"}
    assert by_path["xdut.xgain.xq1"].nodes == ("if_out", "xdut.mid", "xdut.xgain.emitter", "0")
    assert by_path["xdut.xbias.xm1"].nodes == ("xdut.mid", "xdut.xbias.gate", "vbat", "vbat")
    assert by_path["xdut.xbias.xm2"].model == "sg13_hv_nmos"


def test_probes_cover_every_device_and_every_pair(cases):
    devices = netlist.flatten(two_level(cases), "top", "xdut", ["vbat", "0", "if_out"])
    npn = [device for device in devices if netlist.NPN.fullmatch(device.model)]
    mos = [device for device in devices if netlist.HV_MOS.fullmatch(device.model)]
    vce = netlist.stress_control(npn, "vce_each", "vce_probe_max")
    assert vce[0] == "let vce_each = vector(1)"
    assert "vecmax(v(if_out) - v(xdut.xgain.emitter))" in vce[1]
    stress = netlist.stress_control(mos, "hv_each", "hv_probe_max")
    assert stress[0] == "let hv_each = vector(6)"
    assert any("abs(v(xdut.xbias.gate) - 0)" in line for line in stress)
    assert stress[-1] == "let hv_probe_max = vecmax(hv_each)"


def test_no_device_to_probe_fails():
    with pytest.raises(MeasurementError, match="no device"):
        netlist.stress_control([], "vce_each", "vce_probe_max")


def test_undefined_subcircuit_fails(cases):
    subcircuits = two_level(cases)
    del subcircuits["stage"]
    with pytest.raises(MeasurementError, match="stage"):
        netlist.flatten(subcircuits, "top", "xdut", ["vbat", "0", "if_out"])


def test_wrong_port_count_fails(cases):
    with pytest.raises(MeasurementError, match="ports"):
        netlist.flatten(two_level(cases), "top", "xdut", ["vbat", "0"])


def test_unterminated_subcircuit_fails(tmp_path):
    (tmp_path / "open.spice").write_text(".subckt open a b\nr1 a b 1k\n")
    with pytest.raises(MeasurementError, match="no .ends"):
        netlist.read_subcircuits([tmp_path / "open.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        netlist.read_subcircuits([tmp_path / "absent.spice"])


def test_save_cards_hold_each_probed_node_once(cases):
    devices = netlist.flatten(two_level(cases), "top", "xdut", ["vbat", "0", "if_out"])
    cards = netlist.save_lines(devices, per_line=2)
    nodes = " ".join(card.removeprefix(".save ") for card in cards).split()
    assert all(card.startswith(".save ") for card in cards)
    assert sorted(nodes) == sorted({"v(if_out)", "v(xdut.mid)", "v(xdut.xgain.emitter)", "v(xdut.xbias.gate)", "v(vbat)"})


# ---------------------------------------------------------------- low-voltage devices
def test_low_voltage_probes_take_every_distinct_terminal_pair(cases):
    subcircuits = netlist.read_subcircuits([cases / "low_voltage.spice"])
    devices = netlist.flatten(subcircuits, "mirror", "xcore", ["vreg", "0", "gate", "tia_out"])
    low_voltage = [device for device in devices if netlist.LV_MOS.fullmatch(device.model)]
    assert [device.path for device in low_voltage] == ["xcore.xm1", "xcore.xm2"]
    lines = netlist.stress_control(low_voltage, "lv_each", "lv_probe_max")
    # XM1 has two distinct nodes (one pair), XM2 four (six pairs)
    assert lines[0] == "let lv_each = vector(7)"
    assert any("abs(v(tia_out) - v(xcore.well))" in line for line in lines)
    assert any("abs(v(gate) - v(vreg))" in line for line in lines)
    assert "v(xcore.well)" in " ".join(netlist.save_lines(low_voltage))


def test_low_voltage_device_without_bulk_fails():
    device = netlist.Device("xcore.xm1", "sg13_lv_pmos", ("a", "b", "c"))
    with pytest.raises(MeasurementError, match="bulk"):
        netlist.stress_control([device], "lv_each", "lv_probe_max")


def test_nets_below_a_drawn_cell_take_extracted_names(cases):
    devices = netlist.flatten(two_level(cases), "top", "xdut", ["vbat", "0", "if_out"], drawn=("top",))
    by_path = {device.path: device for device in devices}
    assert by_path["xdut.xgain_xq1"].nodes == ("if_out", "xdut.mid", "xdut.xgain_emitter", "0")
    assert by_path["xdut.xbias_xm1"].nodes == ("xdut.mid", "xdut.xbias_gate", "vbat", "vbat")
