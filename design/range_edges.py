#!/usr/bin/env python3
# =============================================================================
# range_edges.py    Residue error of each conversion of a stage run
# =============================================================================
"""Print the error of every conversion of a stage run, common offset removed.

The offset is the mean of the errors of the nine inputs, as in the stage
figures. The conversions with the largest ideal residue of each sign are the
edge of the range, and their errors are printed again as edge_pos_mv and
edge_neg_mv.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stage_post  # noqa: E402
from stage_post import BadInput  # noqa: E402


def conversion_errors(rows, vdd):
    """(index, vin, decision, ideal residue, error) for each conversion, offset removed."""
    if len(rows) != stage_post.STAGE_CONVERSIONS:
        raise BadInput(f"{len(rows)} conversions, expected {stage_post.STAGE_CONVERSIONS}")
    table = []
    for row in rows:
        high, low = stage_post.level(row["dh"], vdd), stage_post.level(row["dl"], vdd)
        if high is None or low is None:
            raise BadInput(f"conversion {int(row['index'])} has no clear decision")
        decision = high + low - 1
        ideal = 2 * row["vin"] - decision * row["vref"]
        table.append([int(row["index"]), row["vin"], decision, ideal, row["residue"] - ideal])
    nine = [entry[4] for entry in table if entry[0] <= stage_post.NINE]
    offset = sum(nine) / len(nine)
    for entry in table:
        entry[4] -= offset
    return [tuple(entry) for entry in table], offset


def edges(table):
    """Errors at the largest positive and the most negative ideal residue."""
    positive = max(table, key=lambda entry: entry[3])
    negative = min(table, key=lambda entry: entry[3])
    if positive[3] <= 0 or negative[3] >= 0:
        raise BadInput("the run has no residue of each sign")
    return positive, negative


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: range_edges.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        rows = stage_post.read_rows(folder / "conversions.csv", stage_post.COLUMNS)
        wake = stage_post.read_rows(folder / "wake.csv", stage_post.WAKE_COLUMNS)
        if len(wake) != 1:
            raise BadInput(f"{folder / 'wake.csv'}: {len(wake)} rows, expected 1")
        table, offset = conversion_errors(rows, wake[0]["vdd"])
        positive, negative = edges(table)
    except BadInput as error:
        print(f"range_edges: error: {error}", file=sys.stderr)
        return 1

    print(f"{'index':>5} {'vin_v':>8} {'d':>3} {'ideal_v':>9} {'error_mv':>9}")
    for index, vin, decision, ideal, error in sorted(table, key=lambda entry: entry[3]):
        print(f"{index:>5} {vin:>8.3f} {decision:>3} {ideal:>9.4f} {1e3 * error:>9.3f}")
    print(f"offset_mv = {1e3 * offset:.4f}")
    print(f"edge_pos_mv = {1e3 * positive[4]:.4f}")
    print(f"edge_neg_mv = {1e3 * negative[4]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
