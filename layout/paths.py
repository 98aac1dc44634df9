import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

import klayout.db as db

from layout import lclayout_run
from tech import sg13g2_slice as template

ROOT = Path(__file__).resolve().parent.parent
PROGRAM = "paths"
DRIVER = "layout.lclayout_run"
RUNS = ROOT / "build" / "lclayout"
LIMITS = ROOT / "signoff" / "zonedeck.limits.toml"
REPORT = ROOT / "doc" / "layout_paths.md"

KIT_KLAYOUT = template.KIT / "libs.tech" / "klayout" / "tech"
KIT_DRC = KIT_KLAYOUT / "drc" / "run_drc.py"
KIT_LVS = KIT_KLAYOUT / "lvs" / "run_lvs.py"

MATCHED = "Congratulations! Netlists match."
NOT_MATCHED = "ERROR : Netlists don't match"


class CheckError(Exception):
    pass


@dataclass
class Outcome:
    name: str
    bar_um: float
    lclayout: dict
    drc_errors: int | None = None
    lvs_matched: bool = False
    lvs_counts: dict | None = None
    drc_seconds: float = 0.0
    lvs_seconds: float = 0.0

    @property
    def produced(self):
        return self.lclayout["status"] == "layout"

    @property
    def within_bar(self):
        return self.produced and self.lclayout["width_um"] <= self.bar_um

    @property
    def path(self):
        clean = self.produced and self.drc_errors == 0 and self.lvs_matched
        return "lclayout" if clean and self.within_bar else "script"


# AREA BARS

def width_bars(names):
    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"cannot read {os.path.relpath(LIMITS, ROOT)}: {error}") from None
    areas = {goal["figure"]: goal["max"] for goal in limits.get("goal", [])}

    bars = {}
    for name in names:
        figure = f"{name}.area_um2"
        if figure not in areas:
            raise CheckError(f"{os.path.relpath(LIMITS, ROOT)} has no area bar {figure}")
        bars[name] = round(areas[figure] / template.PITCH, 3)
    return bars


# RUNNERS

def run_logged(command, log, cwd):
    start = time.monotonic()
    with open(log, "w") as handle:
        finished = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return finished.returncode, time.monotonic() - start


def fresh(directory):
    shutil.rmtree(directory, ignore_errors=True)
    directory.mkdir(parents=True)
    return directory


def run_lclayout(name):
    finished = subprocess.run([sys.executable, "-m", DRIVER, name], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if finished.returncode != 0:
        raise CheckError(f"{name}: lclayout driver failed (status {finished.returncode}): "
                         f"{finished.stdout.strip()}")

    # The driver clears its run folder, so its own output is kept afterwards.
    run_dir = RUNS / name
    (run_dir / "driver.out").write_text(finished.stdout)
    with open(run_dir / "result.json") as handle:
        return json.load(handle)


def count_drc(name, gds, runs=RUNS):
    run_dir = fresh(runs / name / "drc")
    log = run_dir.parent / "drc.out"

    # The density deck is left out, because its minimum densities apply to a
    # whole chip and fail on any single cell.
    command = [sys.executable, str(KIT_DRC), f"--path={gds}", f"--topcell={name}",
               f"--run_dir={run_dir}", "--run_mode=deep", "--mp=1", "--no_density"]
    status, seconds = run_logged(command, log, run_dir)

    # The runner exits 1 both for violations and for its own failures, so the
    # status is only trusted next to a single readable result database.
    reports = sorted(run_dir.glob("*.lyrdb"))
    if status not in (0, 1) or len(reports) != 1:
        raise CheckError(f"{name}: kit DRC failed (status {status}, "
                         f"{len(reports)} result databases), see {log}")
    try:
        root = ElementTree.parse(reports[0]).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"{name}: cannot read {reports[0]}: {error}") from None
    items = root.find("items")
    if items is None:
        raise CheckError(f"{name}: {reports[0]} has no items section")
    count = len(items.findall("item"))
    if (status == 0) != (count == 0):
        raise CheckError(f"{name}: kit DRC status {status} disagrees with {count} markers, see {log}")
    return count, seconds


def count_lvs(name, gds, runs=RUNS, schematic=None):
    run_dir = fresh(runs / name / "lvs")
    log = run_dir.parent / "lvs.out"
    schematic = schematic or ROOT / "cells" / f"{name}.spice"
    command = [sys.executable, str(KIT_LVS), f"--layout={gds}", f"--netlist={schematic}",
               f"--topcell={name}", f"--run_dir={run_dir}", "--run_mode=deep"]
    status, seconds = run_logged(command, log, run_dir)
    if status != 0:
        raise CheckError(f"{name}: kit LVS failed (status {status}), see {log}")

    klayout_log = run_dir / f"{name}.log"
    text = klayout_log.read_text() if klayout_log.is_file() else ""
    if MATCHED in text:
        return True, {}, seconds
    if NOT_MATCHED not in text:
        raise CheckError(f"{name}: kit LVS log {klayout_log} gives no verdict")

    # The log says only that the netlists differ, so the nets and devices
    # that differ are counted from the cross-reference in the lvsdb.
    lvsdb = run_dir / f"{name}.lvsdb"
    if not lvsdb.is_file():
        raise CheckError(f"{name}: kit LVS wrote no {lvsdb.name}")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        raise CheckError(f"{name}: {lvsdb} has no cross-reference")
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    counts = {"net": 0, "device": 0, "pin": 0}
    for pair in xref.each_circuit_pair():
        counts["net"] += sum(1 for net in xref.each_net_pair(pair) if net.status() not in good)
        counts["device"] += sum(1 for device in xref.each_device_pair(pair)
                                if device.status() not in good)
        counts["pin"] += sum(1 for pin in xref.each_pin_pair(pair) if pin.status() not in good)
    return False, counts, seconds


def measure(name, bar_um):
    outcome = Outcome(name, bar_um, run_lclayout(name))
    if outcome.produced:
        gds = ROOT / outcome.lclayout["gds"]
        outcome.drc_errors, outcome.drc_seconds = count_drc(name, gds)
        outcome.lvs_matched, outcome.lvs_counts, outcome.lvs_seconds = count_lvs(name, gds)
    return outcome


# REPORT

def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def lvs_text(outcome):
    if not outcome.produced:
        return "not run"
    if outcome.lvs_matched:
        return "matched"
    parts = [plural(count, kind) for kind, count in outcome.lvs_counts.items() if count]
    if not parts:
        return "not matched, with no net, device or pin flagged in the lvsdb"
    if len(parts) > 1:
        parts[-1] = "and " + parts[-1]
    return (", " if len(parts) > 2 else " ").join(parts) + " mismatched"


def reason(outcome):
    if not outcome.produced:
        return f"lclayout stopped without a layout: {outcome.lclayout['reason']}"
    if outcome.path == "lclayout":
        return "lclayout's layout is DRC and LVS clean and within the area bar."

    faults = []
    width = outcome.lclayout["width_um"]
    if not outcome.within_bar:
        faults.append(f"is {width:.2f} um wide against a bar of {outcome.bar_um:.2f} um")
    if outcome.drc_errors:
        faults.append(f"has {plural(outcome.drc_errors, 'DRC error')}")
    if not outcome.lvs_matched:
        faults.append("does not match its schematic in LVS")
    if len(faults) > 1:
        faults[-1] = "and " + faults[-1]
    joiner = ", " if len(faults) > 2 else " "
    return "lclayout's layout " + joiner.join(faults) + "."


def klayout_version():
    found = subprocess.run(["klayout", "-b", "-v"], stdout=subprocess.PIPE, text=True)
    words = found.stdout.split()
    if found.returncode != 0 or not words:
        raise CheckError("cannot read the KLayout version")
    return words[-1]


def write_report(outcomes):
    rows = []
    for outcome in outcomes:
        produced = outcome.produced
        width = f"{outcome.lclayout['width_um']:.2f}" if produced else "none"
        drc = str(outcome.drc_errors) if produced else "not run"
        rows.append(f"| {outcome.name} | {outcome.path} | {width} | {outcome.bar_um:.2f} "
                    f"| {drc} | {lvs_text(outcome)} | {reason(outcome)} |")

    lclayout_version = metadata.version("lclayout")
    unit = template.UNIT_SITES * template.SITE
    text = f"""# Layout paths

Every slice is drawn either by lclayout from its schematic or by the script
drawer. lclayout is tried on each slice, and a slice takes the lclayout path
only when lclayout's layout is clean in the kit's KLayout DRC and LVS and its
width is within the slice's area bar. All other slices take the script path.

| Slice | Path | lclayout width (um) | Width bar (um) | DRC errors | LVS | Reason |
| --- | --- | --- | --- | --- | --- | --- |
{chr(10).join(rows)}

lclayout places one gate per unit column and makes a cell one unit wider than
its columns. The unit is the contacted gate pitch of {template.GATE_PITCH:.2f} um
rounded up to whole {template.SITE:.2f} um sites, so lclayout widths come in
steps of {unit:.2f} um.

## How this file is made

This file is generated by layout/paths.py, which `make paths` runs on the
slices listed in SLICES, and it is committed with its generator. The figures
above are from the `make paths` run that wrote it, with lclayout {lclayout_version}
and KLayout {klayout_version()}.

For each slice, layout/lclayout_run.py runs lclayout in build/lclayout/NAME/
with tech/sg13g2_slice.py as its technology file. lclayout takes the channel
type from the first letter of a model name, so it is given a copy of the
schematic with the models named NMOS and PMOS. The technology file gives
lclayout notch rules for the wells only, because lclayout's notch filling on
other layers stops with an error under KLayout 0.30. The first run stores the
placement that lclayout finds in cells/NAME.place.json, and later runs hand
that file back to lclayout so that they repeat it. Its router may take
{lclayout_run.ROUTE_ITERATIONS} rip-up and reroute iterations, a count and not a time; a router that
has not converged by then stops without a layout. The width is that of the
layout's prBoundary, and the bar is the slice's area bar in
signoff/zonedeck.limits.toml divided by the {template.PITCH:.2f} um slice height.

The kit's run_drc.py checks the GDS in deep mode with its main and extra rule
decks. The density deck is left out because its minimum densities apply to a
whole chip. The DRC count is the number of markers in the result database.
The kit's run_lvs.py compares the GDS in deep mode with cells/NAME.spice. Its
log states only whether the netlists match, so the mismatched nets and
devices are counted from the cross-reference in its lvsdb. A slice whose
lclayout run stops without a layout is not checked, and the table gives the
last line of lclayout's error as the reason.
"""
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)


# MAIN

def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Choose the layout path of each slice.")
    parser.add_argument("--slices", required=True, help="slice names separated by spaces")
    args = parser.parse_args()

    names = args.slices.split()
    if not names:
        print(f"{PROGRAM}: SLICES is empty", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        for runner in (KIT_DRC, KIT_LVS):
            if not runner.is_file():
                raise CheckError(f"kit runner not found: {runner}")
        bars = width_bars(names)
        with ThreadPoolExecutor(max_workers=min(len(names), os.cpu_count() or 1)) as pool:
            outcomes = list(pool.map(lambda name: measure(name, bars[name]), names))
        write_report(outcomes)
    except (CheckError, OSError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1

    # Timing summary
    for outcome in outcomes:
        if outcome.produced:
            found = (f"lclayout {outcome.lclayout['width_um']:.2f} um, "
                     f"DRC {outcome.drc_errors}, LVS {lvs_text(outcome)}")
        else:
            found = "lclayout gave no layout"
        print(f"{PROGRAM}: {outcome.name}: {outcome.path} path, {found}, "
              f"times lclayout {outcome.lclayout['wall_seconds']:.1f} s, "
              f"DRC {outcome.drc_seconds:.1f} s, LVS {outcome.lvs_seconds:.1f} s")
    print(f"{PROGRAM}: wrote {REPORT.relative_to(ROOT)} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
