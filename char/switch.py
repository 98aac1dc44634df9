import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char.cells import corners
from char.spice import CharError, corner_deck, read_figures, run, subckt_ports
from zonedeck.switchtable import COMMENT, FIGURES, HEADER

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switch.sp"
LIMITS = ROOT / "signoff" / "zd_chains.limits.toml"
NETLIST = ROOT / "build" / "extracted" / "zd_inv_2.spice"
TABLE = ROOT / "zonedeck" / "data" / "switch.csv"
RUNS = ROOT / "build" / "switch"


def figures(log, names=tuple(FIGURES)):
    """The named figures of a bench log; each must be printed once, finite and above zero."""
    return read_figures(log, names, positive=True)


def simulate(corner, bench, netlist, runs):
    log = run(corner_deck(bench, corner, netlist), runs / corner.name)
    return figures(log)


def table_text(results):
    """The CSV for {corner name: {figure: value}}, in the order given, values to 4 significant digits."""
    lines = [COMMENT, HEADER]
    for corner, values in results.items():
        lines += [f"{corner},{name},{values[name]:.4g},{unit}" for name, unit in FIGURES.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.switch",
                                     description="Run the switch bench at every corner of the chain lock "
                                                 "and write the switch table.")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted zd_inv_2")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=TABLE)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        chosen = corners(args.limits)
        if not chosen:
            raise CharError(f"{args.limits} names no corner")
        subckt_ports(args.netlist, "zd_inv_2")
        bench = args.bench.read_text()
    except (CharError, OSError) as error:
        print(f"switch: {error}", file=sys.stderr)
        return 1

    def attempt(corner):
        try:
            return simulate(corner, bench, args.netlist, args.runs)
        except CharError as error:
            return error

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = dict(zip([corner.name for corner in chosen], pool.map(attempt, chosen)))
    failed = {name: outcome for name, outcome in outcomes.items() if isinstance(outcome, CharError)}
    for name, error in failed.items():
        print(f"switch: {name}: {error}", file=sys.stderr)
    if failed:
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    partial = args.out.with_name(args.out.name + ".partial")
    partial.write_text(table_text(outcomes))
    partial.replace(args.out)
    print(f"switch: {args.out}: {len(FIGURES)} figures at {', '.join(outcomes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
