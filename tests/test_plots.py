# Datasheet curve readers
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "datasheet_values_good.csv"


def test_values_pick_one_figure_per_place():
    values = plots.read_values([GOOD])
    assert plots.pick_value(values, "settling", "ss", temp=0.0) == pytest.approx(0.0285562)
    assert plots.pick_value(values, "settling", "ss", temp=70) == pytest.approx(0.0300197)
    assert plots.pick_value(values, "iq_trimmed", "ff") == pytest.approx(-2.2831)
    assert plots.pick_value(values, "dynamic_range", "tt") == pytest.approx(87.914)


def test_values_condition_reads_numbers():
    values = {("iq_drift", "tt temp=27.0 vdd=1.8"): 1.0, ("iq_drift", "tt temp=0 vdd=1.8"): 2.0}
    assert plots.pick_value(values, "iq_drift", "tt", temp=27) == 1.0
    assert plots.pick_value(values, "iq_drift", "tt", temp=0) == 2.0


def test_values_ambiguous_or_absent_figure_fails():
    values = plots.read_values([GOOD])
    with pytest.raises(plots.CurveError, match="2 figures"):
        plots.pick_value(values, "settling", "ss")
    with pytest.raises(plots.CurveError, match="0 figures"):
        plots.pick_value(values, "sndr_peak", "ff")


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(plots.CurveError, match="no sign-off figures"):
        plots.read_values([GOOD, tmp_path / "values.csv"])


def test_values_garbled_file_fails(tmp_path):
    with pytest.raises(plots.CurveError, match="not a number"):
        plots.read_values([CASES / "datasheet_values_garbled.csv"])
    other = tmp_path / "other.csv"
    other.write_text("name,value\nsettling,1\n")
    with pytest.raises(plots.CurveError, match="not a values table"):
        plots.read_values([other])


def write_iq(folder, corner, code, text):
    run = folder / "spec" / "iq" / f"{corner}_temp_27.0_trim_code_{code:.1f}_vdd_1.8"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_iq_readings_by_corner_and_code(tmp_path):
    write_iq(tmp_path, "tt", 0, "idd_ua = 22.288\nerror_pct = -46.9\n")
    write_iq(tmp_path, "tt", 15, "idd_ua = 59.042\n")
    write_iq(tmp_path, "ss", 0, "idd_ua = 23.5\n")
    table = plots.read_iq(tmp_path)
    assert table == {"tt": {0: pytest.approx(22.288), 15: pytest.approx(59.042)}, "ss": {0: pytest.approx(23.5)}}


def test_iq_missing_or_garbled_reading_fails(tmp_path):
    with pytest.raises(plots.CurveError, match="no iq run logs"):
        plots.read_iq(tmp_path)
    write_iq(tmp_path, "tt", 8, "idd_ua = 4x2\n")
    with pytest.raises(plots.CurveError, match="not a number"):
        plots.read_iq(tmp_path)


def test_iq_absent_or_infinite_reading_fails(tmp_path):
    write_iq(tmp_path, "ff", 8, "error_pct = 1\n")
    with pytest.raises(plots.CurveError, match="no idd_ua"):
        plots.read_iq(tmp_path)
    (tmp_path / "spec" / "iq" / "ff_temp_27.0_trim_code_8.0_vdd_1.8" / "run.log").write_text("idd_ua = nan\n")
    with pytest.raises(plots.CurveError, match="not finite"):
        plots.read_iq(tmp_path)


def test_model_parameters_scale_units():
    figures = dict.fromkeys(plots.MODEL_FIGURES, 0.0)
    figures.update(int1_leak_ppm=-12280, int1_settling_error_pct=0.005, int1_offset_mv=-0.81,
                   comparator_offset_mv=2.0, sum_gain_v_per_fs=0.6066, full_scale_v=0.9967,
                   ktc_noise_uv=120, amplifier_noise_uv=440.9, int1_chop_leak_difference_ppm=-796,
                   int1_chop_gain_difference_pct=0.284, int1_chop_offset_uv=-12, int1_previous_decision_uv=30,
                   int1_chop_previous_decision_uv=-360, int1_decision_before_previous_uv=-270)
    parameters = plots.model_parameters(figures)
    assert parameters.int1_chop_leak_difference == pytest.approx(-796e-6)
    assert parameters.int1_chop_gain_difference == pytest.approx(2.84e-3)
    assert parameters.int1_chop_offset_v == pytest.approx(-12e-6)
    assert parameters.int1_previous_decision_v == pytest.approx(30e-6)
    assert parameters.int1_chop_previous_decision_v == pytest.approx(-360e-6)
    assert parameters.int1_decision_before_previous_v == pytest.approx(-270e-6)
    assert parameters.int1_leak == pytest.approx(-0.01228)
    assert parameters.int1_settling_error == pytest.approx(5e-5)
    assert parameters.int1_offset_v == pytest.approx(-0.81e-3)
    assert parameters.comparator_offset_v == pytest.approx(2e-3)
    assert parameters.ktc_noise_v == pytest.approx(120e-6)
    assert parameters.amplifier_noise_v == pytest.approx(440.9e-6)
    assert parameters.a1 == pytest.approx(0.25, rel=0.05)


def test_trim_table_codes_read_per_corner(tmp_path):
    codes = tmp_path / "codes.spice"
    codes.write_text("* process_id 0 (tt): code 8, 42 uA\n* process_id 1 (ss): code 7, 43 uA\n"
                     "* process_id 2 (ff): code 9, 41 uA\n")
    assert plots.table_codes(codes) == {"tt": 8, "ss": 7, "ff": 9}
    codes.write_text("* process_id 0 (tt): code 8, 42 uA\n")
    with pytest.raises(plots.CurveError, match="no code for ss, ff"):
        plots.table_codes(codes)
