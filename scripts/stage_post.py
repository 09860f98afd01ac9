#!/usr/bin/env python3
# =============================================================================
# stage_post.py    Residue figures of the stage testbench
# =============================================================================
"""Read the conversions that benches/stage.sp wrote and print the stage figures.

The error of each conversion is taken against 2*Vin - D*Vref for the decision
actually taken, with Vin and Vref the ideal source values. The first nine
conversions of a run are the nine inputs of the residue-error rows: the common
offset is the mean of their errors, and error_mv is their worst once it is
removed. Conversions after the nine (the ends of the range in the stage
testbench) count for failures and ripple, and their worst error against the
same offset is range_error_mv. A deck may hold several runs (the supply-ripple
bench runs one for each ripple phase), and the figures are then the worst over
the runs.
"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

COLUMNS = ("run", "index", "vin", "vref", "vcm", "residue", "cm", "dh", "dl", "valid", "ripple")
WAKE_COLUMNS = ("vdd", "vddd", "valid_early")
NINE = 9
STAGE_CONVERSIONS = 12  # the stage testbench: the nine inputs, then three range ends
ERROR_LIMIT = 4e-3
CM_LIMIT = 50e-3


class BadInput(Exception):
    pass


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or [name.strip() for name in reader.fieldnames] != list(columns):
            raise BadInput(f"{path}: columns are {reader.fieldnames}, expected {list(columns)}")
        rows = []
        for number, raw in enumerate(reader, start=2):
            try:
                row = {name.strip(): float(value) for name, value in raw.items()}
            except (TypeError, ValueError):
                raise BadInput(f"{path}:{number}: not a number in {raw}") from None
            if not all(map(math.isfinite, row.values())):
                raise BadInput(f"{path}:{number}: not finite: {raw}")
            rows.append(row)
    return rows


def level(volts, supply):
    """1 or 0 for a clear logic level, None for anything between 30% and 70% of the supply."""
    if volts >= 0.7 * supply:
        return 1
    if volts <= 0.3 * supply:
        return 0
    return None


def ideal_decision(vin, vref):
    threshold = vref / 4
    if vin > threshold:
        return 1
    if vin < -threshold:
        return -1
    return 0


def figures(rows, wake, conversions=NINE):
    if conversions < NINE:
        raise BadInput(f"{conversions} conversions asked for, at least {NINE} needed")
    if len(rows) != conversions:
        raise BadInput(f"{len(rows)} conversions, expected {conversions}")
    rows = sorted(rows, key=lambda row: row["index"])
    if [int(row["index"]) for row in rows] != list(range(1, conversions + 1)):
        raise BadInput(f"conversion indices are not 1 to {conversions}")
    vdd, vddd = wake["vdd"], wake["vddd"]
    if not 0.5 < vdd < 2 or not 0.5 < vddd < 2:
        raise BadInput(f"supplies {vdd} V and {vddd} V are not plausible")

    decisions = []
    for row in rows:
        high, low = level(row["dh"], vdd), level(row["dl"], vdd)
        decisions.append(None if high is None or low is None else high + low - 1)

    # An undecided conversion is a failure, and is kept out of the offset.
    errors = {index: row["residue"] - (2 * row["vin"] - decision * row["vref"])
              for index, (row, decision) in enumerate(zip(rows, decisions)) if decision is not None}
    nine = {index: error for index, error in errors.items() if index < NINE}
    if not nine:
        raise BadInput("none of the nine inputs has a clear decision")
    offset = sum(nine.values()) / len(nine)

    failures = level(wake["valid_early"], vddd) != 0
    for index, (row, decision) in enumerate(zip(rows, decisions)):
        wrong = decision != ideal_decision(row["vin"], row["vref"])
        inaccurate = index in errors and abs(errors[index] - offset) > ERROR_LIMIT
        off_cm = abs(row["cm"] - row["vcm"]) > CM_LIMIT
        invalid = level(row["valid"], vddd) != 1
        failures += wrong or inaccurate or off_cm or invalid

    result = {
        "failures": int(failures),
        "error_mv": 1e3 * max(abs(error - offset) for error in nine.values()),
        "offset_mv": 1e3 * offset,
        "ripple_mv": 1e3 * max(row["ripple"] for row in rows),
    }
    if conversions > NINE:
        # An undecided range end has no error, and is already a failure.
        ends = [abs(error - offset) for index, error in errors.items() if index >= NINE]
        if not ends:
            raise BadInput("no conversion after the nine inputs has a clear decision")
        result["range_error_mv"] = 1e3 * max(ends)
    return result


def combined(rows, wake, conversions=NINE):
    """The figures of every run, worst first: failures add up, the rest take the largest magnitude."""
    runs = {}
    for row in rows:
        runs.setdefault(int(row["run"]), []).append(row)
    results = [figures(part, wake, conversions) for _, part in sorted(runs.items())]
    worst = {
        "failures": sum(result["failures"] for result in results),
        "error_mv": max(result["error_mv"] for result in results),
        "offset_mv": max((result["offset_mv"] for result in results), key=abs),
        "ripple_mv": max(result["ripple_mv"] for result in results),
    }
    if conversions > NINE:
        worst["range_error_mv"] = max(result["range_error_mv"] for result in results)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residue figures of the stage testbench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--conversions", type=int, default=NINE,
                        help="conversions in each run: the nine inputs and any range ends after them")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = Path(args.folder)
    try:
        rows = read_rows(folder / "conversions.csv", COLUMNS)
        wake = read_rows(folder / "wake.csv", WAKE_COLUMNS)
        if len(wake) != 1:
            raise BadInput(f"{folder / 'wake.csv'}: {len(wake)} rows, expected 1")
        result = combined(rows, wake[0], args.conversions)
    except BadInput as error:
        print(f"stage_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
