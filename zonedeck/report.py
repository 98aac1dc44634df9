import json
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

RULE_TITLES = {
    "a.high": "rule a, degraded high level",
    "a.low": "rule a, degraded low level",
    "b.float": "rule b, floating node",
    "b.contention": "rule b, contention",
    "c.parallel": "rule c, transmission-gate pairing",
    "c.series": "rule c, transmission gate drawn in series",
}
MARKER = 0.15  # um, half size of a device marker


def summary(verdict):
    if verdict.undecided:
        state = f"undecided ({verdict.undecided})"
    elif verdict.findings:
        state = f"{len(verdict.findings)} finding{'s' if len(verdict.findings) > 1 else ''}"
    else:
        state = "clean"
    cuts = " ".join(verdict.cuts) if verdict.cuts else "none"
    engine = verdict.engine
    if verdict.engine == "z3" and verdict.rlimit_used:
        engine += f", most rlimit count of a query {verdict.rlimit_used}"
    passive = list(verdict.passive)
    if verdict.capacitors:
        passive.append(f"{verdict.capacitors} capacitor{'s' if verdict.capacitors > 1 else ''}")
    passive = ", ".join(passive) if passive else "none"
    sources = ""
    if verdict.directions:
        sources = f", directions from {verdict.directions}, three-state {verdict.three_state}"
    return (f"{verdict.cell}: {state} ({engine}, {verdict.variables} free variables, cuts {cuts}, "
            f"declarations {verdict.declarations}, {verdict.floating_stack_nets} floating stack nets, "
            f"non-switch devices {passive}{sources})")


def text(verdicts):
    lines = []
    for verdict in verdicts:
        lines.append(summary(verdict))
        lines.extend(finding.line() for finding in verdict.findings)
    return "\n".join(lines) + "\n"


def as_json(verdicts):
    cells = []
    for verdict in verdicts:
        cells.append({
            "cell": verdict.cell,
            "engine": verdict.engine,
            "free_variables": verdict.variables,
            "rlimit_used": verdict.rlimit_used if verdict.engine == "z3" else None,
            "cuts": verdict.cuts,
            "declarations": verdict.declarations,
            "undecided": verdict.undecided or None,
            "floating_stack_nets": verdict.floating_stack_nets,
            "non_switch_devices": verdict.passive,
            "capacitors": verdict.capacitors,
            "directions": verdict.directions or None,
            "three_state": verdict.three_state or None,
            "findings": [{"rule": f"{finding.rule}.{finding.kind}", "net": finding.net,
                          "devices": list(finding.devices), "vector": finding.vector or None}
                         for finding in verdict.findings],
        })
    return json.dumps({"cells": cells}, indent=1) + "\n"


def lyrdb(verdicts, top, positions, path):
    """Marker database: one item a finding, a box on each of its devices."""
    database = rdb.ReportDatabase("zonedeck")
    database.top_cell_name = top
    categories = {}
    for verdict in verdicts:
        cell = database.create_cell(verdict.cell)
        places = positions.get(verdict.cell, {})
        for finding in verdict.findings:
            name = f"{finding.rule}.{finding.kind}"
            if name not in categories:
                categories[name] = database.create_category(name)
                categories[name].description = RULE_TITLES.get(name, name)
            item = database.create_item(cell.rdb_id(), categories[name].rdb_id())
            item.add_value(f"net {finding.net}, devices {' '.join(finding.devices)}, vector {finding.vector or '-'}")
            for device in finding.devices:
                where = places.get(device)
                if where is not None:
                    x, y = where
                    item.add_value(db.DBox(x - MARKER, y - MARKER, x + MARKER, y + MARKER))
    database.save(str(path))


def write(verdicts, prefix, top, positions):
    prefix = Path(prefix)
    prefix.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{prefix}.txt").write_text(text(verdicts))
    Path(f"{prefix}.json").write_text(as_json(verdicts))
    lyrdb(verdicts, top, positions, f"{prefix}.lyrdb")
