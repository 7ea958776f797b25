# ============================================================================
# test_loopcut.py   opened loops in schematic copies
# ============================================================================

import pytest

from gimlet import loopcut, netlist
from gimlet.waveform import MeasurementError


def opened(cases, tmp_path, path, terminal):
    text = loopcut.cut([cases / "two_level.spice"], "top", path, terminal, "cut")
    (tmp_path / "cut.spice").write_text(text)
    return netlist.read_subcircuits([tmp_path / "cut.spice"])


def test_cut_moves_the_terminal_and_brings_both_nets_out(cases, tmp_path):
    copies = opened(cases, tmp_path, ("xgain", "xq1"), 2)
    assert set(copies) == {"top_cut", "stage_cut", "leaf_cut"}
    assert copies["top_cut"].ports[-2:] == ["probe_sense", "probe_drive"]
    assert copies["stage_cut"].ports[-2:] == ["probe_sense", "emitter"]
    devices = {name: nodes for name, nodes, _ in copies["stage_cut"].instances}
    assert devices["xq1"] == ["OUT", "IN", "probe_sense", "VSS"]
    resistor = {name: nodes for name, nodes, _ in copies["stage_cut"].instances}["xr1"]
    assert resistor[0] == "emitter"
    parents = {name: (nodes, master) for name, nodes, master in copies["top_cut"].instances}
    assert parents["xgain"] == (["mid", "VSS", "OUT", "probe_sense", "probe_drive"], "stage_cut")
    assert parents["xbias"][1] == "leaf_cut"


def test_flattened_copy_puts_the_device_on_the_sense_net(cases, tmp_path):
    copies = opened(cases, tmp_path, ("xgain", "xq1"), 2)
    devices = netlist.flatten(copies, "top_cut", "xdut", ["vbat", "0", "out", "sense", "drive"])
    q1 = next(device for device in devices if device.path == "xdut.xgain.xq1")
    assert q1.nodes == ("out", "xdut.mid", "sense", "0")


def test_terminal_on_a_port_cannot_be_opened(cases):
    with pytest.raises(MeasurementError, match="port"):
        loopcut.cut([cases / "two_level.spice"], "top", ("xgain", "xq1"), 1, "cut")


def test_missing_instance_fails(cases):
    with pytest.raises(MeasurementError, match="xnone"):
        loopcut.cut([cases / "two_level.spice"], "top", ("xnone", "xq1"), 2, "cut")
    with pytest.raises(MeasurementError, match="xq9"):
        loopcut.cut([cases / "two_level.spice"], "top", ("xgain", "xq9"), 2, "cut")
