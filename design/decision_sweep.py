#!/usr/bin/env python3
# =============================================================================
# decision_sweep.py    In-stage comparator thresholds and near-threshold runs
# =============================================================================
"""Sub-ADC decisions of the whole stage, read from the stage testbench.

threshold  bisects both comparator thresholds with runs of nine inputs,
           interleaved between the two thresholds so that neighbours stay far
           apart, and writes thresholds.csv.
near       runs inputs a fraction of a millivolt on either side of each
           threshold and writes the ripple and the residue error against the
           decision taken for every conversion (near.csv).
step       bisects each threshold again with every input following a large
           step (-0.4 V before the low threshold, +0.4 V before the high one),
           then runs inputs at and just outside the final bracket after the
           same step, and writes the ripple of each (step.csv). A decision
           at the threshold comes late and takes the residue across 0.55 V.
amplify    reruns the decks of a near or step sweep with the sub-DAC
           decisions (DHS, DLS), READYB and PA saved, and writes for every
           conversion when amplify started and how far DHS and DLS moved
           during it (amplify.csv).

Each run is `signoff sim CONFIG stage` at one corner with fclk at 40 MS/s, so
the stretch variant is not run. The sweep sets the nine inputs, and the stage
testbench's range-end conversions follow them. The decision of a conversion
is read from DH and DL at the fall of SAMPLE_NEXT.
"""

import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stage_post  # noqa: E402
from stage_post import BadInput  # noqa: E402

SLOTS = 9
HIGH, LOW = "high", "low"
SEARCH = {HIGH: (0.0, 0.3), LOW: (-0.3, 0.0)}
NEAR_OFFSETS = (-1.0e-3, -0.5e-3, -0.25e-3, -0.1e-3, 0.0, 0.1e-3, 0.25e-3, 0.5e-3, 1.0e-3)
THRESHOLD_COLUMNS = ("corner", "incm", "comparator", "below_mv", "above_mv", "threshold_mv", "ordered", "runs")
# The testbench prints each input with six significant digits, so inputs are
# set on a 1 uV grid and read back within 1.5 uV.
GRID = 1e-6
READ_BACK = 1.5e-6
NEAR_COLUMNS = ("corner", "incm", "comparator", "offset_mv", "vin", "decision",
                "error_mv", "error_less_offset_mv", "ripple_mv")
PROBE_COLUMNS = ("index", "clk", "ps", "latch", "enable", "ready", "pa", "read", "dhs_swing", "dls_swing")
AMPLIFY_COLUMNS = ("corner", "run", "index", "vin", "ps_ns", "latch_ns", "enable_ns", "ready_ns",
                   "pa_ns", "fallback", "dhs_swing_mv", "dls_swing_mv", "switched")
# A sub-DAC decision that moves by more than a tenth of VDD while PA is high
# counts as switched.
SWITCHED = 0.1
# Step runs: the input before each near-threshold input, the first bracket
# either side of the threshold of a threshold sweep, and the final inputs
# outwards from each end of the last bracket.
STEP_INPUTS = {LOW: -0.4, HIGH: 0.4}
STEP_SPAN = 0.5e-3
STEP_OFFSETS = (0.0, 5e-6, 20e-6, 100e-6)
STEP_COLUMNS = ("corner", "incm", "comparator", "step_v", "vin", "from_threshold_uv", "decision",
                "residue_v", "ripple_mv")


# -----------------------------------------------------------------------------
# Decisions
# -----------------------------------------------------------------------------

def decisions(rows, vdd):
    """(vin, DH, DL) of each conversion, DH and DL as 0 or 1. A level between the rails fails."""
    found = []
    for row in rows:
        high, low = stage_post.level(row["dh"], vdd), stage_post.level(row["dl"], vdd)
        if high is None or low is None:
            raise BadInput(f"conversion {int(row['index'])} at {row['vin']} V has no clear decision "
                           f"(DH {row['dh']:.3f} V, DL {row['dl']:.3f} V)")
        found.append((row["vin"], high, low))
    return found


def narrowed(bracket, points):
    """The bracket (below, above) of a threshold after (vin, output) points, output 1 above it.

    Every point counts, whichever comparator it was aimed at. Where the
    decisions are not ordered by input (a 1 at or below a 0, as a threshold
    that moves with the previous input gives), the result is the band that
    holds every such pair, as (lowest 1, highest 0), with ordered False.
    """
    below, above = bracket
    for vin, output in points:
        if output:
            above = min(above, vin)
        else:
            below = max(below, vin)
    if below < above:
        return below, above, True
    ones = [vin for vin, output in points if output]
    zeros = [vin for vin, output in points if not output]
    return min(ones + [above]), max(zeros + [below]), False


def spread(bracket, count, edges):
    """count inputs across a bracket, its edges included when edges is set."""
    below, above = bracket
    if edges:
        return [below + (above - below) * index / (count - 1) for index in range(count)]
    return [below + (above - below) * (index + 1) / (count + 1) for index in range(count)]


def on_grid(vin):
    return round(vin / GRID) * GRID


def interleaved(first, second):
    """Alternate two lists, starting with the first."""
    order = []
    for index in range(max(len(first), len(second))):
        order += first[index:index + 1] + second[index:index + 1]
    return order


def first_brackets(search):
    """The search range, checked by the first run at its own edges."""
    for name, (below, above) in search.items():
        if not below < above:
            raise BadInput(f"empty search range for the {name} threshold")
    return dict(search)


def plan(brackets, step, first):
    """Nine inputs of one run and the comparator that each is aimed at."""
    high_count = 5 if step % 2 == 0 else 4
    high = spread(brackets[HIGH], high_count, first)
    low = spread(brackets[LOW], SLOTS - high_count, first)
    inputs = [on_grid(vin) for vin in interleaved(high, low)]
    aims = interleaved([HIGH] * len(high), [LOW] * len(low))
    return inputs, aims


def update(brackets, found):
    """Both brackets after one run's decisions, and whether each is still ordered."""
    high = narrowed(brackets[HIGH], [(vin, high) for vin, high, _ in found])
    low = narrowed(brackets[LOW], [(vin, low) for vin, _, low in found])
    return {HIGH: high[:2], LOW: low[:2]}, {HIGH: high[2], LOW: low[2]}


def confirmed(found):
    """The first run spans each search range, so each comparator must give both outputs."""
    for name, column in ((HIGH, 1), (LOW, 2)):
        outputs = {point[column] for point in found}
        if outputs != {0, 1}:
            raise BadInput(f"the {name} comparator gave only {outputs} over the search range, "
                           f"so its threshold lies outside it")


def near_inputs(thresholds, offsets=NEAR_OFFSETS):
    """Two runs of nine, each threshold plus every offset, interleaved high and low."""
    points = interleaved([(HIGH, offset) for offset in offsets], [(LOW, offset) for offset in offsets])
    if len(points) != 2 * SLOTS:
        raise BadInput(f"{len(points)} near-threshold inputs, expected {2 * SLOTS}")
    return [points[:SLOTS], points[SLOTS:]], {HIGH: thresholds[HIGH], LOW: thresholds[LOW]}


def near_rows(points, thresholds, rows, vdd):
    """Figures of each near-threshold conversion against the decision it took."""
    if len(rows) != len(points):
        raise BadInput(f"{len(rows)} conversions for {len(points)} inputs")
    levels = decisions(rows, vdd)
    errors = []
    for row, (vin, high, low) in zip(rows, levels):
        decision = high + low - 1
        errors.append(row["residue"] - (2 * vin - decision * row["vref"]))
    offset = sum(errors) / len(errors)
    result = []
    for (name, offset_v), row, (vin, high, low), error in zip(points, rows, levels, errors):
        expected = on_grid(thresholds[name] + offset_v)
        if abs(vin - expected) > READ_BACK:
            raise BadInput(f"conversion at {vin} V, expected {expected} V")
        result.append({
            "comparator": name, "offset_mv": offset_v * 1e3, "vin": vin, "decision": high + low - 1,
            "error_mv": error * 1e3, "error_less_offset_mv": (error - offset) * 1e3,
            "ripple_mv": row["ripple"] * 1e3,
        })
    return result


def step_inputs(points):
    """Nine inputs with each (comparator, vin) point after its step input; spare slots take a step input."""
    inputs = []
    for name, vin in points:
        inputs += [STEP_INPUTS[name], on_grid(vin)]
    if len(inputs) > SLOTS:
        raise BadInput(f"{len(points)} step points do not fit in {SLOTS} slots")
    return inputs + [STEP_INPUTS[LOW]] * (SLOTS - len(inputs))


def step_points(rows, points):
    """The conversions of the points of a step run, each after its step input."""
    if len(rows) < 2 * len(points):
        raise BadInput(f"{len(rows)} conversions for {len(points)} step points")
    found = []
    for number, (name, vin) in enumerate(points):
        before, conversion = rows[2 * number], rows[2 * number + 1]
        if abs(before["vin"] - STEP_INPUTS[name]) > READ_BACK or abs(conversion["vin"] - on_grid(vin)) > READ_BACK:
            raise BadInput(f"conversion {int(conversion['index'])} at {conversion['vin']} V after "
                           f"{before['vin']} V, expected {on_grid(vin)} V after {STEP_INPUTS[name]} V")
        found.append(conversion)
    return found


def step_confirmed(aims, found):
    """The first step run takes each bracket's edges, so each comparator must give both outputs there."""
    for name, column in ((HIGH, 1), (LOW, 2)):
        outputs = {result[column] for aim, result in zip(aims, found) if aim == name}
        if outputs != {0, 1}:
            raise BadInput(f"the {name} comparator gave only {outputs} at the edges of its bracket, "
                           f"so its threshold after the step lies outside it")


def step_search_points(brackets):
    """Two inputs a third and two thirds across each bracket, low and high interleaved."""
    low = spread(brackets[LOW], 2, False)
    high = spread(brackets[HIGH], 2, False)
    return [(LOW, low[0]), (HIGH, high[0]), (LOW, low[1]), (HIGH, high[1])]


def step_final_points(brackets):
    """Each end of each final bracket, and the offsets outwards from it, four to a run."""
    points = []
    for name in (LOW, HIGH):
        below, above = brackets[name]
        points += [(name, below - offset) for offset in STEP_OFFSETS]
        points += [(name, above + offset) for offset in STEP_OFFSETS]
    return [points[start:start + 4] for start in range(0, len(points), 4)]


# -----------------------------------------------------------------------------
# Stage runs
# -----------------------------------------------------------------------------

def stage_run(args, folder, inputs):
    """One run of the stage testbench with the nine inputs given; its conversions and supply."""
    command = ["signoff", "sim", args.config, "stage", "--corner", args.corner, "--samples", "0",
               "--out", str(folder), "-j", "1", "--at", "fclk=40e6", "--at", f"incm={args.incm:g}"]
    for index, vin in enumerate(inputs, start=1):
        command += ["--at", f"v{index}={vin:.6f}"]
    with (folder.parent / f"{folder.name}.log").open("w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=args.root, check=False)
    found = sorted(folder.glob("spec/stage/*/conversions.csv"))
    if len(found) != 1:
        raise BadInput(f"{folder}: {len(found)} conversion files, expected 1")
    rows = stage_post.read_rows(found[0], stage_post.COLUMNS)
    wake = stage_post.read_rows(found[0].with_name("wake.csv"), stage_post.WAKE_COLUMNS)
    if len(rows) != stage_post.STAGE_CONVERSIONS or len(wake) != 1:
        raise BadInput(f"{found[0]}: {len(rows)} conversions and {len(wake)} supply rows")
    rows = rows[:SLOTS]
    for row, vin in zip(rows, inputs):
        if abs(row["vin"] - vin) > READ_BACK:
            raise BadInput(f"{found[0]}: conversion {int(row['index'])} at {row['vin']} V, asked {vin} V")
    return rows, wake[0]["vdd"]


def write_csv(path, columns, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def bisect(args, out, brackets, one_run, confirm):
    """Narrow both brackets run by run, until each is within the tolerance or no longer ordered.

    one_run(step, brackets) runs the stage once and returns the comparator that each
    input aimed at and the (vin, DH, DL) decisions found. confirm(aims, found) checks
    the first run. Every decision is written to steps.csv. Returns the brackets, whether
    each stayed ordered, and the number of runs.
    """
    brackets = dict(brackets)
    ordered = {HIGH: True, LOW: True}
    step = 0
    with (out / "steps.csv").open("w", newline="") as handle:
        steps = csv.writer(handle)
        steps.writerow(("step", "aim", "vin", "dh", "dl"))
        while any(ordered[name] and brackets[name][1] - brackets[name][0] > args.tolerance * 1e-3
                  for name in (HIGH, LOW)):
            if step == args.max_runs:
                raise BadInput(f"not within {args.tolerance} mV after {step} runs: {brackets}")
            aims, found = one_run(step, brackets)
            for aim, (vin, high, low) in zip(aims, found):
                steps.writerow((step + 1, aim, f"{vin:.6f}", high, low))
            handle.flush()
            if step == 0:
                confirm(aims, found)
            fresh, flags = update(brackets, found)
            for name in (HIGH, LOW):
                if ordered[name]:
                    brackets[name], ordered[name] = fresh[name], flags[name]
            step += 1
    return brackets, ordered, step


def search_thresholds(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    search = first_brackets({HIGH: tuple(args.high), LOW: tuple(args.low)})

    def one_run(step, brackets):
        inputs, aims = plan(brackets, step, step == 0)
        rows, vdd = stage_run(args, out / f"run{step + 1}", inputs)
        return aims, decisions(rows, vdd)

    brackets, ordered, step = bisect(args, out, search, one_run, lambda aims, found: confirmed(found))
    table = []
    for name in (HIGH, LOW):
        below, above = brackets[name]
        table.append({"corner": args.corner, "incm": args.incm, "comparator": name,
                      "below_mv": f"{below * 1e3:.4f}", "above_mv": f"{above * 1e3:.4f}",
                      "threshold_mv": f"{(below + above) / 2 * 1e3:.4f}",
                      "ordered": "yes" if ordered[name] else "no", "runs": step})
        print(f"threshold_{name}_mv = {(below + above) / 2 * 1e3:.4f}")
    write_csv(out / "thresholds.csv", THRESHOLD_COLUMNS, table)
    return 0


def read_thresholds(path, corner, incm):
    rows = {}
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != THRESHOLD_COLUMNS:
            raise BadInput(f"{path}: columns are {reader.fieldnames}")
        for row in reader:
            try:
                if row["corner"] == corner and abs(float(row["incm"]) - incm) < 1e-9:
                    rows[row["comparator"]] = float(row["threshold_mv"]) * 1e-3
            except ValueError:
                raise BadInput(f"{path}: not a number in {row}") from None
    if set(rows) != {HIGH, LOW}:
        raise BadInput(f"{path}: no thresholds for {corner} at incm {incm}")
    return rows


def near_threshold(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    thresholds = read_thresholds(args.thresholds, args.corner, args.incm)
    runs, centres = near_inputs(thresholds)
    table = []
    for number, points in enumerate(runs, start=1):
        inputs = [on_grid(centres[name] + offset) for name, offset in points]
        rows, vdd = stage_run(args, out / f"run{number}", inputs)
        for entry in near_rows(points, centres, rows, vdd):
            table.append({"corner": args.corner, "incm": args.incm} | {
                key: f"{value:.5g}" if isinstance(value, float) else value for key, value in entry.items()})
    write_csv(out / "near.csv", NEAR_COLUMNS, table)
    print(f"ripple_mv = {max(float(row['ripple_mv']) for row in table):.4g}")
    print(f"error_mv = {max(abs(float(row['error_less_offset_mv'])) for row in table):.4g}")
    return 0


def step_threshold(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    centres = read_thresholds(args.thresholds, args.corner, args.incm)

    def one_run(step, brackets):
        if step == 0:
            points = [(name, edge) for name in (LOW, HIGH) for edge in brackets[name]]
        else:
            points = step_search_points(brackets)
        rows, vdd = stage_run(args, out / f"search{step + 1}", step_inputs(points))
        return [name for name, _ in points], decisions(step_points(rows, points), vdd)

    first = {name: (centre - STEP_SPAN, centre + STEP_SPAN) for name, centre in centres.items()}
    brackets, _, _ = bisect(args, out, first, one_run, step_confirmed)

    runs = step_final_points(brackets)
    folders = [out / f"run{number}" for number in range(1, len(runs) + 1)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: stage_run(args, job[0], step_inputs(job[1])), zip(folders, runs)))
    table = []
    for points, (rows, vdd) in zip(runs, results):
        conversions = step_points(rows, points)
        for (name, _), conversion, (vin, high, low) in zip(points, conversions, decisions(conversions, vdd)):
            middle = sum(brackets[name]) / 2
            table.append({"corner": args.corner, "incm": args.incm, "comparator": name,
                          "step_v": STEP_INPUTS[name], "vin": f"{vin:.6f}",
                          "from_threshold_uv": f"{(vin - middle) * 1e6:.1f}", "decision": high + low - 1,
                          "residue_v": f"{conversion['residue']:.5f}",
                          "ripple_mv": f"{conversion['ripple'] * 1e3:.4g}"})
    write_csv(out / "step.csv", STEP_COLUMNS, table)
    for name in (LOW, HIGH):
        below, above = brackets[name]
        print(f"threshold_{name}_after_step_mv = {(below + above) / 2 * 1e3:.4f}")
    print(f"ripple_mv = {max(float(row['ripple_mv']) for row in table):.4g}")
    print(f"over_1mv = {sum(float(row['ripple_mv']) > 1 for row in table)}")
    return 0


# -----------------------------------------------------------------------------
# Amplify probe
# -----------------------------------------------------------------------------
# The probe deck is the stage deck of a near run with more nodes saved and
# one more loop of measurements. Each measurement is preset to -1 because a
# failed meas keeps its previous value.
PROBE_SAVE = (" v(clk) v(xdut.ps) v(xdut.latch) v(xdut.xsubadc.eni) v(xdut.pa) v(xdut.readyb)"
              " v(xdut.dhs) v(xdut.dls)")
PROBE_LOOP = f"""
echo "{','.join(PROBE_COLUMNS)}" > probe.csv
let index = 1
while index <= {stage_post.STAGE_CONVERSIONS}
  let t_read = -1
  let t_clk = -1
  let t_ps = -1
  let t_latch = -1
  let t_enable = -1
  let t_ready = -1
  let t_pa = -1
  let dhs_swing = -1
  let dls_swing = -1
  meas tran t_read when v(sample_next)=$&p_half fall=$&index
  let t_from = t_read - 20n
  meas tran t_clk when v(clk)=$&p_half rise=1 td=$&t_from
  meas tran t_ps when v(xdut.ps)=$&p_half fall=1 td=$&t_clk
  meas tran t_latch when v(xdut.latch)=$&p_half rise=1 td=$&t_clk
  meas tran t_enable when v(xdut.xsubadc.eni)=$&p_half rise=1 td=$&t_clk
  meas tran t_ready when v(xdut.readyb)=$&p_half fall=1 td=$&t_clk
  meas tran t_pa when v(xdut.pa)=$&p_half rise=1 td=$&t_clk
  meas tran dhs_swing pp v(xdut.dhs) from=$&t_pa to=$&t_read
  meas tran dls_swing pp v(xdut.dls) from=$&t_pa to=$&t_read
  echo "$&index,$&t_clk,$&t_ps,$&t_latch,$&t_enable,$&t_ready,$&t_pa,$&t_read,$&dhs_swing,$&dls_swing" >> probe.csv
  let index = index + 1
end
"""


def probe_deck(text):
    """The stage deck with the probe's nodes saved and its loop ahead of .endc."""
    lines = text.splitlines()
    saves = [number for number, line in enumerate(lines) if line.lower().startswith("save ")]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(saves) != 1 or len(ends) != 1 or saves[0] > ends[0]:
        raise BadInput(f"stage deck with {len(saves)} save lines and {len(ends)} .endc lines")
    lines[saves[0]] += PROBE_SAVE
    lines[ends[0]:ends[0]] = PROBE_LOOP.strip("\n").splitlines()
    return "\n".join(lines) + "\n"


def amplify_rows(probe, conversions, vdd):
    """Start of amplify and the sub-DAC decisions' movement during it, for each conversion."""
    if len(probe) != len(conversions):
        raise BadInput(f"{len(probe)} probe rows for {len(conversions)} conversions")
    result = []
    for entry, conversion in zip(probe, conversions):
        index = int(entry["index"])
        clk, ready, pa, read = entry["clk"], entry["ready"], entry["pa"], entry["read"]
        edges = (entry["ps"], entry["latch"], entry["enable"])
        if not (read - 20e-9 < clk < pa < read) or min(entry["dhs_swing"], entry["dls_swing"]) < 0 \
                or not all(clk < edge < pa for edge in edges):
            raise BadInput(f"conversion {index}: no amplify phase found "
                           f"(CLK {clk:.4g} s, PA {pa:.4g} s, SAMPLE_NEXT {read:.4g} s)")
        # READYB that never fell, or fell after PA, means the fallback started amplify
        fallback = not clk < ready < pa
        switched = max(entry["dhs_swing"], entry["dls_swing"]) > SWITCHED * vdd
        result.append({
            "index": index, "vin": conversion["vin"],
            "ps_ns": (entry["ps"] - clk) * 1e9, "latch_ns": (entry["latch"] - clk) * 1e9,
            "enable_ns": (entry["enable"] - clk) * 1e9,
            "ready_ns": (ready - clk) * 1e9 if clk < ready < read else float("nan"),
            "pa_ns": (pa - clk) * 1e9, "fallback": "yes" if fallback else "no",
            "dhs_swing_mv": entry["dhs_swing"] * 1e3, "dls_swing_mv": entry["dls_swing"] * 1e3,
            "switched": "yes" if switched else "no",
        })
    return result


def spice_init(folder):
    """The kit's ngspice start-up file, which loads its OSDI models through $PDK."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not kit.is_file():
        raise BadInput(f"{kit}: missing")
    (folder / ".spiceinit").write_text(kit.read_text() + "set numdgt=10\n")


def amplify_probe(args):
    out = Path(args.out)
    near = Path(args.near)
    runs = sorted(near.glob("run*/spec/stage/*/run.sp"))
    if not runs:
        raise BadInput(f"{near}: no stage decks")
    table = []
    for deck in runs:
        run = deck.parents[3].name
        folder = out / run
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text((deck.parent / "cells.spice").read_text())
        (folder / "probe.sp").write_text(probe_deck(deck.read_text()))
        spice_init(folder)
        with (folder / "probe.log").open("w") as log:
            subprocess.run(["ngspice", "-b", "probe.sp"], stdout=log, stderr=subprocess.STDOUT, cwd=folder,
                           env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}, check=False)
        if not (folder / "probe.csv").is_file():
            raise BadInput(f"{folder}: the probe wrote no probe.csv")
        probe = stage_post.read_rows(folder / "probe.csv", PROBE_COLUMNS)
        conversions = stage_post.read_rows(deck.with_name("conversions.csv"), stage_post.COLUMNS)
        vdd = stage_post.read_rows(deck.with_name("wake.csv"), stage_post.WAKE_COLUMNS)[0]["vdd"]
        for entry in amplify_rows(probe, conversions, vdd):
            table.append({"corner": args.corner, "run": run} | {
                key: f"{value:.5g}" if isinstance(value, float) else value for key, value in entry.items()})
    write_csv(out / "amplify.csv", AMPLIFY_COLUMNS, table)
    print(f"pa_ns = {max(float(row['pa_ns']) for row in table):.4g}")
    print(f"enable_after_ps_ns = {min(float(row['enable_ns']) - float(row['ps_ns']) for row in table):.4g}")
    print(f"fallbacks = {sum(row['fallback'] == 'yes' for row in table)}")
    print(f"switched = {sum(row['switched'] == 'yes' for row in table)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=("threshold", "near", "step", "amplify"))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="folder of this sweep's runs")
    parser.add_argument("--incm", type=float, default=0.0, help="input common mode against VCM, V")
    parser.add_argument("--config", default="signoff/kedring.toml")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--tolerance", type=float, default=0.5, help="width of the final bracket, mV")
    parser.add_argument("--max-runs", type=int, default=8)
    parser.add_argument("--high", type=float, nargs=2, default=SEARCH[HIGH], help="search range, V")
    parser.add_argument("--low", type=float, nargs=2, default=SEARCH[LOW], help="search range, V")
    parser.add_argument("--thresholds", help="thresholds.csv of a threshold sweep, for near and step")
    parser.add_argument("--near", help="folder of a near or step sweep, for amplify")
    parser.add_argument("--jobs", type=int, default=1, help="final step runs at a time")
    args = parser.parse_args(argv)
    try:
        if args.mode == "threshold":
            return search_thresholds(args)
        if args.mode == "amplify":
            if not args.near:
                raise BadInput("amplify needs --near")
            return amplify_probe(args)
        if not args.thresholds:
            raise BadInput(f"{args.mode} needs --thresholds")
        if args.mode == "step":
            return step_threshold(args)
        return near_threshold(args)
    except BadInput as error:
        print(f"decision_sweep: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
