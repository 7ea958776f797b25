# ============================================================================
# test_records.py   board-part tolerance record
# ============================================================================

import pytest

from gimlet.waveform import MeasurementError
from model import records

HEADER = "row,where,value,unit,netlist"


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join([HEADER, *lines]) + "\n")
    return folder


def sweep(folder, s11_at, corners=records.BOARD_CORNERS):
    """S11 runs at L_b -5, +5, -10 and +10 % at each corner, s11_at giving the value of each scale."""
    lines = [f"board_s11,{corner} lb_scale={scale:g},{s11_at(scale)},dB,schematic"
             for corner in corners for scale in (0.95, 1.05, 0.9, 1.1)]
    return write_values(folder, lines)


@pytest.mark.parametrize("miss", [0.9, 1.1])
def test_tolerance_stops_before_a_miss_at_either_end(tmp_path, miss):
    folder = sweep(tmp_path / "run", lambda scale: -8.0 if scale == miss else -12.0)
    tolerances = records.board_tolerances(records.board_values([folder]))
    assert tolerances["lb_scale"] == pytest.approx(5.0)
    assert tolerances["le_scale"] == 0.0


def test_tolerance_of_a_sweep_met_everywhere(tmp_path):
    folder = sweep(tmp_path / "run", lambda scale: -12.0)
    assert records.board_tolerances(records.board_values([folder]))["lb_scale"] == pytest.approx(10.0)


def test_tolerance_needs_every_corner(tmp_path):
    folder = sweep(tmp_path / "run", lambda scale: -12.0, corners=("tt", "ff_hot"))
    assert records.board_tolerances(records.board_values([folder]))["lb_scale"] == 0.0


def test_gain_row_is_a_minimum(tmp_path):
    lines = [f"board_gain,{corner} choke_scale={scale:g},{21.0 if scale == 0.5 else 23.0},dB,schematic"
             for corner in records.BOARD_CORNERS for scale in (0.8, 1.2, 0.5, 2.0)]
    folder = write_values(tmp_path / "run", lines)
    assert records.board_tolerances(records.board_values([folder]))["choke_scale"] == pytest.approx(20.0)


@pytest.mark.parametrize("lines", [
    ["board_s11,tt lb_scale=0.9,-12,dB"],
    ["board_s11,tt cap_scale=0.9,-12,dB,schematic"],
    ["other_row,tt lb_scale=0.9,-12,dB,schematic"],
])
def test_garbled_values_fail(tmp_path, lines):
    folder = write_values(tmp_path / "run", lines)
    with pytest.raises(MeasurementError):
        records.board_values([folder])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        records.board_values([tmp_path / "never"])


def test_value_that_is_not_a_number_is_a_miss(tmp_path):
    folder = sweep(tmp_path / "run", lambda scale: "nan" if scale == 1.05 else -12.0)
    values = records.board_values([folder])
    assert records.board_tolerances(values)["lb_scale"] == 0.0


def test_step_needs_every_row_that_was_run(tmp_path):
    match = sweep(tmp_path / "match", lambda scale: -12.0)
    gain = write_values(tmp_path / "gain", [f"board_gain,{corner} lb_scale={scale:g},23.0,dB,schematic"
                                            for corner in records.BOARD_CORNERS for scale in (0.95, 1.05)])
    assert records.board_tolerances(records.board_values([match, gain]))["lb_scale"] == pytest.approx(5.0)


def where(corner):
    """signoff's where field for a board corner, slow_hot being ss_cold at 85 C."""
    return "ss_cold {} temp=85.0" if corner == "slow_hot" else corner + " {}"


def test_slow_hot_is_read_as_its_own_corner(tmp_path):
    folder = write_values(tmp_path / "run", ["board_s11,ss_cold lb_scale=1.05 le_scale=0.85 temp=85.0,-8.84,dB,schematic",
                                             "board_s11,ss_cold lb_scale=1.05 le_scale=0.85,-12.83,dB,schematic"])
    values = records.board_values([folder])
    assert values[("board_s11", "slow_hot", (("lb_scale", 1.05), ("le_scale", 0.85)))] == pytest.approx(-8.84)
    assert values[("board_s11", "ss_cold", (("lb_scale", 1.05), ("le_scale", 0.85)))] == pytest.approx(-12.83)
    text = records.render_board(values, [folder])
    assert ["S11", "slow_hot", "L_b", "+5", "%,", "L_e", "-15", "%", "-8.84", "missed"] in [line.split() for line in text.splitlines()]


def test_other_temperatures_are_no_board_corner(tmp_path):
    folder = write_values(tmp_path / "run", ["board_s11,tt lb_scale=1.05 temp=85.0,-12,dB,schematic"])
    with pytest.raises(MeasurementError, match="temp=85.0"):
        records.board_values([folder])


def test_tolerance_needs_slow_hot(tmp_path):
    folder = sweep(tmp_path / "run", lambda scale: -12.0, corners=records.CORNERS)
    assert records.board_tolerances(records.board_values([folder]))["lb_scale"] == 0.0


def test_miss_at_slow_hot_alone_stops_the_tolerance(tmp_path):
    lines = [f"board_s11,{where(corner).format(f'lb_scale={scale:g}')},"
             f"{-8.5 if corner == 'slow_hot' and scale == 1.1 else -12.0},dB,schematic"
             for corner in records.BOARD_CORNERS for scale in (0.95, 1.05, 0.9, 1.1)]
    folder = write_values(tmp_path / "run", lines)
    assert records.board_tolerances(records.board_values([folder]))["lb_scale"] == pytest.approx(5.0)


def test_tolerances_hold_together(tmp_path):
    """A miss at L_e -30 % at slow and hot narrows L_e alone, not L_b at whatever L_e."""
    lines = [f"board_s11,{where(corner).format(f'lb_scale={lb:g} le_scale={le:g}')},"
             f"{-8.0 if corner == 'slow_hot' and le == 0.7 else -12.0},dB,schematic"
             for corner in records.BOARD_CORNERS for lb in (0.95, 1.05) for le in (0.7, 0.85, 1.15, 1.3)]
    folder = write_values(tmp_path / "run", lines)
    tolerances = records.board_tolerances(records.board_values([folder]))
    assert tolerances["lb_scale"] == pytest.approx(5.0)
    assert tolerances["le_scale"] == pytest.approx(15.0)


# ---------------------------------------------------------------- overload
def overload_run(out, corner, onset, recovery):
    folder = out / "spec" / "overload" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"onset_vce_v = {onset}\nrecovery_vce_v = {recovery}\nrecovery_peak_ns = 160\n"
                                     "settled_vce_v = 1.445\nsettled_if_cm_v = 1.401\n")
    (folder / "run.log").write_text("time_points = 79324\nvce_run_max_v = 1.5937\nlv_run_max_v = 1.2164\n"
                                    "hv_run_max_v = 1.8812\n")


def test_overload_record_tabulates_each_corner(tmp_path):
    for corner in records.CORNERS:
        overload_run(tmp_path, corner, 1.5937, 1.505)
    runs = records.overload_runs(tmp_path)
    text = records.render_overload(runs, tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("ss_cold"))
    assert row.split() == ["ss_cold", "1.594", "1.505", "160", "1.445", "1.401", "1.594", "1.216", "1.881", "79324"]
    assert "holds the switching pair under the kit's 1.6 V" in text
    assert "Every corner gave its figures." in text


def test_overload_record_names_a_corner_over_the_rating_and_a_missing_run(tmp_path):
    overload_run(tmp_path, "tt", 1.48, 1.45)
    overload_run(tmp_path, "ff_hot", 1.55, 1.62)
    runs = records.overload_runs(tmp_path)
    assert runs["ss_cold"]["failure"]
    text = records.render_overload(runs, tmp_path)
    assert "At ff_hot the switching pair passes the kit's 1.6 V." in text
    assert "ss_cold" in text.split("2 Failures")[1]
