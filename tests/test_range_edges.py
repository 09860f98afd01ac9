# =============================================================================
# test_range_edges.py    Known answers for the edge-of-range errors
# =============================================================================

import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import range_edges  # noqa: E402

INPUTS = (0.075, -0.5, 0.30, -0.175, 0.5, 0.0, -0.30, 0.175, -0.075, 0.5, -0.5, 0.5)
VREF, VCM, VDD = 0.5, 0.6, 1.08
LEVELS = {1: (1, 1), 0: (0, 1), -1: (0, 0)}


def decision_of(vin):
    return 1 if vin > VREF / 4 else -1 if vin < -VREF / 4 else 0


def rows_for(errors):
    rows = []
    for index, (vin, error) in enumerate(zip(INPUTS, errors), start=1):
        decision = decision_of(vin)
        high, low = LEVELS[decision]
        rows.append({
            "run": 1, "index": index, "vin": vin, "vref": VREF, "vcm": VCM,
            "residue": 2 * vin - decision * VREF + error, "cm": VCM,
            "dh": high * VDD, "dl": low * VDD, "valid": VDD, "ripple": 1e-4,
        })
    return rows


def write_run(folder, rows, columns=range_edges.stage_post.COLUMNS):
    with (folder / "conversions.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[name] for name in range_edges.stage_post.COLUMNS])
    (folder / "wake.csv").write_text(f"vdd,vddd,valid_early\n{VDD},{VDD},0\n")


def test_edge_errors_after_offset():
    errors = [0.2e-3] * 12
    errors[4] = 0.2e-3 + 2.7e-3           # +0.5 V, ideal residue +0.5 V
    errors[1] = 0.2e-3 - 0.9e-3           # -0.5 V, ideal residue -0.5 V
    table, offset = range_edges.conversion_errors(rows_for(errors), VDD)
    positive, negative = range_edges.edges(table)
    assert offset == pytest.approx(0.2e-3 + 1.8e-3 / 9, abs=1e-12)
    assert positive[0] == 5 and positive[3] == pytest.approx(0.5)
    assert negative[0] == 2 and negative[3] == pytest.approx(-0.5)
    assert positive[4] == pytest.approx(2.7e-3 - 1.8e-3 / 9, abs=1e-12)
    assert negative[4] == pytest.approx(-0.9e-3 - 1.8e-3 / 9, abs=1e-12)


def test_edges_follow_the_residue_not_the_order():
    rows = rows_for([0.0] * 12)
    swapped = [rows[4], rows[1]] + rows[:1] + rows[2:4] + rows[5:]
    table, _ = range_edges.conversion_errors(swapped, VDD)
    positive, negative = range_edges.edges(table)
    assert (positive[1], negative[1]) == (0.5, -0.5)


def test_decision_from_the_levels():
    rows = rows_for([0.0] * 12)
    rows[4]["dl"] = 0.0                   # +0.5 V read as D = 0
    table, _ = range_edges.conversion_errors(rows, VDD)
    entry = next(entry for entry in table if entry[0] == 5)
    assert entry[2] == 0 and entry[3] == pytest.approx(1.0)


def test_undecided_conversion_fails():
    rows = rows_for([0.0] * 12)
    rows[0]["dh"] = 0.5 * VDD
    with pytest.raises(range_edges.BadInput):
        range_edges.conversion_errors(rows, VDD)


def test_short_run_fails():
    with pytest.raises(range_edges.BadInput):
        range_edges.conversion_errors(rows_for([0.0] * 12)[:11], VDD)


def test_main_prints_edges(tmp_path, capsys):
    errors = [0.0] * 12
    errors[4] = 1.8e-3
    write_run(tmp_path, rows_for(errors))
    assert range_edges.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "edge_pos_mv = 1.6000" in out
    assert "edge_neg_mv = -0.2000" in out


def test_main_missing_file_fails(tmp_path, capsys):
    assert range_edges.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_garbled_file_fails(tmp_path):
    write_run(tmp_path, rows_for([0.0] * 12))
    text = (tmp_path / "conversions.csv").read_text().replace("0.075", "x0.07", 1)
    (tmp_path / "conversions.csv").write_text(text)
    assert range_edges.main([str(tmp_path)]) == 1


def test_range_ends_kept_out_of_offset():
    errors = [0.3e-3] * 9 + [2.0e-3, -1.0e-3, 0.3e-3]
    table, offset = range_edges.conversion_errors(rows_for(errors), VDD)
    assert offset == pytest.approx(0.3e-3, abs=1e-12)
    assert next(entry for entry in table if entry[0] == 10)[4] == pytest.approx(1.7e-3, abs=1e-12)
