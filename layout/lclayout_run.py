import argparse
import ctypes
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from tech import sg13g2_slice as template

ROOT = Path(__file__).resolve().parent.parent
TECH_FILE = ROOT / "tech" / "sg13g2_slice.py"
CELLS = ROOT / "cells"
RUNS = ROOT / "build" / "lclayout"

PROGRAM = "lclayout_run"

# lclayout takes the channel type from the first letter of the model name, so
# a kit model such as sg13_lv_nmos would come out as PMOS. Its copy of the
# schematic names the models NMOS and PMOS instead.
LCLAYOUT_MODELS = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}

# Limits by count
ROUTE_ITERATIONS = 50
PLACEMENT_CANDIDATES = 1

# lclayout walks sets of names and transistors, so its placement and routing
# follow Python's hashes. String hashes take PYTHONHASHSEED, but under Python
# 3.11 the hash of None is its address, so the lclayout process also runs
# without address randomisation. Both together make runs repeat.
HASH_SEED = "0"
ADDR_NO_RANDOMIZE = 0x0040000
QUERY_PERSONALITY = 0xFFFFFFFF

LAUNCH = "import sys; from lclayout.standalone import main; sys.exit(main())"


class DriverError(Exception):
    pass


def fixed_addresses():
    libc = ctypes.CDLL(None, use_errno=True)
    current = libc.personality(QUERY_PERSONALITY)
    if current == -1 or libc.personality(current | ADDR_NO_RANDOMIZE) == -1:
        raise OSError(ctypes.get_errno(), "cannot switch off address randomisation")
    if not libc.personality(QUERY_PERSONALITY) & ADDR_NO_RANDOMIZE:
        raise OSError("address randomisation is still on")


# SCHEMATIC COPY

def lclayout_netlist(text):
    for model, name in LCLAYOUT_MODELS.items():
        text = re.sub(rf"\b{re.escape(model)}\b", name, text)
    return text


# PLACEMENT

def read_placement(path):
    with open(path) as handle:
        return json.load(handle)


def write_placement(data, path):
    text = json.dumps(data, indent=2, sort_keys=True)
    text = re.sub(r"\[\s+([^\[\]{}]*?)\s+\]",
                  lambda match: "[" + ", ".join(item.strip() for item in match.group(1).split(",")) + "]",
                  text)
    path.write_text(text + "\n")


# RESULT

def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def crash_reason(returncode, output, log_text):
    if returncode < 0:
        return f"lclayout was stopped by signal {signal.Signals(-returncode).name}"
    line = last_line(output)
    if line:
        return line
    errors = [line for line in log_text.splitlines() if " ERROR: " in line]
    if errors:
        return errors[-1].split(" ERROR: ", 1)[1].strip()
    return f"lclayout exited with status {returncode} and no message"


def boundary_width(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise DriverError(f"{gds} has no cell {name}")
    layer = layout.find_layer(*template.LAYERS["prBoundary"])
    if layer is None:
        raise DriverError(f"{gds} has no prBoundary shape")
    box = db.Region(cell.begin_shapes_rec(layer)).bbox()
    return round(box.width() * layout.dbu, 3)


def own_lvs(log_text):
    found = re.findall(r"LVS result: (\w+)", log_text)
    return found[-1] if found else None


# RUN

def run(name):
    schematic = CELLS / f"{name}.spice"
    if not schematic.is_file():
        raise DriverError(f"no schematic {schematic}")

    run_dir = RUNS / name
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    netlist = run_dir / f"{name}.spice"
    netlist.write_text(lclayout_netlist(schematic.read_text()))

    committed = CELLS / f"{name}.place.json"
    placement = run_dir / f"{name}.place.json"
    reused = committed.is_file()
    if reused:
        shutil.copyfile(committed, placement)

    log = run_dir / "lclayout.log"
    command = [
        sys.executable, "-c", LAUNCH,
        "--cell", name,
        "--netlist", str(netlist),
        "--tech", str(TECH_FILE),
        "--output-dir", str(run_dir),
        "--placement-file", str(placement),
        "--placer", "meta",
        "--signal-router", "dijkstra",
        "--route-max-iter", str(ROUTE_ITERATIONS),
        "--place-max-candidates", str(PLACEMENT_CANDIDATES),
        "--ignore-lvs",
        "--log", str(log),
    ]
    environment = dict(os.environ, PYTHONHASHSEED=HASH_SEED)

    start = time.monotonic()
    finished = subprocess.run(command, cwd=run_dir, env=environment, preexec_fn=fixed_addresses,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - start
    (run_dir / "lclayout.out").write_text(finished.stdout)
    log_text = log.read_text() if log.is_file() else ""

    gds = run_dir / f"{name}.gds"
    result = {
        "slice": name,
        "returncode": finished.returncode,
        "wall_seconds": round(wall, 2),
        "lclayout_lvs": own_lvs(log_text),
    }
    if finished.returncode == 0 and gds.is_file():
        result.update(status="layout", gds=str(gds.relative_to(ROOT)),
                      width_um=boundary_width(gds, name), reason="")
    else:
        result.update(status="crash", gds=None, width_um=None,
                      reason=crash_reason(finished.returncode, finished.stdout, log_text))

    # Placement store or check
    if reused:
        result["placement"] = "reused"
        if placement.is_file() and read_placement(placement) != read_placement(committed):
            raise DriverError(f"lclayout changed the placement given in {committed}")
    elif placement.is_file():
        result["placement"] = "found"
        write_placement(read_placement(placement), committed)
    else:
        result["placement"] = "none"

    (run_dir / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Run lclayout on one slice.")
    parser.add_argument("name", help="slice name, as cells/NAME.spice")
    args = parser.parse_args()

    try:
        result = run(args.name)
    except (DriverError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"{PROGRAM}: {args.name}: {error}", file=sys.stderr)
        return 1

    if result["status"] == "layout":
        print(f"{PROGRAM}: {args.name}: layout {result['width_um']:.2f} um wide, "
              f"placement {result['placement']}, {result['wall_seconds']:.1f} s")
    else:
        print(f"{PROGRAM}: {args.name}: lclayout stopped: {result['reason']}, "
              f"placement {result['placement']}, {result['wall_seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
