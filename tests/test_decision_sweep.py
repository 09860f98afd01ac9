# =============================================================================
# test_decision_sweep.py    Known answers for the in-stage threshold sweep
# =============================================================================

import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import decision_sweep as sweep  # noqa: E402

VDD, VREF = 1.08, 0.5
HIGH_TRUE, LOW_TRUE = 0.1391234, -0.1203456


def row(index, vin, high, low, residue=None, ripple=0.2e-3):
    decision = high + low - 1
    return {"run": 1, "index": index, "vin": vin, "vref": VREF, "vcm": 0.6,
            "residue": 2 * vin - decision * VREF if residue is None else residue,
            "cm": 0.6, "dh": high * VDD, "dl": low * VDD, "valid": VDD, "ripple": ripple}


def stage(inputs, high=HIGH_TRUE, low=LOW_TRUE):
    """Conversions of an ideal stage with the given thresholds, inputs read back at six digits."""
    return [row(index, float(f"{vin:.6g}"), int(vin > high), int(vin > low))
            for index, vin in enumerate(inputs, start=1)]


# -----------------------------------------------------------------------------
# Decisions and brackets
# -----------------------------------------------------------------------------

def test_levels_become_decisions():
    found = sweep.decisions([row(1, 0.2, 1, 1), row(2, 0.0, 0, 1), row(3, -0.2, 0, 0)], VDD)
    assert found == [(0.2, 1, 1), (0.0, 0, 1), (-0.2, 0, 0)]


def test_level_between_rails_fails():
    bad = row(1, 0.13, 1, 1)
    bad["dh"] = 0.5 * VDD
    with pytest.raises(sweep.BadInput):
        sweep.decisions([bad], VDD)


def test_bracket_closes_on_the_threshold():
    points = [(0.10, 0), (0.13, 0), (0.15, 1), (0.20, 1)]
    assert sweep.narrowed((0.0, 0.3), points) == (0.13, 0.15, True)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_either_order(order):
    points = [(0.10, 0), (0.13, 0), (0.15, 1), (0.20, 1)][::order]
    assert sweep.narrowed((0.0, 0.3), points)[:2] == (0.13, 0.15)


def test_unordered_decisions_give_a_band():
    points = [(0.138, 0), (0.1395, 0), (0.139, 1), (0.141, 1)]
    assert sweep.narrowed((0.1, 0.2), points) == (0.139, 0.1395, False)


def test_first_run_spans_the_range_and_is_on_the_grid():
    inputs, aims = sweep.plan({sweep.HIGH: (0.0, 0.3), sweep.LOW: (-0.3, 0.0)}, 0, True)
    assert len(inputs) == sweep.SLOTS
    assert inputs[0] == 0.0 and max(inputs) == pytest.approx(0.3) and min(inputs) == pytest.approx(-0.3)
    assert aims[:4] == [sweep.HIGH, sweep.LOW, sweep.HIGH, sweep.LOW]
    assert all(abs(vin / sweep.GRID - round(vin / sweep.GRID)) < 1e-6 for vin in inputs)


def test_threshold_outside_the_range_fails():
    found = [(vin, 0, int(vin > LOW_TRUE)) for vin in (0.0, 0.1, 0.2, 0.3)]
    with pytest.raises(sweep.BadInput, match="high"):
        sweep.confirmed(found)


# -----------------------------------------------------------------------------
# Whole search against an ideal stage
# -----------------------------------------------------------------------------

def run_search(tmp_path, monkeypatch, high=HIGH_TRUE, low=LOW_TRUE, tolerance=0.05):
    monkeypatch.setattr(sweep, "stage_run", lambda args, folder, inputs: (stage(inputs, high, low), VDD))
    out = tmp_path / "search"
    assert sweep.main(["threshold", "--corner", "tt", "--out", str(out), "--tolerance", str(tolerance)]) == 0
    with (out / "thresholds.csv").open() as handle:
        return {entry["comparator"]: entry for entry in csv.DictReader(handle)}


def test_search_finds_both_thresholds_with_their_signs(tmp_path, monkeypatch):
    found = run_search(tmp_path, monkeypatch)
    assert float(found["high"]["threshold_mv"]) == pytest.approx(HIGH_TRUE * 1e3, abs=0.05)
    assert float(found["low"]["threshold_mv"]) == pytest.approx(LOW_TRUE * 1e3, abs=0.05)
    assert found["high"]["ordered"] == found["low"]["ordered"] == "yes"
    assert float(found["high"]["above_mv"]) - float(found["high"]["below_mv"]) <= 0.05


def test_search_of_an_asymmetric_pair(tmp_path, monkeypatch):
    found = run_search(tmp_path, monkeypatch, high=0.0912, low=-0.2177, tolerance=0.5)
    assert float(found["high"]["threshold_mv"]) == pytest.approx(91.2, abs=0.5)
    assert float(found["low"]["threshold_mv"]) == pytest.approx(-217.7, abs=0.5)


def test_search_with_a_threshold_out_of_range_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "stage_run", lambda args, folder, inputs: (stage(inputs, 0.35, LOW_TRUE), VDD))
    assert sweep.main(["threshold", "--corner", "tt", "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "thresholds.csv").exists()


# -----------------------------------------------------------------------------
# Near-threshold conversions
# -----------------------------------------------------------------------------

def near_case(errors, ripples):
    runs, centres = sweep.near_inputs({sweep.HIGH: 0.125, sweep.LOW: -0.125})
    points = runs[0]
    rows = []
    for index, ((name, offset), error, ripple) in enumerate(zip(points, errors, ripples), start=1):
        vin = sweep.on_grid(centres[name] + offset)
        high, low = int(vin > 0.125), int(vin > -0.125)
        rows.append(row(index, vin, high, low, 2 * vin - (high + low - 1) * VREF + error, ripple))
    return points, centres, rows


def test_near_inputs_cover_both_thresholds_on_both_sides():
    runs, _ = sweep.near_inputs({sweep.HIGH: 0.125, sweep.LOW: -0.125})
    points = runs[0] + runs[1]
    for name in (sweep.HIGH, sweep.LOW):
        offsets = sorted(offset for aim, offset in points if aim == name)
        assert offsets == sorted(sweep.NEAR_OFFSETS)
    assert [aim for aim, _ in runs[0][:2]] == [sweep.HIGH, sweep.LOW]


def test_near_error_is_taken_against_the_decision_used():
    errors = [0.0] * 9
    errors[4] = 0.9e-3
    points, centres, rows = near_case(errors, [0.1e-3] * 9)
    # a conversion a quarter millivolt below the threshold took the other decision
    rows[4]["dh"] = VDD - rows[4]["dh"]
    rows[4]["residue"] += (1 if rows[4]["dh"] < VDD / 2 else -1) * VREF
    result = sweep.near_rows(points, centres, rows, VDD)
    assert result[4]["error_mv"] == pytest.approx(0.9)
    assert result[4]["error_less_offset_mv"] == pytest.approx(0.9 * 8 / 9)
    assert result[0]["error_less_offset_mv"] == pytest.approx(-0.1)


@pytest.mark.parametrize("ripples", [(0.3e-3, 0.8e-3), (0.8e-3, 0.3e-3)])
def test_near_ripple_in_either_order(ripples):
    points, centres, rows = near_case([0.0] * 9, [0.1e-3] * 7 + list(ripples))
    result = sweep.near_rows(points, centres, rows, VDD)
    assert max(entry["ripple_mv"] for entry in result) == pytest.approx(0.8)


def test_near_input_that_was_not_applied_fails():
    points, centres, rows = near_case([0.0] * 9, [0.1e-3] * 9)
    rows[2]["vin"] += 10e-6
    with pytest.raises(sweep.BadInput):
        sweep.near_rows(points, centres, rows, VDD)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def test_missing_thresholds_fail(tmp_path):
    with pytest.raises(sweep.BadInput):
        sweep.read_thresholds(tmp_path / "thresholds.csv", "tt", 0.0)


def test_garbled_thresholds_fail(tmp_path):
    path = tmp_path / "thresholds.csv"
    sweep.write_csv(path, sweep.THRESHOLD_COLUMNS, [
        {"corner": "tt", "incm": 0.0, "comparator": "high", "below_mv": 1, "above_mv": 2,
         "threshold_mv": "1.5x", "ordered": "yes", "runs": 1},
        {"corner": "tt", "incm": 0.0, "comparator": "low", "below_mv": 1, "above_mv": 2,
         "threshold_mv": "-1.5", "ordered": "yes", "runs": 1}])
    with pytest.raises(sweep.BadInput):
        sweep.read_thresholds(path, "tt", 0.0)


def test_thresholds_of_another_corner_are_not_used(tmp_path):
    path = tmp_path / "thresholds.csv"
    sweep.write_csv(path, sweep.THRESHOLD_COLUMNS, [
        {"corner": "ss_cold", "incm": 0.0, "comparator": name, "below_mv": 1, "above_mv": 2,
         "threshold_mv": 1.5, "ordered": "yes", "runs": 1} for name in ("high", "low")])
    with pytest.raises(sweep.BadInput):
        sweep.read_thresholds(path, "tt", 0.0)
    assert sweep.read_thresholds(path, "ss_cold", 0.0) == {"high": 1.5e-3, "low": 1.5e-3}


def test_near_without_thresholds_fails(tmp_path):
    assert sweep.main(["near", "--corner", "tt", "--out", str(tmp_path)]) == 1


def test_run_without_conversions_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep.subprocess, "run", lambda *args, **kwargs: None)
    args = sweep.argparse.Namespace(config="x.toml", corner="tt", incm=0.0, root=".")
    (tmp_path / "run1").mkdir()
    with pytest.raises(sweep.BadInput):
        sweep.stage_run(args, tmp_path / "run1", [0.1] * 9)


# -----------------------------------------------------------------------------
# Amplify probe
# -----------------------------------------------------------------------------

DECK = """* stage
.control
set num_threads=1
save v(outp) v(outm)
tran 20p 300n 0 100p uic
print power_uw
.endc
.end
"""


def probe_entry(index, ready_ns=1.6, pa_ns=2.1, dhs=0.0, dls=0.0):
    clk = index * 25e-9
    ready = -1.0 if ready_ns is None else clk + ready_ns * 1e-9
    return {"index": index, "clk": clk, "ps": clk + 0.35e-9, "latch": clk + 0.15e-9, "enable": clk + 0.5e-9,
            "ready": ready, "pa": clk + pa_ns * 1e-9,
            "read": clk + 12.5e-9, "dhs_swing": dhs, "dls_swing": dls}


def test_probe_deck_saves_and_measures_before_endc():
    deck = sweep.probe_deck(DECK).splitlines()
    assert deck[3] == "save v(outp) v(outm)" + sweep.PROBE_SAVE
    assert deck.index(".endc") > deck.index("end") > deck.index("print power_uw")
    assert any("v(xdut.dhs)" in line and "pp" in line for line in deck)


def test_probe_deck_without_control_fails():
    with pytest.raises(sweep.BadInput):
        sweep.probe_deck("* stage\n.end\n")


def test_probe_header_names_every_column():
    header = sweep.PROBE_LOOP.strip("\n").splitlines()[0]
    assert header == 'echo "' + ",".join(sweep.PROBE_COLUMNS) + '" > probe.csv'


def test_spice_init_is_the_kit_file(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    sweep.spice_init(tmp_path)
    assert (tmp_path / ".spiceinit").read_text().startswith("osdi '$PDK_ROOT/$PDK/psp103.osdi'\n")


def test_spice_init_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sweep.BadInput):
        sweep.spice_init(tmp_path)


def test_amplify_start_and_fallback():
    probe = [probe_entry(1), probe_entry(2, ready_ns=2.4, pa_ns=2.6), probe_entry(3, ready_ns=2.8, pa_ns=2.7),
             probe_entry(4, ready_ns=None, pa_ns=2.7)]
    conversions = [row(index, 0.125, 1, 1) for index in (1, 2, 3, 4)]
    result = sweep.amplify_rows(probe, conversions, VDD)
    assert result[0]["pa_ns"] == pytest.approx(2.1)
    assert result[0]["ready_ns"] == pytest.approx(1.6)
    assert (result[0]["ps_ns"], result[0]["latch_ns"], result[0]["enable_ns"]) == pytest.approx((0.35, 0.15, 0.5))
    assert result[2]["ready_ns"] == pytest.approx(2.8)
    assert [entry["fallback"] for entry in result] == ["no", "no", "yes", "yes"]


@pytest.mark.parametrize("swings", [(0.5, 0.002), (0.002, 0.5)])
def test_sub_dac_switch_in_either_decision(swings):
    result = sweep.amplify_rows([probe_entry(1, dhs=swings[0], dls=swings[1]), probe_entry(2, dhs=0.05)],
                                [row(1, 0.125, 1, 1), row(2, 0.125, 1, 1)], VDD)
    assert [entry["switched"] for entry in result] == ["yes", "no"]
    assert max(result[0]["dhs_swing_mv"], result[0]["dls_swing_mv"]) == pytest.approx(500)


def test_amplify_without_pa_fails():
    entry = probe_entry(1)
    entry["pa"] = -1.0
    with pytest.raises(sweep.BadInput):
        sweep.amplify_rows([entry], [row(1, 0.125, 1, 1)], VDD)


def test_enable_edge_missing_fails():
    entry = probe_entry(1)
    entry["enable"] = -1.0
    with pytest.raises(sweep.BadInput):
        sweep.amplify_rows([entry], [row(1, 0.125, 1, 1)], VDD)


def test_amplify_with_missing_rows_fails():
    with pytest.raises(sweep.BadInput):
        sweep.amplify_rows([probe_entry(1)], [row(1, 0.125, 1, 1), row(2, 0.125, 1, 1)], VDD)


# -----------------------------------------------------------------------------
# Near-threshold conversions after a large step
# -----------------------------------------------------------------------------

def test_step_inputs_put_each_point_after_its_step():
    points = [(sweep.LOW, -0.1241), (sweep.HIGH, 0.1252), (sweep.LOW, -0.1243)]
    inputs = sweep.step_inputs(points)
    assert inputs[:6] == pytest.approx([-0.4, -0.1241, 0.4, 0.1252, -0.4, -0.1243], abs=1e-12)
    assert inputs[6:] == [-0.4] * 3 and len(inputs) == sweep.SLOTS


def test_step_inputs_over_the_slots_fail():
    with pytest.raises(sweep.BadInput):
        sweep.step_inputs([(sweep.LOW, -0.124)] * 5)


def test_step_conversion_without_its_step_fails():
    points = [(sweep.LOW, -0.1241), (sweep.HIGH, 0.1252)]
    rows = stage(sweep.step_inputs(points))
    assert [conversion["vin"] for conversion in sweep.step_points(rows, points)] == [-0.1241, 0.1252]
    rows[2]["vin"] = -0.4
    with pytest.raises(sweep.BadInput):
        sweep.step_points(rows, points)


def test_step_final_points_lie_outside_each_bracket():
    runs = sweep.step_final_points({sweep.LOW: (-0.124212, -0.124210), sweep.HIGH: (0.124100, 0.124102)})
    points = [point for run in runs for point in run]
    assert len(points) == 16 and all(len(run) == 4 for run in runs)
    low = sorted(vin for name, vin in points if name == sweep.LOW)
    assert low[0] == pytest.approx(-0.124212 - 100e-6) and low[-1] == pytest.approx(-0.124210 + 100e-6)
    assert sum(-0.124212 < vin < -0.124210 for vin in low) == 0


def step_stage(high_true, low_true, ripples):
    """An ideal stage whose ripple after a step follows the distance from the threshold."""
    def run(args, folder, inputs):
        rows = stage(inputs, high_true, low_true)
        for entry in rows:
            distance = min(abs(entry["vin"] - high_true), abs(entry["vin"] - low_true))
            entry["ripple"] = ripples(distance)
        return rows, VDD
    return run


def run_step(tmp_path, monkeypatch, ripples, high=0.1241234, low=-0.1240567, centres=(124.0, -124.0)):
    thresholds = tmp_path / "thresholds.csv"
    sweep.write_csv(thresholds, sweep.THRESHOLD_COLUMNS, [
        {"corner": "ss_cold", "incm": 0.0, "comparator": name, "below_mv": 0, "above_mv": 0,
         "threshold_mv": centre, "ordered": "yes", "runs": 1}
        for name, centre in zip((sweep.HIGH, sweep.LOW), centres)])
    monkeypatch.setattr(sweep, "stage_run", step_stage(high, low, ripples))
    out = tmp_path / "step"
    status = sweep.main(["step", "--corner", "ss_cold", "--thresholds", str(thresholds), "--out", str(out),
                         "--tolerance", "0.002", "--max-runs", "10", "--jobs", "2"])
    if status:
        return status, None
    with (out / "step.csv").open() as handle:
        return status, list(csv.DictReader(handle))


def test_step_search_closes_on_both_thresholds(tmp_path, monkeypatch, capsys):
    status, table = run_step(tmp_path, monkeypatch, lambda distance: 0.2e-3)
    assert status == 0 and len(table) == 16
    out = capsys.readouterr().out
    assert "threshold_low_after_step_mv = -124.05" in out
    assert "threshold_high_after_step_mv = 124.12" in out
    for entry in table:
        assert abs(float(entry["from_threshold_uv"])) < 102
        expected = {"low": -0.4, "high": 0.4}[entry["comparator"]]
        assert float(entry["step_v"]) == expected


@pytest.mark.parametrize("sign", [1, -1])
def test_step_ripple_takes_the_worst_near_either_threshold(tmp_path, monkeypatch, capsys, sign):
    # the closest inputs to one threshold ripple most
    def ripples(distance):
        return 1.4e-3 if distance < 3e-6 else 0.3e-3
    high, low = (0.1241234, -0.1240567) if sign > 0 else (0.1240567, -0.1241234)
    status, table = run_step(tmp_path, monkeypatch, ripples, high=high, low=low)
    assert status == 0
    out = capsys.readouterr().out
    assert "ripple_mv = 1.4" in out
    assert "over_1mv = 4" in out


def test_step_threshold_outside_its_bracket_fails(tmp_path, monkeypatch):
    status, _ = run_step(tmp_path, monkeypatch, lambda distance: 0.2e-3, centres=(126.0, -124.0))
    assert status == 1
    assert not (tmp_path / "step" / "step.csv").exists()


def test_step_without_thresholds_fails(tmp_path):
    assert sweep.main(["step", "--corner", "ss_cold", "--out", str(tmp_path)]) == 1
