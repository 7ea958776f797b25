# ============================================================================
# test_sensitivity.py   mismatch switches of the group copies
# ============================================================================

import re

import pytest

from gimlet import sensitivity
from gimlet.waveform import MeasurementError

GROUPS = {
    "core_hbt":  {"bias": ["Q1", "Q2[a-b]"]},
    "resistor":  {"bias": ["R_PTAT"]},
}


def blocks(cases):
    return {"bias": (cases / "mismatch_blocks.spice").read_text()}


def switched(text):
    """Instance names that carry mm_ok=0."""
    return {line.split()[0][1:] for line in sensitivity.logical_lines(text) if re.search(r"\bmm_ok=0\b", line)}


def test_mismatch_stays_on_only_inside_the_group(cases):
    texts = blocks(cases)
    kept = sensitivity.kept_devices("core_hbt", texts, GROUPS)
    assert kept == {"bias": {"Q1", "Q2a", "Q2b"}}
    text = sensitivity.switched_off(texts["bias"], kept["bias"])
    assert switched(text) == {"R_PTAT", "MP_A"}


def test_continued_line_gets_the_switch_once_at_its_end(cases):
    text = sensitivity.switched_off(blocks(cases)["bias"], set())
    mos = [line for line in text.splitlines() if line.startswith("XMP_A")]
    assert mos == ["XMP_A XA VGP VBAT VBAT sg13_hv_pmos w=20u l=4u ng=1 m=1 mm_ok=0"]
    assert not any(line.startswith("+") for line in text.splitlines())


def test_parasitic_capacitor_is_left_alone(cases):
    text = sensitivity.switched_off(blocks(cases)["bias"], set())
    assert switched(text) == {"Q1", "Q2a", "Q2b", "R_PTAT", "MP_A"}
    assert "XC_WIRE1 VGP VSS cparasitic C=30f\n" in text


def test_total_keeps_everything_and_rest_keeps_the_ungrouped(cases):
    texts = blocks(cases)
    assert sensitivity.kept_devices("total", texts, GROUPS) == {"bias": {"Q1", "Q2a", "Q2b", "R_PTAT", "MP_A"}}
    assert sensitivity.kept_devices("rest", texts, GROUPS) == {"bias": {"MP_A"}}


def test_unknown_group_fails(cases):
    with pytest.raises(MeasurementError, match="no device group"):
        sensitivity.kept_devices("output_mirrors", blocks(cases), GROUPS)


def test_pattern_that_matches_no_device_fails(cases):
    groups = {"core_hbt": {"bias": ["Q1", "Q3"]}}
    with pytest.raises(MeasurementError, match="Q3 matches no device"):
        sensitivity.kept_devices("core_hbt", blocks(cases), groups)


def test_group_on_a_missing_block_fails(cases):
    groups = {"mixer_tail": {"mixer": ["Q4a"]}}
    with pytest.raises(MeasurementError, match="mixer"):
        sensitivity.kept_devices("mixer_tail", blocks(cases), groups)


def test_device_that_already_sets_the_switch_fails():
    text = "XQ1 c b e s npn13G2 Nx=1 mm_ok=1\n"
    with pytest.raises(MeasurementError, match="already"):
        sensitivity.switched_off(text, set())


def test_project_groups_name_real_devices():
    texts = {block: (sensitivity.ROOT / path).read_text() for block, path in sensitivity.NETLISTS.items()
             if (sensitivity.ROOT / path).is_file()}
    if len(texts) < len(sensitivity.NETLISTS):
        pytest.fail("the leaf netlists are not built (make netlists)")
    for group in sensitivity.GROUPS:
        kept = sensitivity.kept_devices(group, texts)
        assert any(kept.values()), group


# ---------------------------------------------------------------- splits
def test_split_draws_unit_copies_that_the_group_still_names(cases):
    text = sensitivity.split(blocks(cases)["bias"], "Q1", 3, {"Nx": "1"})
    copies = [line for line in text.splitlines() if line.startswith("XQ1_")]
    assert copies == [f"XQ1_s{index} VB VB VSS VSS npn13G2 Nx=1" for index in (1, 2, 3)]
    kept = sensitivity.kept_devices("core_hbt", {"bias": text}, GROUPS)
    assert kept["bias"] == {"Q1_s1", "Q1_s2", "Q1_s3", "Q2a", "Q2b"}


def test_split_of_a_missing_instance_or_parameter_fails(cases):
    with pytest.raises(MeasurementError, match="no instance Q9"):
        sensitivity.split(blocks(cases)["bias"], "Q9", 2)
    with pytest.raises(MeasurementError, match="no parameter ng"):
        sensitivity.split(blocks(cases)["bias"], "Q1", 2, {"ng": "2"})


def test_garbled_split_option_fails():
    with pytest.raises(MeasurementError, match="BLOCK:INSTANCE=COUNT"):
        sensitivity.splits_of(["ptat_bias:Q1"])
    with pytest.raises(MeasurementError, match="known block"):
        sensitivity.splits_of(["bias:Q1=8"])


# ---------------------------------------------------------------- sampled runs
def sampled_run(root, gains, netlist="extracted"):
    for number, gain in gains.items():
        folder = root / "spec" / "receive" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("" if gain is None else f"gain_db = {gain}\nidd_ma = 7.7\n")
    (root / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\nfunction_tt,tt,24.0,dB,{netlist}\n")
    return root


def test_sample_report_gives_sigma_and_three_sigma_floor(tmp_path):
    run = sampled_run(tmp_path / "run", {1: 24.0, 2: 25.0, 3: 26.0})
    line = sensitivity.sample_report([run], 3).splitlines()[1].split()
    assert line[1:] == ["extracted", "3", "25.00", "1.000", "24.00", "26.00", "22.00"]


def test_sample_without_a_gain_or_a_missing_sample_fails(tmp_path):
    run = sampled_run(tmp_path / "run", {1: 24.0, 2: None, 3: 26.0})
    with pytest.raises(MeasurementError, match="0 gain_db lines"):
        sensitivity.sample_report([run], 3)
    run = sampled_run(tmp_path / "short", {1: 24.0, 2: 25.0})
    with pytest.raises(MeasurementError, match="2 of 3 samples"):
        sensitivity.sample_report([run], 3)
