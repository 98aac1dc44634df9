import sys
from pathlib import Path

from char import cells, liberty
from char.spice import CharError


def committed_cell(lib_dir, corner, name):
    """One cell of the Liberty file of a corner in lib_dir."""
    path = Path(lib_dir) / f"zonedeck_{corner.name}.lib"
    try:
        cell = liberty.parse(path.read_text()).cell(name)
    except (OSError, liberty.LibertyError) as error:
        raise CharError(f"cannot read {path}: {error}")
    if cell is None:
        raise CharError(f"{path} has no cell {name}")
    return cell


def add_arguments(parser, runs):
    """The options that every check against the committed Liberty takes; `runs` names its folder."""
    parser.add_argument("--lib", type=Path, default=cells.ROOT / "lib", help="folder of the Liberty files")
    parser.add_argument("--netlists", type=Path, default=cells.ROOT / "build" / "extracted")
    parser.add_argument("--runs", type=Path, default=cells.ROOT / "build" / "char" / runs)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--ngspice", default="ngspice")


def tally(program, rows, bar):
    """The report's last line: how many rows lie within the bar."""
    missed = sum(not row.passed for row in rows)
    return f"{program}: {len(rows) - missed} of {len(rows)} rows within {bar}"


def run(program, args, collect, report):
    """Rows from `collect`, reported to RUNS/report.txt and printed.

    Exit 0 when every row passed, 1 on a miss, and 2 on bad input or a run that could not finish."""
    try:
        if args.jobs < 1:
            raise CharError("the worker count must be at least 1")
        rows = collect()
    except (CharError, ValueError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2
    text = report(rows)
    Path(args.runs).mkdir(parents=True, exist_ok=True)
    (Path(args.runs) / "report.txt").write_text(text)
    print(text, end="")
    return 0 if all(row.passed for row in rows) else 1
