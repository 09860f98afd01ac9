# =============================================================================
# test_stage_post.py    Known answers for the stage figures
# =============================================================================

import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stage_post  # noqa: E402

INPUTS = (0.075, -0.475, 0.30, -0.175, 0.475, 0.0, -0.30, 0.175, -0.075)
ENDS = (0.5, -0.5, 0.5)
VREF, VCM, VDD = 0.5, 0.6, 1.2


def rows_for(errors, ripples=None, decisions=None, cms=None, valids=None, inputs=INPUTS):
    rows = []
    for index, vin in enumerate(inputs, start=1):
        decision = stage_post.ideal_decision(vin, VREF) if decisions is None else decisions[index - 1]
        high, low = {1: (1, 1), 0: (0, 1), -1: (0, 0)}[decision]
        rows.append({
            "run": 1, "index": index, "vin": vin, "vref": VREF, "vcm": VCM,
            "residue": 2 * vin - decision * VREF + errors[index - 1],
            "cm": VCM if cms is None else cms[index - 1],
            "dh": high * VDD, "dl": low * VDD,
            "valid": VDD if valids is None else valids[index - 1],
            "ripple": 0.2e-3 if ripples is None else ripples[index - 1],
        })
    return rows


WAKE = {"vdd": VDD, "vddd": VDD, "valid_early": 0.0}


def test_known_offset_and_error():
    errors = [1e-3] * 9
    errors[4] = 1e-3 + 3.6e-3
    result = stage_post.figures(rows_for(errors), WAKE)
    assert result["offset_mv"] == pytest.approx(1.0 + 3.6 / 9, abs=1e-9)
    assert result["error_mv"] == pytest.approx(3.6 * 8 / 9, abs=1e-9)
    assert result["failures"] == 0


def test_error_sign_is_kept_in_offset():
    result = stage_post.figures(rows_for([-2e-3] * 9), WAKE)
    assert result["offset_mv"] == pytest.approx(-2.0, abs=1e-9)
    assert result["error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_inverted_residue_fails_every_nonzero_conversion():
    rows = rows_for([0.0] * 9)
    for row in rows:
        row["residue"] = -row["residue"]
    result = stage_post.figures(rows, WAKE)
    assert result["failures"] >= 7
    assert result["error_mv"] > 100


def test_gain_of_one_is_caught():
    rows = rows_for([0.0] * 9)
    for row in rows:
        row["residue"] -= row["vin"]
    assert stage_post.figures(rows, WAKE)["error_mv"] > 200


def test_error_over_limit_fails_one_conversion():
    errors = [0.0] * 9
    errors[2] = 5e-3
    result = stage_post.figures(rows_for(errors), WAKE)
    assert result["failures"] == 1


@pytest.mark.parametrize("ripples", [(0.3e-3, 0.8e-3), (0.8e-3, 0.3e-3)])
def test_worst_ripple_in_either_order(ripples):
    values = [0.1e-3] * 7 + list(ripples)
    assert stage_post.figures(rows_for([0.0] * 9, ripples=values), WAKE)["ripple_mv"] == pytest.approx(0.8)


@pytest.mark.parametrize("order", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_worst_error_in_either_order(order):
    errors = [0.0] * 7 + list(order)
    offset = -1e-3 / 9
    expected = max(abs(value - offset) for value in order) * 1e3
    assert stage_post.figures(rows_for(errors), WAKE)["error_mv"] == pytest.approx(expected)


def test_wrong_decision_is_a_failure_and_error_uses_decision_taken():
    decisions = [stage_post.ideal_decision(vin, VREF) for vin in INPUTS]
    decisions[0] = 1  # +0.075 V decided as +1
    result = stage_post.figures(rows_for([0.0] * 9, decisions=decisions), WAKE)
    assert result["failures"] == 1
    assert result["error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_common_mode_valid_and_early_valid():
    cms = [VCM] * 9
    cms[3] = VCM + 0.06
    valids = [VDD] * 9
    valids[5] = 0.0
    result = stage_post.figures(rows_for([0.0] * 9, cms=cms, valids=valids), WAKE | {"valid_early": VDD})
    assert result["failures"] == 3


def test_undecided_level_is_a_failure():
    rows = rows_for([0.0] * 9)
    rows[1]["dh"] = 0.5 * VDD
    result = stage_post.figures(rows, WAKE)
    assert result["failures"] == 1
    assert result["error_mv"] == pytest.approx(0.0, abs=1e-9)


def write(folder, rows, wake=WAKE):
    with (folder / "conversions.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=stage_post.COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    with (folder / "wake.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=stage_post.WAKE_COLUMNS)
        writer.writeheader()
        writer.writerow(wake)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, rows_for([0.5e-3] * 9))
    assert stage_post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 0" in out and "offset_mv = 0.5" in out


def test_missing_file_fails(tmp_path):
    assert stage_post.main([str(tmp_path)]) == 1


def test_garbled_value_fails(tmp_path):
    rows = rows_for([0.0] * 9)
    rows[3]["residue"] = "nan"
    write(tmp_path, rows)
    assert stage_post.main([str(tmp_path)]) == 1


def test_text_in_number_fails(tmp_path):
    rows = rows_for([0.0] * 9)
    rows[3]["residue"] = "0.1x"
    write(tmp_path, rows)
    assert stage_post.main([str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    write(tmp_path, rows_for([0.0] * 9)[:8])
    assert stage_post.main([str(tmp_path)]) == 1


def test_wrong_columns_fail(tmp_path):
    write(tmp_path, rows_for([0.0] * 9))
    text = (tmp_path / "conversions.csv").read_text().replace("residue", "output", 1)
    (tmp_path / "conversions.csv").write_text(text)
    assert stage_post.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("first, second", [(1.5e-3, 3.0e-3), (3.0e-3, 1.5e-3)])
def test_runs_take_the_worst_in_either_order(first, second):
    one, two = [0.0] * 9, [0.0] * 9
    one[0], two[0] = first, second
    rows = rows_for(one) + [row | {"run": 2} for row in rows_for(two)]
    result = stage_post.combined(rows, WAKE)
    assert result["error_mv"] == pytest.approx(3.0 * 8 / 9)
    assert result["offset_mv"] == pytest.approx(3.0 / 9)


def test_runs_add_failures_and_keep_own_offsets():
    one = [10e-3] * 9
    two = [-10e-3] * 9
    two[4] = -10e-3 + 5e-3
    rows = rows_for(one) + [row | {"run": 2} for row in rows_for(two)]
    result = stage_post.combined(rows, WAKE)
    assert result["failures"] == 1
    assert result["offset_mv"] == pytest.approx(10.0)


def test_run_short_of_a_conversion_fails():
    rows = rows_for([0.0] * 9) + [row | {"run": 2} for row in rows_for([0.0] * 9)[1:]]
    with pytest.raises(stage_post.BadInput):
        stage_post.combined(rows, WAKE)


# -----------------------------------------------------------------------------
# Range ends after the nine inputs
# -----------------------------------------------------------------------------

def test_range_ends_are_kept_out_of_offset_and_error():
    errors = [1e-3] * 9 + [1e-3 + 2.5e-3, 1e-3 - 1.2e-3, 1e-3]
    result = stage_post.figures(rows_for(errors, inputs=INPUTS + ENDS), WAKE, 12)
    assert result["offset_mv"] == pytest.approx(1.0, abs=1e-9)
    assert result["error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["range_error_mv"] == pytest.approx(2.5, abs=1e-9)
    assert result["failures"] == 0


@pytest.mark.parametrize("ends", [(-3.0e-3, 0.5e-3), (0.5e-3, -3.0e-3)])
def test_worst_range_end_in_either_order(ends):
    errors = [0.0] * 9 + list(ends) + [0.0]
    result = stage_post.figures(rows_for(errors, inputs=INPUTS + ENDS), WAKE, 12)
    assert result["range_error_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("ripples", [(0.4e-3, 1.3e-3), (1.3e-3, 0.4e-3)])
def test_ripple_of_a_range_end_counts(ripples):
    values = [0.1e-3] * 10 + list(ripples)
    result = stage_post.figures(rows_for([0.0] * 12, ripples=values, inputs=INPUTS + ENDS), WAKE, 12)
    assert result["ripple_mv"] == pytest.approx(1.3)


def test_range_end_over_limit_or_wrong_is_a_failure():
    errors = [0.0] * 9 + [4.5e-3, 0.0, 0.0]
    decisions = [stage_post.ideal_decision(vin, VREF) for vin in INPUTS] + [1, 0, 1]
    rows = rows_for(errors, decisions=decisions, inputs=INPUTS + ENDS)
    assert stage_post.figures(rows, WAKE, 12)["failures"] == 2


def test_nine_input_run_has_no_range_figure():
    assert "range_error_mv" not in stage_post.figures(rows_for([0.0] * 9), WAKE)


def test_undecided_range_ends_fail():
    rows = rows_for([0.0] * 12, inputs=INPUTS + ENDS)
    for row in rows[9:]:
        row["dl"] = 0.5 * VDD
    with pytest.raises(stage_post.BadInput):
        stage_post.figures(rows, WAKE, 12)


def test_count_other_than_asked_fails():
    with pytest.raises(stage_post.BadInput):
        stage_post.figures(rows_for([0.0] * 9), WAKE, 12)
    with pytest.raises(stage_post.BadInput):
        stage_post.figures(rows_for([0.0] * 12, inputs=INPUTS + ENDS), WAKE)


def test_main_with_range_ends(tmp_path, capsys):
    errors = [0.0] * 9 + [0.0, 1.5e-3, 0.0]
    write(tmp_path, rows_for(errors, inputs=INPUTS + ENDS))
    assert stage_post.main([str(tmp_path), "--conversions", "12"]) == 0
    out = capsys.readouterr().out
    assert "range_error_mv = 1.5" in out and "error_mv = 0\n" in out
    assert stage_post.main([str(tmp_path)]) == 1
