import argparse
import datetime
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from char import cells, characterise, liberty, model
from char.spice import CharError

PROGRAM = "char"


def table(result, arc, edge, kind):
    return model.Table(list(result["index_1"]), list(result["index_2"]), result["arcs"][arc][edge][kind])


def to_cell(result):
    """A Liberty cell from one cell's results at one corner."""
    pins = []
    for pin in result["inputs"]:
        values = result["pins"][pin]
        pins.append(model.Pin(pin, "input", values["capacitance"], values["rise_capacitance"],
                              values["fall_capacitance"], max_transition=result["index_1"][-1]))
    for output, text in result["functions"].items():
        arcs = []
        for name, arc in result["arcs"].items():
            pin, target = name.split("-")
            if target != output:
                continue
            arcs.append(model.Arc(pin, arc["sense"],
                                  table(result, name, "rise", "delay"), table(result, name, "rise", "slew"),
                                  table(result, name, "fall", "delay"), table(result, name, "fall", "slew"),
                                  table(result, name, "rise", "energy"), table(result, name, "fall", "energy")))
        pins.append(model.Pin(output, "output", function=text, max_capacitance=result["index_2"][-1], arcs=arcs))
    leakage = [model.Leakage(state["when"], state["value_pw"]) for state in result["leakage"]]
    return model.Cell(result["cell"], result["area"], pins, leakage)


def to_library(results, corner):
    return model.Library(f"zonedeck_{corner.name}", corner.process, corner.vdd, corner.temp,
                         [to_cell(result) for result in results])


def run_record(argv, jobs, program=PROGRAM):
    """What names a run in the documents: when, on which commit, with which command."""
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=cells.ROOT,
                               capture_output=True, text=True)
    return {"started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": described.stdout.strip() if described.returncode == 0 else "unknown",
            "command": " ".join([f"python -m {program}", *argv]), "jobs": jobs}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {PROGRAM}",
                                     description="Characterise slices (and kit cells, for comparison) with ngspice.")
    parser.add_argument("cells", nargs="*", help="default: every slice of char/cells.toml")
    parser.add_argument("--corner", action="append", help="default: every corner of the locked limits")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--netlists", type=Path, default=cells.ROOT / "build" / "extracted")
    parser.add_argument("--runs", type=Path, default=cells.ROOT / "build" / "char")
    parser.add_argument("--lib", type=Path, default=cells.ROOT / "build" / "lib")
    parser.add_argument("--ngspice", default="ngspice")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        slices = tomllib.loads(cells.SLICES.read_text())
        names = args.cells or list(slices)
        corners = cells.corners()
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corners}
            if unknown:
                raise CharError(f"unknown corner {sorted(unknown)}")
            corners = [corner for corner in corners if corner.name in args.corner]
        specs = [(cells.load(name, corner, args.netlists), corner) for corner in corners for name in names]
        results = characterise.characterise(specs, args.runs, args.jobs, args.ngspice)
        characterise.save(results, args.runs, run_record(argv, args.jobs))

        for corner in corners:
            ours = [results[(name, corner.name)] for name in names if name in slices]
            if not ours:
                continue
            args.lib.mkdir(parents=True, exist_ok=True)
            path = args.lib / f"zonedeck_{corner.name}.lib"
            path.write_text(liberty.write(to_library(ours, corner)))
            print(f"{PROGRAM}: wrote {path}")
    except (CharError, ValueError, OSError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1

    seconds = time.monotonic() - started
    print(f"{PROGRAM}: {len(names)} cells at {len(corners)} corners in {seconds:.0f} s with {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
