# ============================================================================
# test_datasheet.py   characteristics tables of the datasheet
# ============================================================================

import pytest

from gimlet import datasheet
from gimlet.waveform import MeasurementError

GAIN = datasheet.Line("gain", ("conversion_gain", "gain_temperature_ends"), "dB", "transistors", "receive",
                      "conversion_gain")
LOCKED_GAIN = datasheet.Line("gain", ("conversion_gain",), "dB", "transistors", "receive", "conversion_gain",
                             crossings=False)
DROP = datasheet.Line("drop", ("gain_drop",), "dB", "transistors", "vce", "gain_drop")


@pytest.fixture
def values(cases):
    folder = cases / "datasheet"
    return datasheet.read_values(folder / "values.csv", "locked") + datasheet.read_values(folder / "crossings.csv",
                                                                                           "crossing")


# ---------------------------------------------------------------- known answers
def test_extremes_span_rows_and_crossings(values):
    low, typical, high = datasheet.characteristic(GAIN, values)
    assert (low.value, typical, high.value) == (23.9, 25.9, 27.1)
    assert high.run == "crossing" and low.where == "ss_cold"


def test_crossings_left_out_where_the_row_runs_only_at_locked_corners(values):
    assert datasheet.characteristic(LOCKED_GAIN, values)[2].value == 26.7


def test_typical_is_the_tt_run_at_three_volts(values):
    assert datasheet.characteristic(DROP, values)[1] == 0.51


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_do_not_depend_on_order(values, order):
    low, _, high = datasheet.characteristic(GAIN, values[::order])
    assert (low.value, high.value) == (23.9, 27.1)


# ---------------------------------------------------------------- bad inputs
def test_missing_row_fails(values):
    line = datasheet.Line("p1db", ("input_p1db",), "dBm", "model", "model", "input_p1db")
    with pytest.raises(MeasurementError, match="no run gives"):
        datasheet.characteristic(line, values)


def test_missing_typical_fails(values):
    line = datasheet.Line("gain", ("gain_temperature_ends",), "dB", "transistors", "spread", "gain_temperature_ends")
    with pytest.raises(MeasurementError, match="typical"):
        datasheet.characteristic(line, values)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nconversion_gain,tt,nan,dB,schematic\n")
    with pytest.raises(MeasurementError, match="finite"):
        datasheet.read_values(path, "locked")
    path.write_text("row,where,value,unit,netlist\nconversion_gain,tt,,dB,schematic\n")
    with pytest.raises(MeasurementError, match="reads"):
        datasheet.read_values(path, "locked")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", "locked")


def test_headroom_needs_every_corner(tmp_path):
    (tmp_path / "tt_vdd_3.0").mkdir()
    (tmp_path / "tt_vdd_3.0" / "run.log").write_text("q4_vce_min_v = 0.37\nq4_vbc_max_v = 0.44\n"
                                                     "q5_vbc_max_v = 0.70\nq6_vbc_max_v = 0.45\n")
    with pytest.raises(MeasurementError, match="ss_cold"):
        datasheet.headroom(tmp_path)


# ---------------------------------------------------------------- netlist marks
BLOCKS = (("core",), ("ptat_bias", "regulator"))


def test_source_names_signoff_label_and_the_drawn_blocks(values):
    text = datasheet.source_text(GAIN, datasheet.chosen_values(GAIN, values), BLOCKS)
    assert text == "signoff: schematic; extracted core; schematic ptat_bias, regulator"


def test_source_of_model_and_loop_copies(values):
    model = datasheet.Line("p1db", ("input_p1db",), "dBm", "model", "model")
    copy = datasheet.Line("tia", ("tia_phase_margin",), "deg", "schematic copy", "tia_loop")
    assert datasheet.source_text(model, [], BLOCKS) == "model"
    assert datasheet.source_text(copy, [], BLOCKS) == "schematic copy of the core"


def test_source_without_a_signoff_label_fails():
    bare = [datasheet.Value("conversion_gain", "tt", 25.0, "dB", "locked")]
    with pytest.raises(MeasurementError, match="no netlist label"):
        datasheet.source_text(GAIN, bare, BLOCKS)


def test_cells_read_the_layout_keys(tmp_path):
    config = tmp_path / "macro.toml"
    config.write_text('[[cell]]\nname = "bias"\nschematic = "b.spice"\n\n'
                      '[[cell]]\nname = "core"\nschematic = "c.spice"\nlayout = "c.gds"\n')
    assert datasheet.cells(config) == (("core",), ("bias",))
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.cells(tmp_path / "none.toml")
